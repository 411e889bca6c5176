// -----------------------------------------------------------------------------
// logic_reset.sv  controller outputs unknown after reset, four-state
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset;

  localparam int Cases   = 27;
  localparam int Outputs = 301;
  localparam int Cycles  = 120;

  // ---------------------------------------------------------------------------
  // Clock, reset and phases
  // ---------------------------------------------------------------------------

  logic clock = 1'b0;
  logic rst_n = 1'bx;
  logic inputs_driven = 1'b0;
  logic clocks_free = 1'b0;
  event sample;

  always #10 clock = ~clock;

  function automatic logic level(input int state);
    case (state)
      0:       return 1'b0;
      1:       return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  function automatic string name(input int state);
    case (state)
      0:       return "0";
      1:       return "1";
      default: return "x";
    endcase
  endfunction

  function automatic string clock_name(input int state);
    case (state)
      0:       return "running";
      1:       return "low";
      default: return "high";
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // One controller a case
  // ---------------------------------------------------------------------------

  // Case index: pd state, start state and clock state, 0, 1 or x each, where
  // the clock states are running, held low and held high.
  int unknown_bits [Cases];
  int done_pulses  [Cases];

  for (genvar index = 0; index < Cases; index++) begin : g_case
    localparam int PdState    = index % 3;
    localparam int StartState = (index / 3) % 3;
    localparam int ClockState = index / 9;

    logic         clk, pd, start, cmp;
    logic [7:0]   code;
    logic         done, ready, smp, rst, comp_en;
    logic [15:0]  row, unit;
    logic [255:0] u_b;
    logic [Outputs-1:0] outputs, seen;
    int           raised;

    kerbstep_ctrl dut (
      .clk, .rst_n, .pd, .start, .cmp, .code, .done, .ready,
      .smp, .rst, .comp_en, .row, .unit, .u_b
    );

    // A host may leave pd and start undriven until it releases rst_n, and
    // the comparator latch powers up in either state, so each of them is
    // x until the host drives it. Then an undriven pd goes low and an
    // undriven start high.
    always_comb begin
      if (clocks_free || ClockState == 0)
        clk = clock;
      else
        clk = ClockState == 2;
      pd    = inputs_driven && PdState == 2 ? 1'b0 : level(PdState);
      start = inputs_driven && StartState == 2 ? 1'b1 : level(StartState);
    end

    // comparator stand-in: the ramp is above the input from 100 units on
    always_comb begin
      raised = 0;
      for (int bit_index = 0; bit_index < 256; bit_index++)
        if (u_b[bit_index] === 1'b0)
          raised++;
      cmp = inputs_driven ? raised >= 100 : 1'bx;
    end

    assign outputs = {code, done, ready, smp, rst, comp_en, row, unit, u_b};

    initial seen = '0;

    always @(sample) begin
      for (int bit_index = 0; bit_index < Outputs; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          seen[bit_index] = 1'b1;
      unknown_bits[index] = $countones(seen);
    end

    initial done_pulses[index] = 0;

    always @(posedge clk)
      if (done === 1'b1)
        done_pulses[index]++;
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  int total;

  initial begin
    #3 rst_n = 1'b0;
    #1 -> sample;

    // reset with the inputs and clocks in their case states
    repeat (5) begin
      @(negedge clock);
      #1 -> sample;
    end

    // still in reset, inputs driven and clocks running
    #4 inputs_driven = 1'b1;
    clocks_free = 1'b1;
    repeat (2) begin
      @(negedge clock);
      #1 -> sample;
    end

    // released in the high half of the clock
    @(posedge clock);
    #5 rst_n = 1'b1;
    #1 -> sample;
    repeat (Cycles) begin
      @(negedge clock);
      #1 -> sample;
    end

    #1;
    total = 0;
    for (int index = 0; index < Cases; index++) begin
      $display("case pd=%s start=%s clock=%s unknown=%0d done=%0d", name(index % 3),
               name((index / 3) % 3), clock_name(index / 9), unknown_bits[index], done_pulses[index]);
      total += unknown_bits[index];
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule

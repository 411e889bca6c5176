// -----------------------------------------------------------------------------
// kerbstep_ctrl.sv  coarse-fine conversion controller
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module kerbstep_ctrl (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         pd,
  input  logic         start,
  input  logic         cmp,
  output logic [7:0]   code,
  output logic         done,
  output logic         ready,
  output logic         smp,
  output logic         rst,
  output logic         comp_en,
  output logic [15:0]  row,
  output logic [15:0]  unit,
  output logic [255:0] u_b
);

  // ---------------------------------------------------------------------------
  // Frame edges
  // ---------------------------------------------------------------------------

  localparam logic [5:0] EdgeHold       = 6'd12;
  localparam logic [5:0] EdgeFirstRow   = 6'd13;
  localparam logic [5:0] EdgeLastStrobe = 6'd45;
  localparam logic [5:0] EdgeResult     = 6'd48;
  localparam logic [5:0] EdgeLast       = 6'd49;

  typedef enum logic [1:0] {Idle, Coarse, Fine, Found} phase_t;

  // ---------------------------------------------------------------------------
  // Power-down synchroniser and clock gate
  // ---------------------------------------------------------------------------

  logic arst_n;
  logic pd_meta, pd_sync;
  logic gclk;

  assign arst_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      pd_sync <= pd_meta;
    end
  end

  kerbstep_clock_gate clock_gate (.clk(clk), .enable(~pd_sync), .gclk(gclk));

  // ---------------------------------------------------------------------------
  // Frame counter
  // ---------------------------------------------------------------------------

  logic       busy, busy_next;
  logic [5:0] edge_count, edge_next;

  // Registered, so the host never sees a glitch on it
  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n)
      ready <= 1'b0;
    else
      ready <= ~busy_next | edge_next == EdgeLast;
  end

  always_comb begin
    busy_next = busy;
    edge_next = edge_count;
    if (ready && start) begin
      busy_next = 1'b1;
      edge_next = '0;
    end else if (busy && edge_count == EdgeLast) begin
      busy_next = 1'b0;
    end else if (busy) begin
      edge_next = edge_count + 6'd1;
    end
  end

  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      busy       <= 1'b0;
      edge_count <= '0;
    end else begin
      busy       <= busy_next;
      edge_count <= edge_next;
    end
  end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  // The comparator is captured in one flop and acted on one edge later, so
  // a late decision cannot steer the registers apart. Meanwhile the next row
  // or unit is raised speculatively, and a coarse trip steps back two rows.

  phase_t      phase, phase_next;
  logic [15:0] row_next, unit_next;
  logic [8:0]  level, level_next;
  logic        cmp_q;
  logic [1:0]  decided_kind;
  logic [8:0]  decided_level;
  logic [1:0]  kind, kind_next;
  logic [7:0]  result, result_next;

  localparam logic [1:0] KindNone   = 2'd0;
  localparam logic [1:0] KindCoarse = 2'd1;
  localparam logic [1:0] KindFine   = 2'd2;

  function automatic logic [15:0] raise(input logic [14:0] thermometer);
    return {thermometer, 1'b1};
  endfunction

  always_comb begin
    phase_next  = phase;
    row_next    = row;
    unit_next   = unit;
    level_next  = level;
    kind_next   = KindNone;
    result_next = result;

    if (!busy_next || edge_next < EdgeFirstRow || edge_next >= EdgeResult) begin
      phase_next = Idle;
      row_next   = '0;
      unit_next  = '0;
      level_next = '0;
    end else if (edge_next == EdgeFirstRow) begin
      phase_next  = Coarse;
      row_next    = 16'h0001;
      level_next  = 9'd16;
      kind_next   = KindCoarse;
      result_next = '0;
    end else begin
      case (phase)
        Coarse: begin
          if (decided_kind == KindCoarse && cmp_q) begin
            // step back from K+1 rows to K-1 rows and unit 0 of row K-1
            row_next   = (16'h0001 << (decided_level[8:4] - 5'd1)) - 16'd1;
            unit_next  = 16'h0001;
            level_next = decided_level - 9'd15;
            phase_next = Fine;
            kind_next  = KindFine;
          end else if (decided_kind == KindCoarse && decided_level == 9'd256) begin
            result_next = 8'd255;
            phase_next  = Found;
          end else if (row != 16'hffff) begin
            row_next   = raise(row[14:0]);
            level_next = level + 9'd16;
            kind_next  = KindCoarse;
          end else begin
            kind_next  = KindCoarse;
          end
        end

        Fine: begin
          if (decided_kind == KindFine && cmp_q) begin
            result_next = decided_level[7:0] - 8'd1;
            phase_next  = Found;
          end else begin
            if (decided_kind == KindFine)
              result_next = decided_level[8] ? 8'd255 : decided_level[7:0];
            if (level != 9'd256) begin
              if (unit == 16'hffff) begin
                row_next  = raise(row[14:0]);
                unit_next = 16'h0001;
              end else begin
                unit_next = raise(unit[14:0]);
              end
              level_next = level + 9'd1;
            end
            kind_next = KindFine;
          end
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      phase         <= Idle;
      row           <= '0;
      unit          <= '0;
      level         <= '0;
      kind          <= KindNone;
      cmp_q         <= 1'b0;
      decided_kind  <= KindNone;
      decided_level <= '0;
      result        <= '0;
    end else begin
      phase         <= phase_next;
      row           <= row_next;
      unit          <= unit_next;
      level         <= level_next;
      kind          <= kind_next;
      cmp_q         <= cmp;
      decided_kind  <= kind;
      decided_level <= level;
      result        <= result_next;
    end
  end

  // ---------------------------------------------------------------------------
  // Analog controls and result
  // ---------------------------------------------------------------------------

  logic searching_next;

  assign searching_next = busy_next && edge_next >= EdgeFirstRow && edge_next <= EdgeLastStrobe
                          && phase_next != Found;

  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      smp     <= 1'b0;
      rst     <= 1'b1;
      comp_en <= 1'b0;
      done    <= 1'b0;
    end else begin
      smp     <= busy_next && edge_next < EdgeHold;
      rst     <= !(busy_next && edge_next >= EdgeHold && edge_next < EdgeResult);
      comp_en <= searching_next;
      done    <= busy_next && edge_next == EdgeResult;
    end
  end

  // The last result stays readable through power-down; only rst_n clears it
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else if (busy_next && edge_next == EdgeResult)
      code <= result_next;
  end

  // ---------------------------------------------------------------------------
  // Unit decode
  // ---------------------------------------------------------------------------

  // One gate a unit: raised when its row is full, or when its row is the
  // partial one (the row below is full) and its column is set.
  for (genvar r = 0; r < 16; r++) begin : g_row
    for (genvar c = 0; c < 16; c++) begin : g_unit
      if (r == 0) begin : g_first
        assign u_b[16*r + c] = ~(row[r] | unit[c]);
      end else begin : g_upper
        assign u_b[16*r + c] = ~(row[r] | (row[r-1] & unit[c]));
      end
    end
  end

endmodule

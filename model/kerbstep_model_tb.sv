// -----------------------------------------------------------------------------
// kerbstep_model_tb.sv  converts a list of inputs with the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module kerbstep_model_tb;

  real        vin, vref, period;
  logic       clk, rst_n, pd, start;
  logic [7:0] code;
  logic       done, ready;

  kerbstep_model dut (.vin, .vref, .clk, .rst_n, .pd, .start, .code, .done, .ready);

  real levels [$];
  int  converted;
  int  codes;

  // ---------------------------------------------------------------------------
  // Clock, reset and wake-up
  // ---------------------------------------------------------------------------

  initial begin
    clk = 1'b0;
    if (!$value$plusargs("period_ns=%f", period))
      period = 20.0;
    forever #(period/2.0) clk = ~clk;
  end

  // pd falls between edges, so the first frame starts at the fourth edge
  initial begin
    string inputs, outputs;
    int    file;
    real   level;

    if (!$value$plusargs("vref=%f", vref))
      vref = 1.2;
    if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("codes=%s", outputs))
      $fatal(1, "kerbstep_model_tb: needs +inputs=FILE and +codes=FILE");
    file = $fopen(inputs, "r");
    if (file == 0)
      $fatal(1, "kerbstep_model_tb: cannot open %s", inputs);
    while ($fscanf(file, "%f", level) == 1)
      levels.push_back(level);
    if (!$feof(file))
      $fatal(1, "kerbstep_model_tb: unreadable value in %s", inputs);
    $fclose(file);
    if (levels.size() == 0)
      $fatal(1, "kerbstep_model_tb: %s holds no input", inputs);
    codes = $fopen(outputs, "w");
    if (codes == 0)
      $fatal(1, "kerbstep_model_tb: cannot write %s", outputs);

    converted = 0;
    vin       = levels[0];
    rst_n     = 1'b0;
    pd        = 1'b1;
    start     = 1'b1;
    #(1.25*period) rst_n = 1'b1;
    #(1.0*period)  pd    = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Results
  // ---------------------------------------------------------------------------

  // the next input is set half a cycle after done, ahead of the next track
  always @(negedge clk) begin
    if (done) begin
      $fdisplay(codes, "%.9f %0d", levels[converted], code);
      converted++;
      if (converted == levels.size()) begin
        $fclose(codes);
        $finish;
      end
      vin = levels[converted];
    end
  end

  // a frame is 50 cycles, so 60 without a result is a stall
  initial begin
    @(posedge rst_n);
    forever begin
      int converted_before;
      converted_before = converted;
      #(60.0*period + 10.0*period);
      if (converted == converted_before)
        $fatal(1, "kerbstep_model_tb: no result after input %0d", converted);
    end
  end

endmodule

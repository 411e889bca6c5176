// -----------------------------------------------------------------------------
// kerbstep_clock_gate.sv  latch-based clock gate
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module kerbstep_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

  logic enable_latched;

  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gclk = clk & enable_latched;

endmodule

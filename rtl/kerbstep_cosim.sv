// -----------------------------------------------------------------------------
// kerbstep_cosim.sv  controller wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// ngspice's Verilator shim sets and tests port bits with an int shift, so no
// port may be wider than 16 bits here: the 256 unit lines leave as 16 rows.
// The reset and unit lines leave inverted, and the netlist inverts them back
// in XSPICE gates: d_cosim starts every output at 0, so the operating point
// then has the analog blocks in their reset state.

`timescale 1ns/1ps

module kerbstep_cosim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        start,
  input  logic        cmp,
  output logic [7:0]  code,
  output logic        done,
  output logic        ready,
  output logic        smp,
  output logic        rst_b,
  output logic        comp_en,
  output logic [15:0] unit_row00,
  output logic [15:0] unit_row01,
  output logic [15:0] unit_row02,
  output logic [15:0] unit_row03,
  output logic [15:0] unit_row04,
  output logic [15:0] unit_row05,
  output logic [15:0] unit_row06,
  output logic [15:0] unit_row07,
  output logic [15:0] unit_row08,
  output logic [15:0] unit_row09,
  output logic [15:0] unit_row10,
  output logic [15:0] unit_row11,
  output logic [15:0] unit_row12,
  output logic [15:0] unit_row13,
  output logic [15:0] unit_row14,
  output logic [15:0] unit_row15
);

  logic         rst;
  logic [15:0]  row, unit;
  logic [255:0] u_b;

  kerbstep_ctrl ctrl (
    .clk, .rst_n, .pd, .start, .cmp, .code, .done, .ready,
    .smp, .rst, .comp_en, .row, .unit, .u_b
  );

  assign unit_row00 = ~u_b[15:0];
  assign unit_row01 = ~u_b[31:16];
  assign unit_row02 = ~u_b[47:32];
  assign unit_row03 = ~u_b[63:48];
  assign unit_row04 = ~u_b[79:64];
  assign unit_row05 = ~u_b[95:80];
  assign unit_row06 = ~u_b[111:96];
  assign unit_row07 = ~u_b[127:112];
  assign unit_row08 = ~u_b[143:128];
  assign unit_row09 = ~u_b[159:144];
  assign unit_row10 = ~u_b[175:160];
  assign unit_row11 = ~u_b[191:176];
  assign unit_row12 = ~u_b[207:192];
  assign unit_row13 = ~u_b[223:208];
  assign unit_row14 = ~u_b[239:224];
  assign unit_row15 = ~u_b[255:240];

  assign rst_b = ~rst;

endmodule

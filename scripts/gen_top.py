#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_top.py  writes the converter's top level
# ------------------------------------------------------------------------------
"""Write spice/kerbstep.spice. The top level is regular (256 unit lines), so it
is generated; the blocks it connects are hand-written."""

import sys
from pathlib import Path

UNITS = 256
RULE = "*" + "-" * 78


def ruled(title):
    return [RULE, f"* {title}", RULE, ""]


def wrap(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def unit_lines(prefix):
    return [f"{prefix}{index}" for index in range(UNITS)]


def core():
    lines = ruled("Analog core: blocks, wire loads and control buffers")
    # The reference net is not called vref in here: ngspice reads a node named
    # like a parameter, late in a long instance line, as that parameter's value.
    lines += wrap([".subckt kerbstep_core vin reference vdda vddd vss clk_i smp_d rst_d comp_en_d cmp", *unit_lines("u_b_")])
    lines += [
        "",
        "* A seed draws each device's mismatch in netlist order, so the blocks come",
        "* first, in the order of the block decks that instantiate them before",
        "* anything else: comparator, sampler, reset switch, array.",
        "xcomparator ramp  vhold  comp_clk  cmp  vdda  vss  comparator",
        "xsampler    vin  vhold  smp_a  vdda  vss  sampler",
        "xreset      ramp  rst_a  vss  reset_switch",
    ]
    lines += wrap(["xarray ramp", *unit_lines("u_b_"), "reference vss ramp_array"])
    lines += [
        "",
        "* control buffers",
        "xsmp_buf    smp_d      vss  vss  vddd  vddd  smp_a       sky130_fd_sc_hd__buf_2",
        "xrst_buf    rst_d      vss  vss  vddd  vddd  rst_a       sky130_fd_sc_hd__buf_2",
        "",
        "* comparator clock: low half of clk while enabled",
        "xcomp_gate  clk_i  comp_en_d  vss  vss  vddd  vddd  comp_clk_n  sky130_fd_sc_hd__nor2b_1",
        "xcomp_buf   comp_clk_n  vss  vss  vddd  vddd  comp_clk    sky130_fd_sc_hd__clkbuf_4",
    ]
    lines += [
        "",
        "* wiring estimate",
        "xwires      ramp  vhold  vss  wire_loads",
        "",
        ".ends kerbstep_core",
        "",
    ]
    return lines


def control():
    inputs = ["dclk", "drst_n", "dpd", "dstart", "dcmp"]
    # Port order of the cosimulated wrapper, most significant bit first
    outputs = [f"dcode_{bit}" for bit in range(7, -1, -1)] + ["ddone", "dready", "dsmp", "drst_b", "dcomp_en"]
    for row in range(16):
        outputs += [f"dunit_{16 * row + column}" for column in range(15, -1, -1)]

    lines = ruled("Controller in d_cosim, with its output gates and bridges")
    lines += wrap([".subckt kerbstep_control clk_i rst_n pd start cmp smp_d rst_d comp_en_d",
                   *(f"code_{bit}" for bit in range(8)), "done ready", *unit_lines("u_b_")])
    lines += [
        "",
        "abridge_in  [clk_i rst_n pd start cmp] [dclk drst_n dpd dstart dcmp] bridge_in",
    ]
    lines += wrap([f"actrl [{' '.join(inputs)}]", "[", *outputs, "]", "controller"])
    lines += ["", "* unit decode gates (a21oi), one a unit"]
    lines += [f"adecode{index:<4} dunit_{index:<4} gu_b_{index:<4} decode_gate" for index in range(UNITS)]
    lines += ["", "* one bridge a row: a single 256-line bridge crashes ngspice's parser"]
    for row in range(16):
        span = range(16 * row, 16 * row + 16)
        lines += wrap([f"abridge_row{row:02d} [", *(f"gu_b_{index}" for index in span), "]",
                       "[", *(f"u_b_{index}" for index in span), "] bridge_decode"])
    lines += [
        "",
        "* controls and outputs",
        "arst_inv    drst_b  drst  flop_inverter",
        "abridge_ctrl [dsmp drst dcomp_en] [smp_d rst_d comp_en_d] bridge_flop",
        "abridge_out [dcode_0 dcode_1 dcode_2 dcode_3 dcode_4 dcode_5 dcode_6 dcode_7 ddone dready]",
        "+ [code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 done ready] bridge_flop",
        "",
        ".ends kerbstep_control",
        "",
        "* Thresholds at half the supply, so no level is left between them",
        "* (ngspice's Verilator shim drops an unknown input and keeps the old one).",
        ".model bridge_in     adc_bridge  in_low={vdd/2}  in_high={vdd/2}  rise_delay=1e-12  fall_delay=1e-12",
        ".model controller    d_cosim     simulation=\"$ROOT/build/cosim/kerbstep_cosim.so\"",
        "+                                delay={max(flop_cell_rise, flop_cell_fall)}",
        ".model decode_gate   d_inverter  rise_delay={decode_cell_rise}  fall_delay={decode_cell_fall}",
        ".model flop_inverter d_inverter  rise_delay=1e-12  fall_delay=1e-12",
        ".model bridge_decode dac_bridge  out_low=0  out_high={vdd}",
        "+                                t_rise={decode_rise_transition}  t_fall={decode_fall_transition}",
        ".model bridge_flop   dac_bridge  out_low=0  out_high={vdd}",
        "+                                t_rise={flop_rise_transition}  t_fall={flop_fall_transition}",
        "",
    ]
    return lines


def macro(name, controller):
    ports = "vin vref vdda vddd vss clk rst_n pd start"
    codes = " ".join(f"code_{bit}" for bit in range(8))
    lines = ruled(f"Macro {name}")
    lines += [f".subckt {name} {ports}", f"+ {codes} done ready", "",
              "* The core comes first, so that its blocks take the first mismatch draws of",
              "* a seed, as they do in the block decks of the behavioural model.",
              *wrap(["xcore vin vref vdda vddd vss clk_i smp_d rst_d comp_en_d cmp", *unit_lines("u_b_"),
                     "kerbstep_core"]), "",
              "* Clock root. The clock is stopped here in power-down, ahead of every buffer,",
              "* so that a host that leaves it running sees only leakage. The gate's latch",
              "* is open only while clk is low, so a pd released in the high half gives no",
              "* edge until the next full cycle and the synchroniser's reset is long removed.",
              "xpd_inv     pd     vss  vss  vddd  vddd  pd_n   sky130_fd_sc_hd__inv_1",
              "xclk_gate   clk    pd_n vss  vss  vddd  vddd  clk_g  sky130_fd_sc_hd__dlclkp_1",
              "xclk_buf    clk_g  vss  vss  vddd  vddd  clk_i  sky130_fd_sc_hd__clkbuf_4", ""]
    if controller == "cosim":
        lines += wrap(["xcontrol clk_i rst_n pd start cmp smp_d rst_d comp_en_d", codes, "done ready",
                       *unit_lines("u_b_"), "kerbstep_control"])
    else:
        lines += ["* synthesised controller in kit cells; its row and unit outputs stay inside"]
        lines += wrap(["xcontrol clk_i rst_n pd start cmp", codes, "done ready smp_d rst_d comp_en_d",
                       *(f"row_{bit}" for bit in range(16)), *(f"unit_{bit}" for bit in range(16)),
                       *unit_lines("u_b_"), "vddd vss kerbstep_ctrl_gates"])
    lines += ["", f".ends {name}", ""]
    return lines


def main():
    lines = [
        RULE,
        "* kerbstep.spice  converter top level",
        RULE,
        "",
        "* Generated by scripts/gen_top.py.",
        "",
        ".include $ROOT/spice/liberty_timing.spice",
        ".include $ROOT/spice/wire_loads.spice",
        "",
    ]
    lines += core() + control() + macro("kerbstep", "cosim") + macro("kerbstep_gates", "gates")
    Path(sys.argv[1] if len(sys.argv) > 1 else "spice/kerbstep.spice").write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

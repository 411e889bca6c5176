#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# unit_line_timing.py  unit-line timing at tt, kit floor and routed spread
# ------------------------------------------------------------------------------
"""floor: time a register and its decode gates, with and without a fanout
buffer, in OpenSTA at tt with the controller's 5 % late derate, and print the
delay from the register's clock to a unit-line port for each choice of cells
and fanout. Wires are left out, so every figure is a lower bound.

routed: read a flow folder's routed controller as the 10 ns typical case
does, and print the spread of the unit lines' setup slack, the worst line's
arrival after the clk pin's edge and the tree's mean arrival."""

import argparse
import itertools
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

REGISTERS = ("dfrtp_1", "dfrtp_2", "dfrtp_4")
GATES = ("a21oi_1", "a21oi_2", "a21oi_4")
BUFFERS = ("buf_4", "buf_8", "buf_12", "buf_16")
FANOUTS = (1, 2, 4, 8, 16, 32)
BUFFERED_FANOUT = 32

# port load of a unit line and the routed tree's clock slew at its leaves
PORT_LOAD_PF = 0.020
CLOCK_SLEW_NS = 0.056
LATE_DERATE = 1.05

# the stretch mode's unit budget after the registers' clock, as flow.sh sets it
UNIT_BUDGET_NS = 0.7

RESULT = re.compile(r"^case (\d+) (\S+) (\S+)$")
LINE = re.compile(r"^line (\S+) (\S+) (\S+)$")
STAGE = "results/sky130hd/kerbstep_ctrl/base"
ROOT = Path(__file__).resolve().parents[1]


def cell(name):
    return f"sky130_fd_sc_hd__{name}"


def cases():
    """Register, buffer (or None), gate and the gates' count behind each."""
    direct = [(register, None, gate, fanout)
              for register, gate, fanout in itertools.product(REGISTERS, GATES, FANOUTS)]
    buffered = [(register, buffer, gate, BUFFERED_FANOUT)
                for register, buffer, gate in itertools.product(REGISTERS, BUFFERS, GATES)]
    return direct + buffered


def netlist(chosen):
    ports, body = [], []
    for index, (register, buffer, gate, fanout) in enumerate(chosen):
        q, drive = f"q{index}", f"drive{index}"
        body.append(f"  wire {q}, {drive};")
        body.append(f"  {cell(register)} r{index} (.CLK(clk), .D(d), .RESET_B(rst_n), .Q({q}));")
        if buffer:
            body.append(f"  {cell(buffer)} b{index} (.A({q}), .X({drive}));")
        else:
            body.append(f"  assign {drive} = {q};")
        for load in range(fanout):
            port = f"u{index}_{load}"
            ports.append(port)
            body.append(f"  {cell(gate)} g{index}_{load} "
                        f"(.A1({drive}), .A2(column), .B1(1'b0), .Y({port}));")
    header = ", ".join(["input clk", "input rst_n", "input d", "input column"]
                       + [f"output {port}" for port in ports])
    return f"module floor ({header});\n" + "\n".join(body) + "\nendmodule\n"


def script(liberty, verilog, chosen):
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog {verilog}",
        "link_design floor",
        "create_clock -name clk -period 10 [get_ports clk]",
        f"set_input_transition {CLOCK_SLEW_NS} [get_ports clk]",
        "set_input_transition 0.1 [get_ports {rst_n d column}]",
        f"set_load {PORT_LOAD_PF} [all_outputs]",
        "set_output_delay 0 -clock clk [all_outputs]",
        "set_case_analysis 1 [get_ports {rst_n column}]",
        f"set_timing_derate -late {LATE_DERATE}",
    ]
    for index in range(len(chosen)):
        lines += [
            f"set points [get_property [lindex [find_timing_paths -to [get_ports u{index}_0]"
            " -path_delay max] 0] points]",
            f'puts "case {index} [get_property [lindex $points 1] arrival]'
            ' [get_property [lindex $points end] arrival]"',
        ]
    return "\n".join(lines) + "\n"


def floor(liberty):
    chosen = cases()
    with tempfile.TemporaryDirectory() as work:
        verilog = Path(work) / "floor.v"
        tcl = Path(work) / "floor.tcl"
        verilog.write_text(netlist(chosen))
        tcl.write_text(script(liberty, verilog, chosen))
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                              capture_output=True, text=True, check=False)
    found = {}
    for line in done.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            found[int(match[1])] = (float(match[2]), float(match[3]))
    if done.returncode or len(found) != len(chosen):
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        raise RuntimeError("OpenSTA gave no arrival for every case")
    return [(*case, *found[index]) for index, case in enumerate(chosen)]


def routed(folder):
    """Name, setup slack and arrival of every unit line in the typical case."""
    tcl = "\n".join([
        f"source {ROOT / 'flow' / 'typical.tcl'}",
        "foreach port [get_ports {u_b[*]}] {",
        "  set path [lindex [find_timing_paths -to $port -path_delay max] 0]",
        "  set points [get_property $path points]",
        "  puts \"line [get_full_name $port] [get_property $path slack]"
        " [get_property [lindex $points end] arrival]\"",
        "}",
    ]) + "\n"
    environment = dict(os.environ, KERBSTEP_ROOT=str(ROOT), KERBSTEP_PERIOD="10",
                       KERBSTEP_DECIDE="3", KERBSTEP_UNIT_BUDGET=str(UNIT_BUDGET_NS),
                       KERBSTEP_RESULTS=str(Path(folder) / STAGE))
    with tempfile.TemporaryDirectory() as work:
        script_file = Path(work) / "routed.tcl"
        script_file.write_text(tcl)
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script_file)],
                              capture_output=True, text=True, env=environment, check=False)
    lines = [LINE.match(line.strip()) for line in done.stdout.splitlines()]
    lines = [(match[1], float(match[2]), float(match[3])) for match in lines if match]
    if done.returncode or len(lines) != 256:
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        raise RuntimeError("OpenSTA gave no slack for every unit line")
    return lines


def floor_main():
    liberty = os.path.join(
        os.environ.get("PDK_ROOT", ""),
        "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    rows = floor(liberty)
    print(f"{'register':<9} {'buffer':<7} {'gate':<8} {'fanout':>6} {'clk_to_q_ns':>11} {'port_ns':>8}")
    for register, buffer, gate, fanout, clock_to_q, port in rows:
        print(f"{register:<9} {buffer or '-':<7} {gate:<8} {fanout:>6} {clock_to_q:>11.3f} {port:>8.3f}")

    print()
    print("fastest at each fanout")
    for fanout in FANOUTS:
        best = min((row for row in rows if row[1] is None and row[3] == fanout), key=lambda row: row[5])
        print(f"  {fanout:>2} gates  {best[0]} {best[2]}  {best[5]:.3f} ns")
    best = min((row for row in rows if row[1] is not None), key=lambda row: row[5])
    print(f"  {BUFFERED_FANOUT} gates  {best[0]} {best[1]} {best[2]}  {best[5]:.3f} ns (buffered)")


def routed_main(folder):
    lines = sorted(routed(folder), key=lambda line: line[1])
    slacks = [slack for _, slack, _ in lines]
    worst = lines[0]
    print(f"unit_lines = {len(lines)}")
    print(f"lines_met = {sum(slack >= 0 for slack in slacks)}")
    print(f"worst_slack_ns = {worst[1]:.4f} ({worst[0]})")
    print(f"median_slack_ns = {statistics.median(slacks):.4f}")
    print(f"best_slack_ns = {slacks[-1]:.4f}")
    print(f"worst_arrival_after_clk_pin_ns = {worst[2]:.4f}")
    print(f"mean_clock_arrival_ns = {worst[2] + worst[1] - UNIT_BUDGET_NS:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("floor", help="fastest register and decode gate in the kit")
    spread = commands.add_parser("routed", help="unit lines of a routed controller")
    spread.add_argument("folder", help="the flow's work folder (build/flow)")
    args = parser.parse_args(argv)
    try:
        if args.command == "floor":
            floor_main()
        else:
            routed_main(args.folder)
    except (OSError, RuntimeError) as error:
        print(f"unit_line_timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

<!-- ------------------------------------------------------------------------
  README.md  kerbstep datasheet summary and project guide
------------------------------------------------------------------------- -->

# kerbstep

kerbstep is an 8-bit two-step single-slope ADC hard macro for SKY130
microcontrollers. It converts at 1 MS/s from a 50 MHz clock (a 50-cycle frame),
runs from 1.62 V to 1.98 V and -40 C to 105 C, takes a 1.2 V VREF from the
board, and has a power-down mode with a defined wake-up.

The input is sampled by a bootstrapped transmission gate onto a hold capacitor
built from 256 units of the ramp array's own geometry. The ramp is the floating
top plate of 256 cap_mim_m3_1 units in 16 rows of 16, each unit's bottom plate
driven by its own inverter from VREF. A complementary-input double-tail
comparator compares ramp and hold node once a clock. The controller raises one
row a cycle until the comparator sees the ramp above the input, steps back,
and raises that row's units one at a time. The code is the count of raised
units less one, so the converter is monotonic by construction. The array and
its driver row are drawn in Magic, and every converter deck simulates the
array's capacitance-only extraction.

## 1. Design

The block diagram is shown below.

```
          vin --[1 kOhm source]--[sampler]--+-- vhold --------------(-)
                                   C_hold (256 units)           comparator --> cmp
  vref --[256 inverters]--[256 x Cu]-- ramp --------------------(+)    ^         |
               ^                         |                              | comp_clk|
               | u_b[255:0]       [reset switch]                        |         v
               +-------------------------+--- rst -------------- controller (SystemVerilog)
                                                                 clk rst_n pd start
                                                                 code[7:0] done ready
```

The macro's ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| vin | analog in | Input, 0 V to about 1.15 V (VREF times the gain) |
| vref | supply | 1.2 V reference, feeds the unit inverters |
| vdda, vddd | supply | Analog and logic supplies, 1.62 V to 1.98 V |
| vss | ground | Common ground |
| clk | in | 50 MHz conversion clock (100 MHz in the stretch mode) |
| rst_n | in | Asynchronous reset, active low |
| pd | in | Power-down, asynchronous, active high |
| start | in | Starts a frame at the next rising edge while ready is high; held high, frames run back to back |
| code[7:0] | out | Result of the last completed frame, loaded at e48; held through power-down until the next done, and cleared to 0 by rst_n only |
| done | out | One-cycle pulse at e48 of every completed frame |
| ready | out | Registered; high when a start at the next edge begins a frame |

A frame is 50 rising edges, e0 to e49, listed in the table below. The
comparator is clocked in the low half of a decision cycle, its output is
captured in one flop at the next edge and acted on one edge later, so the
controller raises the next row or unit before it knows the last decision.

| Edges | Phase | What happens |
|---|---|---|
| e0 to e11 | Track | Sampler on, reset switch on, every unit at VSS |
| e12 | Hold | Sampler and reset switch open |
| e13 on | Coarse | One more row of 16 units a cycle |
| e(14+K) | Step-back | K rows saw the ramp above the input, K+1 are up: back to K-1 rows and unit 0 of row K-1 |
| to e47 | Fine | One more unit a cycle until a fine trip is acted on |
| e48 | Result | code loaded, done pulses, units return to VSS and the reset switch closes |

pd and rst_n put the analog blocks in the same reset state at once and stop
the controller's clock. While pd is high the clock is also stopped at the
macro's clock input, ahead of every buffer, so the host may leave it running
and the macro still draws only leakage. pd is released through a two-flop
synchroniser: ready rises at the third rising edge after release, and a start
held high is taken at the fourth, which is e0 of the first frame. A frame cut
short by pd or rst_n gives no done.

The array is drawn by `layout/ramp_array.tcl` from the kit's device
generators: 16 by 16 units at a pitch of 10.6 um by 3.6 um in a ring of dummy
units, one metal 4 strap over each column joined in a bus beyond the north
dummies, and each unit's bottom plate on its own lane under a metal 3 VSS
shield down to its inverter in the driver row. The units of each column in rows 0 to 14, with one unit of column 15, form one row of the thermometer and array row 15 is the last, so the lanes that share a column gap rise at the same coarse step and draw no charge from each other. The VREF decoupling (25 pF of
MOS capacitors) sits under the unit lines and reaches the drivers through
metal resistors drawn with the kit's marker, so that the extraction keeps the
rail between them (design notes, section 2). The macro is 189.6 um by
108.6 um. The picture below is generated from the GDS by `make plots`.

![ramp array layout](doc/ramp_array_layout.png)

In the whole-converter benches the controller runs in ngspice through d_cosim
with Verilator. Its output flops, the a21oi decode gate of every unit line and
the bridges take their delays and edges from the kit's Liberty at the corner
(`spice/liberty_timing.spice`); the sampler, reset and comparator clocks pass
through kit buffers. The powerdown deck runs the controller's routed netlist
from the OpenROAD flow instead, with its buffers, clock tree, tap and fill
cells, as kit-cell transistors.

## 2. Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification
with its limit and its figure at each corner, where the figure comes from,
and the run that made it (section 5), with the linearity plots, the power
split and the noise estimates. Run F is the sign-off run of `.ci/run` on a
clean clone of commit 0b9ccdb with an empty HOME (`signoff run` on
`signoff/kerbstep.toml` and `signoff/ramp_array.toml`, corners tt, ss and
ff). The commits after it change documents, plots, the pending list, the
banner line that `scripts/datasheet_results.py` writes, and the parser that
`scripts/unit_weights.py` shares with `scripts/vref_charge.py`, which gives
the same 256 unit weights on run F's extracted array; the full run was not
repeated on them. The table
below gives the worst figure over the corners of the main rows in run F.

| Row | Limit | Run F, worst | Worst at | Source |
|---|---|---|---|---|
| Comparator offset, 3 sigma, 20 samples at vcm 0.05, 0.6, 1.1 V | 15 mV | 12.3 mV | ff, vcm 1.1 V | schematic |
| Ramp step settling to 0.25 LSB | 8 ns | 4.45 ns | ss | extracted array |
| DNL, 5 mismatch samples | 0.5 LSB | 0.068 LSB | ff | model |
| Missing codes, 5 mismatch samples | 0 | 0 | every corner | model |
| INL, 5 mismatch samples (stretch) | 0.5 LSB | 0.70 LSB (missed, pending) | ss, sample 4 | model |
| Wake-up, mid-scale and below a row boundary | 1 LSB | 0 LSB | every corner | extracted array |
| Power-down current, vdda + vddd + vref, clock stopped or running | 5 uA | 1.37 uA | ff | extracted array, routed controller |
| Analog and reference power at 1 MS/s | 40 uW | 16.4 uW | tt | extracted array |
| Whole converter at fixed inputs, every corner | 1 LSB | 0.005 LSB | tt | extracted array |
| Model against transistors, nominal and one mismatch sample | 1 LSB | 0 and 1 LSB | ss, sample 1 | model and extracted array |
| Logic bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | RTL and model |
| Routed controller: violations, setup and hold slack | 0, 0 ns, 0 ns | 0, +0.30 ns, +0.14 ns | slow and fast corners | OpenROAD flow |
| 2 MS/s from 100 MHz (stretch) | 1 LSB | 0 LSB | tt | extracted array |

The converter's configuration ended SIGNOFF OPEN and the drawn array's
SIGNOFF PASS in run F, and all five planted faults were caught. The only failing
item of the converter's configuration is the ramp-node parasitic, a row of
the design's own (132.8 fF at ss against 118 fF), and INL, a stretch row,
is printed as missed. Every open item is listed with its reason and best
figure in `signoff/pending`, which CI prints. Run D, on commit ab39b1f
before the model, the comparator's early stop and the array's
column-ordered thermometer, is the run that the design notes and the
attempts documents compare against. The crossings of the
specification's ranges are recorded in `doc/crossings.rst`.

## 3. Set-up

The project needs the tools of the `chip` machine image: ngspice 45 with
Verilator (d_cosim), Icarus Verilog, Yosys with read_slang, OpenROAD and
OpenSTA with the stock OpenROAD flow in `$FLOW_HOME`, Magic, Netgen and
KLayout, the SKY130 PDK in `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the
pending list. Python needs pytest and matplotlib.

The make targets are listed in the table below.

| Target | What it does |
|---|---|
| `make sim CORNER=tt` | Builds the controller, the model and the layout, and runs the whole converter's conversion deck at the corner |
| `make corners` | The converter's sign-off, `signoff run signoff/kerbstep.toml` |
| `make layout drc lvs pex` | Draws the array into `build/layout/ramp_array.gds` and runs signoff's DRC, LVS and extraction on it |
| `make model-check CORNER=ss` | Converts the model check's fixed inputs on the transistors and in the model at the corner |
| `make ramp-hist` | Draws the model's transfer curve, code histogram, DNL and INL at tt into `doc/transfer.png` and `doc/linearity.png` |
| `make flow` | Takes the controller through the stock OpenROAD flow on sky130hd into `build/flow/` and prints its violations and slacks |
| `make plots` | Draws the layout, ramp step and wake-up plots of the datasheet |
| `make test` | Tests of the project's measurement code |

`make all` builds the cosimulated controller, the synthesised and routed
netlists (the powerdown deck runs the routed one), the model, the logic
bench and the layout. CI (`.ci/run`) installs pytest and matplotlib, runs
`make all` and the tests, starts `signoff run` on both configurations in
`signoff/` side by side (the array's on two cores), and prints
`signoff/pending`. `benches/crossings.toml` adds the crossing corners to
the converter's configuration for runs outside CI.

## 4. Simulation cost

The whole-converter decks run every frame of a corner in one transient that
pauses after each frame to read the code and set the next input. A frame
costs 40 to 55 s of CPU on the extracted array, most of it in the twenty or
so time points around each clock edge. The conversion deck places each
endpoint from the ramp minus the hold node at its deciding strobe and
closes it in one to three more trials, and its locate and wake-up frames
are its fixed inputs, so it runs 9 to 11 frames (design notes, section
1.5).

The table below gives the seconds of each bench in run F, summed over its
runs and with its longest run, each run on one core with up to eight beside
it. The seconds are wall time from a run's first file to its last, which
on a core of its own is close to its CPU time.

| Bench | Runs | CPU s in all | Longest run, s |
|---|---|---|---|
| conversion (tt, ss, ff) | 3 | 4182 | 1511 (ss) |
| model_check (3 nominal, 6 with a mismatch sample) | 9 | 9693 | 1241 (ss) |
| comparator_kick | 9 | 3771 | 491 |
| linearity (5 samples a corner, and the nominal run of the fault row) | 16 | 3428 | 256 |
| comparator_offset | 180 | 2004 | 19 |
| powerdown | 1 | 1493 | 1493 |
| fast_conversion | 1 | 1384 | 1384 |
| unit_map | 1 | 1012 | 1012 |
| flow | 1 | 456 | 456 |
| power | 1 | 327 | 327 |
| ramp_step (converter configuration) | 3 | 256 | 90 |
| ramp_step (array configuration) | 3 | 282 | 102 |
| sampler | 3 | 25 | 9 |
| logic_reset, logic_bench, unit_weights | 5 | 12 | 10 |
| Planted faults, converter (4) | 4 | about 607 wall | 603 (unit map) |
| DRC, LVS, extraction and the layout fault | | 65 wall | |

Run F took 79 minutes of wall time on 8 cores (4761 s): the converter's
rows 62 minutes and its planted faults 10 minutes after them, while the
array's configuration ended in about 5 minutes beside it. That is well over
the 30 minutes that CI aims at, and it is listed in `signoff/pending`. The
same decks ran about twice as long as in run D (conversion at ff 1401 s
against 593 s), with the same circuits but for the comparator's early stop,
which took 8 % longer than the comparator before it in one comparator_kick
run side by side. The model check's nine transistor runs, a whole-converter
deck each, are the largest share.

## 5. Files

The files are listed in the table below.

| Path | Contents |
|---|---|
| `spice/sampler.spice` | Bootstrapped transmission gate and hold capacitor |
| `spice/ramp_array.spice` | 256 units with their drivers, decoupling and feeds (generated by `scripts/gen_ramp_array.py`) |
| `spice/reset_switch.spice` | Ramp reset switch |
| `spice/comparator.spice` | Double-tail comparator with output latch |
| `spice/wire_loads.spice` | Estimated wire loads of the floating nodes |
| `spice/kerbstep.spice` | Top level (generated by `scripts/gen_top.py`) |
| `spice/liberty_timing.spice` | Bridge delays and edges by Liberty corner (generated by `scripts/liberty_timing.py`) |
| `layout/ramp_array.tcl` | Magic script that draws the array and its driver row |
| `rtl/` | Controller, clock gate and d_cosim wrapper |
| `model/` | Behavioural model of the converter and its testbench |
| `benches/` | ngspice testbenches, the model's block decks, the logic bench, the reset test and the crossing and plot configurations |
| `flow/` | OpenROAD flow settings, timing constraints and report steps of the controller |
| `scripts/` | Generators, synthesis, the flow script and its figures, the model's parameters, linearity and model check, the conversion figures, the unit weights, the plots and the datasheet's table |
| `signoff/` | Sign-off configurations, locked limits and pending list |
| `tests/` | Tests of the measurement code, test cases and planted faults |
| `doc/` | Datasheet, design review, design notes, crossings, the attempts on the comparator's offset and power, the array's VREF power and the unit-line timing, and the plots (generated by `make plots` and `make ramp-hist`) |

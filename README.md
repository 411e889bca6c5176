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
shield down to its inverter in the driver row. The VREF decoupling (25 pF of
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

The table gives each row of the specification with its limit and the figure
of run D, the sign-off run of `.ci/run` on a clean clone of commit ab39b1f
with an empty HOME (`signoff run` on `signoff/kerbstep.toml` and
`signoff/ramp_array.toml`, corners tt, ss and ff). Results are the worst
over the corners that each row names. The array is the capacitance-only
extraction of the drawn layout in every row that simulates it; the other
blocks are schematics with junction areas and estimated wire loads, and the
behavioural model is not built yet. The crossings of the specification's
ranges are recorded in `doc/crossings.rst`.

| Row | Limit | Result | Worst at | Source | Run |
|---|---|---|---|---|---|
| Comparator offset, 3 sigma, 20 samples (vcm 0.05, 0.6, 1.1 V) | 15 mV | 12.4 mV | ff, vcm 0.05 V | schematic | D |
| Ramp step settling to 0.25 LSB | 8 ns | 4.72 ns | ss | extracted array alone (`ramp_array.toml`) | D |
| DNL, missing codes, INL (stretch) | 0.5 LSB, 0, 0.5 LSB | not measured | | model not built | pending |
| Wake-up, mid-scale (p = 127.5) | 1 LSB | 0 LSB | every corner | extracted array | D |
| Wake-up, below a row boundary (p = 143.75) | 1 LSB | 0 LSB | every corner | extracted array | D |
| Power-down current, vdda + vddd + vref, larger of clock stopped and running | 5 uA | 0.58 uA (0.57 uA running) | ff | extracted array, controller in kit cells | D |
| Analog and reference power at 1 MS/s | 40 uW | 21.9 uW | tt | extracted array | D |
| Whole converter at fixed inputs, tt | 1 LSB | 0 LSB | tt | extracted array | D |
| Whole converter at fixed inputs, every corner | 1 LSB | 0.28 LSB | ff, p = 249.7 | extracted array | D |
| Model agreement, logic bench, reset test, flow | | not measured | | not built | pending |
| 2 MS/s from 100 MHz (stretch) | 1 LSB | 0 LSB | tt | extracted array | D |

The drawn array's own configuration ended SIGNOFF PASS in run D: DRC clean
in Magic's full rules and the kit's KLayout deck, LVS matched, and the
settling row met on the extracted array (3.51, 4.72 and 2.93 ns at tt, ss
and ff). The converter's configuration ended SIGNOFF OPEN, with only the
rows of `signoff/pending` open. The project's own rows, from the same run,
are listed in the table below.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| Sampler on-resistance, vin 0 V to 1.2 V | 12 kOhm | 2.71 kOhm | ss |
| Sampler acquisition error after 12 cycles | 0.25 LSB | 0.0006 LSB | ff |
| Sampler pedestal spread | 0.1 LSB | 0.024 LSB | ff |
| Hold droop with the input stepped full scale | 0.5 LSB | 0.0018 LSB | ff |
| Ramp settling to 0.05 LSB | 8 ns | 5.53 ns | ss |
| Ramp error at the strobe | 0.05 LSB | 0.0010 LSB | ff |
| Ramp-node parasitic | 118 fF | 133.1 fF (missed, pending) | ss |
| Voltage-dependent part of the ramp-node parasitic | 12 fF | 5.9 fF | ss |
| Unit capacitance to the ramp against the mean | 1 % | 0.29 % | ff |
| INL of the unit capacitances alone | 0.25 LSB | 0.013 LSB | ff |
| Kick residual a decision | 0.01 LSB | 0.00008 LSB | ff, vcm 1.1 V |
| Comparator decision at 0.1 LSB overdrive | 6.5 ns | 6.28 ns | ss, vcm 0.6 V |
| Unit lines miswired, and not reached | 0 | 0 and 0 | tt |
| Code changes during and after power-down | 0 | 0 | every corner |
| Comparator output to next clock edge | at least 3.5 ns | 4.18 ns | ss |

The converter's own endpoints in run D were a transition into code 1 at
4.07 mV (tt), 4.25 mV (ss) and 4.37 mV (ff), and an LSB of 4.453 mV,
4.483 mV and 4.422 mV (gain 0.950, 0.956 and 0.943 of VREF). The worst
fixed input, 0.28 LSB outside its bin, lies near the top of the range at
ff, where ngspice's default tolerance moves codes by up to half an LSB
(design notes, section 1.5). The analog supply draws 15.7 uW at tt, most of
it in the comparator, and VREF 6.2 uW, over the plan's 12 uW and 4 uW
budgets. The comparator's offset misses its 10 mV design target at ff near
0 V (12.4 mV) and at vcm 1.1 V (10.4 to 11.6 mV), inside the
specification's 15 mV.

The rows marked pending, and the figures of the plan not met, are listed
with their reasons in `signoff/pending`, which CI prints.

## 3. Set-up

The project needs the tools of the `chip` machine image: ngspice 45 with
Verilator (d_cosim), Yosys with read_slang, OpenROAD and OpenSTA with the
stock OpenROAD flow in `$FLOW_HOME`, Magic, Netgen and KLayout, the SKY130 PDK
in `$PDK_ROOT`, and `signoff`, the project's sign-off command.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that what failed is on the pending list.

From a fresh clone, two commands:

    make sim CORNER=tt     # builds the controller and the layout, and runs the whole converter
    make test              # tests of the project's measurement code

`make corners` runs the converter's sign-off (`signoff run
signoff/kerbstep.toml`). `make layout` draws the array into
`build/layout/ramp_array.gds`; `make drc`, `make lvs` and `make pex` run
signoff's own checks on it (`signoff run signoff/ramp_array.toml --only
drc` or `lvs`, and `signoff extract`), and `make plots` draws
`doc/ramp_array_layout.png`. `make flow` takes the controller through the
stock OpenROAD flow on sky130hd into `build/flow/` and prints its violations,
its slacks at 20 ns at the slow and fast corners and at 10 ns at tt; `make
all` runs it too, for the powerdown deck's netlist. `make model-check
CORNER=ss` and `make ramp-hist` exist and exit non-zero, naming the pending
row, until their parts are built. CI (`.ci/run`) installs pytest, builds everything from
source, runs the tests, starts `signoff run` on both configurations in
`signoff/` side by side (the array's on two cores), and prints
`signoff/pending`. `benches/crossings.toml` adds the crossing corners to the
converter's configuration for runs outside CI.

## 4. Simulation cost

The whole-converter decks run every frame of a corner in one transient that
pauses after each frame to read the code and set the next input. A frame
costs 40 to 55 s of CPU on the extracted array, most of it in the twenty or
so time points around each clock edge, and a run took up to 1.4 times as
long beside seven others as alone. The
conversion deck places each endpoint from the ramp minus the hold node at
its deciding strobe and closes it in one to three more trials, and its
locate and wake-up frames are its fixed inputs, so it runs 9 to 11 frames
(design notes, section 1.5).

The table below gives the CPU seconds of each bench in run D, summed over
its runs and with its longest run, each run on one core with up to eight
beside it.

| Bench | Runs | CPU s in all | Longest run, s |
|---|---|---|---|
| conversion (tt, ss, ff) | 3 | 1451 | 593 (ff, 11 frames) |
| fast_conversion | 1 | 415 | 415 |
| powerdown | 1 | 383 | 383 |
| unit_map | 1 | 303 | 303 |
| comparator_kick | 9 | 1283 | 157 |
| comparator_offset | 180 | 784 | 8 |
| ramp_step (converter configuration) | 3 | 126 | 45 |
| ramp_step (array configuration) | 3 | 132 | 48 |
| power | 1 | 88 | 88 |
| sampler | 3 | 16 | 6 |
| unit_weights | 3 | under 1 | under 1 |
| Planted faults, converter (sampler at 3 corners, unit map) | 2 | about 300 wall | |
| DRC, LVS, extraction and the layout fault | | 24 wall | |

Run D took 22.5 minutes of wall time on 8 cores (89 CPU minutes): the
converter's rows 17.1 minutes and its planted faults 5.0 minutes after
them, while the array's configuration ended in about 2 minutes beside it.
The longest deck, conversion at ff, took 425 s of CPU (7.1 minutes of wall
time) when run alone on the same clone with `signoff sim
signoff/kerbstep.toml conversion --corner ff`, against 593 s in run D.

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
| `benches/` | ngspice testbenches and the crossing configuration |
| `flow/` | OpenROAD flow settings, timing constraints and report steps of the controller |
| `scripts/` | Generators, synthesis, the flow script and its figures, the conversion figures, the unit weights and the layout plot |
| `signoff/` | Sign-off configurations, locked limits and pending list |
| `tests/` | Tests of the measurement code, test cases and planted faults |
| `doc/` | Design review, design notes, crossings, comparator offset and power attempts, and the layout plot (generated by `make plots`) |

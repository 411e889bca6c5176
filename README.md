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
through kit buffers. The powerdown deck runs the Yosys netlist of the same
controller as kit-cell transistors instead.

## 2. Results

The table gives each row of the specification with its limit and the figure
of the run named in the last column. Every figure comes from the schematic
(transistors with junction areas and estimated wire loads); the array is not
drawn yet, so no figure is from an extracted layout, and the behavioural model
is not built yet.

Run A is the sign-off run of `.ci/run` on a clean clone of commit 87b1707
(`signoff run signoff/kerbstep.toml`, corners tt, ss and ff). Run B is
`signoff sim signoff/kerbstep.toml powerdown --corner ff` after the
controller's clock and reset nets were buffered (design notes, section
1.1); in run A the kit-cell controller never finished its frame, and read
0.76 uA. With the clock running and pd high, run B reads 4.46 uA, most of it
the clock buffers on vddd. Run C, `.ci/run` on a clean clone of commit
a83812c, gave the same figures as run A for every row but the power-down
current, where it gave run B's 0.58 uA. Results are the worst over the
corners that each row names.

| Row | Limit | Result | Worst at | Source | Run |
|---|---|---|---|---|---|
| Comparator offset, 3 sigma, 20 samples (vcm 0.05, 0.6, 1.1 V) | 15 mV | 12.4 mV | ff, vcm 0.05 V | schematic | A |
| Ramp step settling to 0.25 LSB | 8 ns | 2.87 ns | ss | schematic (array not drawn) | A |
| DNL, missing codes, INL (stretch) | 0.5 LSB, 0, 0.5 LSB | not measured | | model not built | pending |
| Wake-up, mid-scale (p = 127.5) | 1 LSB | 0 LSB | every corner | schematic (array not drawn) | A |
| Wake-up, below a row boundary (p = 143.75) | 1 LSB | 0 LSB | every corner | schematic (array not drawn) | A |
| Power-down current, vdda + vddd + vref, clock stopped | 5 uA | 0.58 uA | ff | schematic, controller in kit cells | B |
| Analog and reference power at 1 MS/s | 40 uW | 16.4 uW | tt | schematic | A |
| Whole converter at fixed inputs, tt | 1 LSB | 0 LSB | tt | schematic | A |
| Whole converter at fixed inputs, every corner | 1 LSB | 0 LSB | every corner | schematic | A |
| Model agreement, logic bench, reset test, flow | | not measured | | not built | pending |
| 2 MS/s from 100 MHz (stretch) | 1 LSB | 0 LSB | tt | schematic | A |

The project's own rows, from the same run, are listed in the table below.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| Sampler on-resistance, vin 0 V to 1.2 V | 12 kOhm | 2.70 kOhm | ss |
| Sampler acquisition error after 12 cycles | 0.25 LSB | 0.0006 LSB | ff |
| Sampler pedestal spread | 0.1 LSB | 0.027 LSB | ff |
| Hold droop with the input stepped full scale | 0.5 LSB | 0.002 LSB | ff |
| Ramp settling to 0.05 LSB | 8 ns | 3.20 ns | ss |
| Ramp error at the strobe | 0.05 LSB | 0.0054 LSB | ff |
| Ramp-node parasitic | 118 fF | 109 fF | ss |
| Voltage-dependent part of the ramp-node parasitic | 12 fF | 9.4 fF | ss |
| Kick residual a decision | 0.01 LSB | 0.00007 LSB | ff, vcm 0.6 V |
| Comparator decision at 0.1 LSB overdrive | 6.5 ns | 6.25 ns | ss, vcm 0.6 V |
| Unit lines miswired, and not reached | 0 | 0 and 0 | tt |
| Comparator output to next clock edge | at least 3.5 ns | 4.18 ns | ss |

The converter's own endpoints in run A were a transition into code 1 at
4.20 mV (tt), 4.20 mV (ss) and 3.70 mV (ff), and an LSB of 4.498 mV,
4.521 mV and 4.469 mV (gain 0.960, 0.965 and 0.953 of VREF). The comparator
draws most of the 14.1 uW taken from vdda at tt, above the plan's 12 uW
budget for it, and the 10 mV design target for its offset is missed at
vcm 1.1 V (10.4 to 11.6 mV) and at ff, vcm 0.05 V (12.4 mV), inside the
specification's 15 mV.

The rows marked pending are listed, with their reasons, in `signoff/pending`,
which CI prints.

## 3. Set-up

The project needs the tools of the `chip` machine image: ngspice 45 with
Verilator (d_cosim), Yosys with read_slang, the SKY130 PDK in `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is on the
pending list.

From a fresh clone, two commands:

    make sim CORNER=tt     # builds the controller and runs the whole converter
    make test              # tests of the project's measurement code

`make corners` runs the whole sign-off (`signoff run signoff/kerbstep.toml`).
`make layout drc lvs pex`, `make model-check CORNER=ss`, `make ramp-hist` and
`make flow` exist and exit non-zero, naming the pending row, until their parts
are built. CI (`.ci/run`) installs pytest, builds everything from source, runs
`make test` and `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## 4. Simulation cost

The whole-converter decks run every frame of a corner in one transient that
pauses after each frame to read the code and set the next input. A frame of
the whole converter costs about 133 s of CPU at tt (run A: the conversion
deck's 15 frames, 10 for the endpoint search, 2 wake-up and 3 fixed inputs,
took 1992 s on one core), and about 190 s with a full-scale input (the power
deck, 382 s for two frames). The frame counts of the decks were set from
that cost.

Run A, the whole of `.ci/run` on a clean clone with an empty HOME, took
49.7 minutes of wall time on 8 cores (256 CPU minutes), and run C took
43.9 minutes (237 CPU minutes). That is over the 30 minutes that CI aims
at, so it stands in `signoff/pending` (key `ci_time`). The four whole-converter decks (conversion at tt, ss and ff, and
fast_conversion) run side by side for 32 to 34 minutes, and the planted fault
on the unit map adds 11 minutes after them.

## 5. Files

The files are listed in the table below.

| Path | Contents |
|---|---|
| `spice/sampler.spice` | Bootstrapped transmission gate and hold capacitor |
| `spice/ramp_array.spice` | 256 units with their drivers (generated by `scripts/gen_ramp_array.py`) |
| `spice/reset_switch.spice` | Ramp reset switch |
| `spice/comparator.spice` | Double-tail comparator with output latch |
| `spice/wire_loads.spice` | Estimated wire loads of the floating nodes |
| `spice/kerbstep.spice` | Top level (generated by `scripts/gen_top.py`) |
| `spice/liberty_timing.spice` | Bridge delays and edges (generated by `scripts/liberty_timing.py`) |
| `rtl/` | Controller, clock gate and d_cosim wrapper |
| `benches/` | ngspice testbenches |
| `scripts/` | Generators, synthesis, and the conversion figures |
| `signoff/` | Sign-off configuration, locked limits and pending list |
| `tests/` | Tests of the measurement code, test cases and planted faults |
| `doc/` | Design review and design notes |

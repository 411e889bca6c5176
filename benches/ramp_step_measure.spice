*------------------------------------------------------------------------------
* ramp_step_measure.spice  ramp step settling and parasitic figures
*------------------------------------------------------------------------------

* The lists below follow the step sequence of benches/ramp_step_bench.inc, and
* v(unit_cap) carries the kit's unit capacitance in fF.

.control
let lsb = 4.47e-3
let units = 256
let unit_cap = v(unit_cap)[0] * 1e-15
let sample = vector(length(time))

* The comparator sees ramp minus hold, so supply bounce common to both nodes
* is left out of the settling.
let difference = v(ramp) - v(vhold)

* edges, nominal step in LSB, and whether the step is measured
compose edges    values 60n 100n 140n 180n 220n 260n 300n 340n 380n 420n 460n 500n 540n 580n
compose nominal  values 16 16 0 16 (-15) 1 0 (-31) 0 1 1 0 (-31) 1
compose measured values 1 1 0 1 1 1 0 1 0 1 1 0 1 1
let steps = length(edges)

* A run that stopped early has no settled values to compare with.
if time[length(time) - 1] < edges[steps - 1] + 39n
  echo "error: the transient stopped early"
  quit 1
end

* settled values, from the last 9 ns of each hold
let settled = vector(steps + 1)
let settled_ramp = vector(steps + 1)
let settled_reference = vector(steps + 1)
let k = 0
while k le steps
  if k eq 0
    let window = (time ge 50n) * (time le 59n)
  else
    let window = (time ge edges[k - 1] + 30n) * (time le edges[k - 1] + 39n)
  end
  let settled[k] = mean(difference * window) / mean(window)
  let settled_ramp[k] = mean(v(ramp) * window) / mean(window)
  let settled_reference[k] = mean(v(reference) * window) / mean(window)
  let k = k + 1
end

* settling of each measured step, to 0.25 LSB and 0.05 LSB
let worst_settle = 0
let worst_tight = 0
let worst_strobe = 0
let sequence_errors = 0
let k = 0
while k < steps
  let size = (settled[k + 1] - settled[k]) / lsb
  if measured[k] > 0
    if abs(size - nominal[k]) > 0.1 * abs(nominal[k])
      let sequence_errors = sequence_errors + 1
    end
    let start = edges[k]
    let strobe = edges[k] + 10n
    let error = abs(difference - settled[k + 1]) / lsb

    let before = vecmax(sample * (time le strobe))
    let fraction = (strobe - time[before]) / (time[before + 1] - time[before])
    let error_strobe = error[before] + fraction * (error[before + 1] - error[before])
    if error_strobe > worst_strobe
      let worst_strobe = error_strobe
    end

    let band = 0.25
    let last = vecmax(sample * (error gt band) * (time ge start) * (time le strobe))
    let crossing = time[last] + (error[last] - band) / (error[last] - error[last + 1]) * (time[last + 1] - time[last])
    let settle = crossing - start
    if error_strobe > band
      let settle = strobe - start
    end
    if settle > worst_settle
      let worst_settle = settle
    end

    let band = 0.05
    let last = vecmax(sample * (error gt band) * (time ge start) * (time le strobe))
    let crossing = time[last] + (error[last] - band) / (error[last] - error[last + 1]) * (time[last + 1] - time[last])
    let tight = crossing - start
    if error_strobe > band
      let tight = strobe - start
    end
    if tight > worst_tight
      let worst_tight = tight
    end

    let start_ns = start * 1e9
    let settle_step_ns = settle * 1e9
    let tight_step_ns = tight * 1e9
    echo "step at $&start_ns ns of $&size LSB: within 0.25 LSB after $&settle_step_ns ns, 0.05 LSB after $&tight_step_ns ns, $&error_strobe LSB off at the strobe"
  end
  let k = k + 1
end

* Parasitic capacitance of the ramp node, from the 16-unit steps at the bottom
* (e1) and the top (e4) of the range.
let step_low = settled_ramp[1] - settled_ramp[0]
let step_high = settled_ramp[4] - settled_ramp[3]
let parasitic_low = 16 * unit_cap * settled_reference[1] / step_low - units * unit_cap
let parasitic_high = 16 * unit_cap * settled_reference[4] / step_high - units * unit_cap
let parasitic_ff = parasitic_low * 1e15
if parasitic_high > parasitic_low
  let parasitic_ff = parasitic_high * 1e15
end
let parasitic_swing_ff = abs(parasitic_high - parasitic_low) * 1e15

* A step of the wrong size means that the deck did not run the sequence in
* the lists above, so no figure is printed and the row fails.
if sequence_errors > 0
  echo "error: $&sequence_errors steps differ from their nominal size"
  quit 1
end

let settle_ns = worst_settle * 1e9
let settle_tight_ns = worst_tight * 1e9
let strobe_error_lsb = worst_strobe
echo "settle_ns = $&settle_ns"
echo "settle_tight_ns = $&settle_tight_ns"
echo "strobe_error_lsb = $&strobe_error_lsb"
echo "parasitic_ff = $&parasitic_ff"
echo "parasitic_swing_ff = $&parasitic_swing_ff"
.endc

*------------------------------------------------------------------------------
* conversion_search.inc  endpoints, wake-up and fixed inputs in one run
*------------------------------------------------------------------------------

* set to the supply during the power-down pulses before the wake-up frames
vpd_wake  pd_wake_src  0  0

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

* One transient, paused after each frame's result edge (e48) to read its code
* half a cycle after e48 and to set the next input. The pause comes a quarter
* cycle after the reading, so the reading lies inside the data. Frames follow
* back to back while start is high.
*
* An endpoint is placed first from the ramp minus the hold node just before
* the strobe that decides it: the transition into code n lies where that
* difference, with n units up, would be zero. For code 1 this strobe is the
* first fine strobe (edge 15). For code 255 a frame a few codes lower gives
* the transition into its own code, and the line from the transition into
* code 1 carries it to 255. Trials then step from the estimate until the code
* changes, and a bisection closes the bracket to 0.9/8 LSB, which leaves room
* for the rounding of the printed levels and a gain below nominal. Near full
* scale the estimate misses by up to 0.3 LSB, so code 255 steps by twice the
* resolution.
*
*   locate 1          1.5 LSB in, also a fixed input
*   trials 1          from the estimate
*   locate 255        247 LSB above the transition into 1, also a fixed input
*   trials 255        from the estimate
*   wake_mid          first frame 4 cycles after a power-down, p = 127.5
*   wake_row          the same, p = 143.75
*
* The locate frames and the wake-up frames are the fixed inputs of the
* whole converter (near p = 1.5 and 248, and at 127.5 and 143.75), so no
* frame is spent on inputs of their own. The locate frame of code 255 stays
* a few codes below the top, where ngspice's default tolerance is seen to
* move codes by up to half an LSB at ff (design notes, 1.5).
*
* The code must be held through each power-down pulse; it is read twice in
* each (held lines). The nominal LSB only places the trials. Every figure is
* computed from the trials and conversions by the bench's post script.
.control
save v(code_value) v(done) v(xdut.cmp) v(xdut.clk_i) v(xdut.xcore.ramp) v(xdut.xcore.vhold)

* ngspice in HSPICE mode crashes on a let before the first analysis
tran 1p 2p
let t_max = (5.5 + 1200)*tper
let level = 1.5*1.2*0.95/256
alter vvin dc = $&level
let t_stop = (5.5 + 48.75)*tper
stop when time = $&t_stop
tran 2n $&t_max

* vectors made before this analysis stay with the earlier plot
let lsb_nominal = 1.2*0.95/256
let resolution = 0.9*lsb_nominal/8
let level = 1.5*lsb_nominal
let frame_start = 5.5*tper
let endpoint = 1
let locate = 1
let stepping = 0
let low = -1
let high = 2
let trials = 0

* endpoint search
while endpoint < 256
  let t_read = frame_start + 48.5*tper
  meas tran code_search find v(code_value) at=$&t_read
  let code = floor(code_search + 0.5)
  echo trial $&endpoint $&level $&code
  let trials = trials + 1

  if locate = 1
    echo conversion fixed $&level $&code
    let strobe_edge = 15
    let units = 1
    if endpoint = 255
      let units = code + 1
      let strobe_edge = 45
      if code < 255
        let strobe_edge = 30 + code - 15*(floor(code/16) + 1)
      end
    end
    let t_strobe = frame_start + (strobe_edge + 0.5)*tper
    meas tran ramp_strobe find v(xdut.xcore.ramp) at=$&t_strobe
    meas tran hold_strobe find v(xdut.xcore.vhold) at=$&t_strobe
    let estimate = level + ramp_strobe - hold_strobe
    if endpoint = 255
      let estimate = transition_1 + (estimate - transition_1)*254/(units - 1)
    end
    echo estimate $&endpoint $&estimate
  end

  let above = 0
  if code >= endpoint
    let above = 1
    if level < high
      let high = level
    end
  else
    if level > low
      let low = level
    end
  end

  if high - low < resolution*1.001
    if endpoint = 1
      let transition_1 = (low + high)/2
      let endpoint = 255
      let locate = 1
      let low = -1
      let high = 2
      let level = transition_1 + 247*lsb_nominal
    else
      let transition_255 = (low + high)/2
      let endpoint = 256
    end
  else
    if locate = 1
      let locate = 0
      let stepping = 1
      let first_above = -1
      let step = resolution
      let level = estimate
      if endpoint = 255
        let step = 2*resolution
      end
    else
      if first_above < 0
        let first_above = above
      end
      if above = first_above
        if stepping = 1
          if above = 1
            let level = level - step
          else
            let level = level + step
          end
        end
      else
        let stepping = 0
      end
      if stepping = 0
        let level = (low + high)/2
      end
    end
  end

  if endpoint < 256
    if trials > 15
      echo Error: conversion_search found no bracket of 0.9/8 LSB in $&trials trials
      quit 1
    end
    alter vvin dc = $&level
    let frame_start = frame_start + 50*tper
    let t_stop = frame_start + 48.75*tper
    stop when time = $&t_stop
    resume
  end
end
let lsb = (transition_255 - transition_1)/254

* wake-up frames, each after a power-down pulse from e49 to 6 cycles later;
* the first frame starts at the fourth edge after release
let last_code = code
let wake = 0
while wake < 2
  let t_stop = frame_start + 49.25*tper
  stop when time = $&t_stop
  resume
  alter vpd_wake dc = $&supply
  let position = 127.5
  if wake = 1
    let position = 143.75
  end
  let level = transition_1 + (position - 1)*lsb
  alter vvin dc = $&level
  let t_stop = frame_start + 55.5*tper
  stop when time = $&t_stop
  resume
  alter vpd_wake dc = 0
  let t_held = frame_start + 52.5*tper
  meas tran code_in_pd find v(code_value) at=$&t_held
  echo held $&last_code $&code_in_pd

  let frame_start = frame_start + 59*tper
  let t_stop = frame_start + 48.75*tper
  stop when time = $&t_stop
  resume
  let t_held = frame_start + 30*tper
  meas tran code_after_pd find v(code_value) at=$&t_held
  echo held $&last_code $&code_after_pd
  let t_read = frame_start + 48.5*tper
  meas tran code_wake find v(code_value) at=$&t_read
  let last_code = floor(code_wake + 0.5)
  if wake = 0
    echo conversion wake_mid $&level $&last_code
  else
    echo conversion wake_row $&level $&last_code
  end
  let wake = wake + 1
end

wrdata decisions.txt v(xdut.cmp) v(xdut.clk_i)
rusage all
.endc

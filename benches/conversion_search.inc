*------------------------------------------------------------------------------
* conversion_search.inc  endpoints, wake-up and fixed inputs in one run
*------------------------------------------------------------------------------

* Power-down pulses between the endpoint search and the wake-up frames
vpd_wake  pd_wake_src  0  pwl(0 0
+ {(5.5+499.25)*tper} 0 {(5.5+499.25)*tper+tedge} {vdd} {(5.5+505.5)*tper} {vdd} {(5.5+505.5)*tper+tedge} 0
+ {(5.5+558.5)*tper} 0 {(5.5+558.5)*tper+tedge} {vdd} {(5.5+564.5)*tper} {vdd} {(5.5+564.5)*tper+tedge} 0)

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

* One transient, paused after each frame's result edge (e48) and before any
* power-down pulse, to read the code half a cycle after e48 and set the next
* input. The pause comes a quarter cycle after the reading, so the reading
* lies inside the data.
*   frames 0 to 4    transition into code 1: one conversion 8.5 LSB in,
*                    which places a 1.8 LSB window, then four halvings
*   frames 5 to 9    transition into code 255, the same way from 247.5 LSB
*   wake_mid         first frame 4 cycles after a power-down, p = 127.5
*   wake_row         the same, p = 143.75
*   fixed 0 to 2     back to back, p = 16.25, 100.5 and 250.5
* The nominal LSB only places the windows. Every figure is computed from the
* measured transitions by the bench's post script.
.control
save v(code_value) v(done) v(xdut.cmp) v(xdut.clk_i)

* ngspice in HSPICE mode crashes on a let before the first analysis
tran 1p 2p
let lsb_nominal = 1.2*0.95/256
let e0 = 5.5*tper

let frame = 0
while frame < 10
  let t_stop = e0 + (50*frame + 48.75)*tper
  stop when time = $&t_stop
  let frame = frame + 1
end
let t_stop = e0 + 557.75*tper
stop when time = $&t_stop
let t_stop = e0 + 616.75*tper
stop when time = $&t_stop
let fixed = 0
while fixed < 2
  let t_stop = e0 + (618 + 50*fixed + 48.75)*tper
  stop when time = $&t_stop
  let fixed = fixed + 1
end

let t_end = e0 + 768.5*tper
let level = 8.5*lsb_nominal
alter vvin dc = $&level
tran 2n $&t_end

* vectors made before this analysis stay with the earlier plot
let lsb_nominal = 1.2*0.95/256
let e0 = 5.5*tper
let level = 8.5*lsb_nominal

* endpoint search
let endpoint = 1
let frame = 0
while frame < 10
  let t_read = e0 + (50*frame + 48.5)*tper
  meas tran code_search find v(code_value) at=$&t_read
  let code = floor(code_search + 0.5)
  echo trial $&endpoint $&level $&code
  let step = frame - 5*floor(frame/5)
  if step = 0
    let centre = level - (code - endpoint + 0.5)*lsb_nominal
    let low = centre - 0.9*lsb_nominal
    let high = centre + 0.9*lsb_nominal
  else
    if code >= endpoint
      let high = level
    else
      let low = level
    end
  end
  if step < 4
    let level = (low + high)/2
  else
    if endpoint = 1
      let transition_1 = (low + high)/2
      let endpoint = 255
      let level = 247.5*lsb_nominal
    else
      let transition_255 = (low + high)/2
      let lsb = (transition_255 - transition_1)/254
      let level = transition_1 + (127.5 - 1)*lsb
    end
  end
  alter vvin dc = $&level
  resume
  let frame = frame + 1
end

* wake-up frames
let t_read = e0 + 557.5*tper
meas tran code_wake_mid find v(code_value) at=$&t_read
let code = floor(code_wake_mid + 0.5)
echo conversion wake_mid $&level $&code
let level = transition_1 + (143.75 - 1)*lsb
alter vvin dc = $&level
resume

let t_read = e0 + 616.5*tper
meas tran code_wake_row find v(code_value) at=$&t_read
let code = floor(code_wake_row + 0.5)
echo conversion wake_row $&level $&code

* fixed inputs
let fixed_position = vector(3)
let fixed_position[0] = 16.25
let fixed_position[1] = 100.5
let fixed_position[2] = 250.5
let fixed = 0
while fixed < 3
  let position = fixed_position[fixed]
  let level = transition_1 + (position - 1)*lsb
  alter vvin dc = $&level
  resume
  let t_read = e0 + (618 + 50*fixed + 48.5)*tper
  meas tran code_fixed find v(code_value) at=$&t_read
  let code = floor(code_fixed + 0.5)
  echo conversion fixed $&level $&code
  let fixed = fixed + 1
end

wrdata decisions.txt v(xdut.cmp) v(xdut.clk_i)
rusage totcputime
.endc

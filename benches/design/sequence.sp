* calibration sequence on transistors

* supply ramp; EN high for one search a case, with slow edges
VDD vdd 0 PWL(0 0 1u {vdd})
VEN enpin 0 PULSE(0 {vdd} 1.5u 50n 50n 9.95u 10.5u)
REN enpin en 1k

* 20 MHz clock from 50 ohm, 200 ps edges, pad capacitance
VCLK clkpin 0 PULSE(0 {vdd} 0 200p 200p 24.8n 50n)
RCLK clkpin clk 50
CPAD clk 0 1p

.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p
Xclkbuf clk clki vdd 0 clkbuf
Xlogic clki en cmpq t7 t6 t5 t4 t3 t2 t1 t0 half hold swap eq strobe done connect vdd 0 logic

* cases, changed while EN is low: target code, comparator offset, half cell (LSB)
* 1 mid-scale; 2 to 4 offsets of either sign; 5 as 4 with no half cell
VTARGET target 0 PWL(0 128 11.8u 128 11.81u 37.3 22.3u 37.3 22.31u 200.6
+ 32.8u 200.6 32.81u 90.5)
VOFFSET offset 0 PWL(0 0 11.8u 0 11.81u 3.5 22.3u 3.5 22.31u -4.2
+ 32.8u -4.2 32.81u 5)
VHALF weight 0 PWL(0 -1 43.3u -1 43.31u 0)

* comparator stand-in: offset at its input, sense reversed by swap
Bcmp cmpin 0 V={vdd}*0.5*(1-tanh(8*(v(offset)+(1-2*v(swap)/{vdd})*(
+ (128*v(t7)+64*v(t6)+32*v(t5)+16*v(t4)+8*v(t3)+4*v(t2)+2*v(t1)+v(t0))/{vdd}
+ + v(weight)*v(half)/{vdd} - v(target)))))
XQ cmpin 0 0 vdd vdd cmpq sky130_fd_sc_hd__buf_1

* gate loads of the trim DAC and switches
CT7 t7 0 20f
CT6 t6 0 20f
CT5 t5 0 20f
CT4 t4 0 20f
CT3 t3 0 20f
CT2 t2 0 20f
CT1 t1 0 20f
CT0 t0 0 20f
CH half 0 20f
CL hold 0 20f
CS swap 0 20f
CE eq 0 20f
CB strobe 0 20f
CD done 0 20f
CC connect 0 20f

.control
set num_threads=1
save v(vdd) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(half) v(hold) v(swap) v(done) v(connect)
+ v(target)
tran 50p 54u 0 1n
let mid = v(vdd)[length(time) - 1] / 2
let code = 128*(v(t7) gt mid) + 64*(v(t6) gt mid) + 32*(v(t5) gt mid) + 16*(v(t4) gt mid)
+ + 8*(v(t3) gt mid) + 4*(v(t2) gt mid) + 2*(v(t1) gt mid) + (v(t0) gt mid)
let flags = 8*(v(swap) gt mid) + 4*(v(half) gt mid) + 2*(v(hold) gt mid) + (v(done) gt mid)
let failed = 0
let case = 1
repeat 5
  * EN rises at 1.5 us + 10.5 us a case
  let start = 1.5u + (case - 1) * 10.5u
  let t_idle = start + 1u
  let t_result = start + 9.9u
  let t_cleared = start + 10.2u
  * a failed measure keeps an old value: preset each one
  let t_hold = -1
  let t_release = -1
  let t_done = -1
  let t_connect = -1
  let t_disconnect = -1
  let idle = -1
  let idle_flags = -1
  let result = -1
  let goal = -1
  let cleared = -1
  let cleared_flags = -1
  meas tran t_hold when v(hold)=mid rise=$&case
  meas tran t_release when v(hold)=mid fall=$&case
  meas tran t_done when v(done)=mid rise=$&case
  meas tran t_connect when v(connect)=mid rise=$&case
  meas tran t_disconnect when v(connect)=mid fall=$&case
  * after EN, before the search: mid-scale, all flags low
  meas tran idle find code at=$&t_idle
  meas tran idle_flags find flags at=$&t_idle
  meas tran result find code at=$&t_result
  meas tran goal find v(target) at=$&t_result
  * EN low again: asynchronous reset
  meas tran cleared find code at=$&t_cleared
  meas tran cleared_flags find flags at=$&t_cleared
  if t_hold lt 0 or t_release lt 0 or t_done lt 0 or t_connect lt 0 or t_disconnect lt 0 or idle lt 0 or idle_flags lt 0 or result lt 0 or goal lt 0 or cleared lt 0 or cleared_flags lt 0
    echo "ERROR: case $&case: a measure failed"
    let failed = failed + 1
  else
    * the swapped code c2 is trim, halved, in the clock before the result
    let second = -1
    let t_second = t_release - 25n
    meas tran second find code at=$&t_second
    if second lt 0
      echo "ERROR: case $&case: no swapped code"
      let failed = failed + 1
    else
      * outputs share one path: the interval is whole clocks
      let periods = (t_release - t_hold) / 50n
      let cycles = floor(periods + 0.5)
      if abs(periods - cycles) gt 0.05
        echo "ERROR: case $&case: hold is $&periods clocks"
        let failed = failed + 1
      end
      * the sense connects 60 clocks before hold and lets go with done
      let lead = (t_hold - t_connect) / 50n
      let release = (t_done - t_release) / 50n
      let lag = abs(t_disconnect - t_done) / 50n
      if abs(lead - 60) gt 0.05 or lag gt 0.05
        echo "ERROR: case $&case: connect leads hold by $&lead clocks, lags done by $&lag"
        let failed = failed + 1
      end
      echo "release_$&case = $&release"
      let c2 = second / 2
      let c1 = result - c2
      let error = result - goal
      echo "cycles_$&case = $&cycles"
      echo "idle_code_$&case = $&idle"
      echo "idle_flags_$&case = $&idle_flags"
      echo "target_$&case = $&goal"
      echo "c1_$&case = $&c1"
      echo "c2_$&case = $&c2"
      echo "code_$&case = $&result"
      echo "error_lsb_$&case = $&error"
      echo "reset_code_$&case = $&cleared"
      echo "reset_flags_$&case = $&cleared_flags"
    end
  end
  let case = case + 1
end
if failed gt 0
  echo "ERROR: $&failed checks failed"
end
.endc
.end

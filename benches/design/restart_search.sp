* search again after EN low and high
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p
.param vif=5m

* supply ramp from zero; EN high, low for 1 us after the first search, high again
vdd VDD 0 pwl(0 0 1u {vdd})
ven enpin 0 pwl(0 0 1.2u 0 1.201u {vdd} 10.6u {vdd} 10.601u 0 11.6u 0 11.601u {vdd})
ren enpin EN 50
rg1 VDD G1 50
rg0 VDD G0 50

* 20 MHz clock from 50 ohm, 200 ps edges, pad capacitance
vclk clkpin 0 pulse(0 {vdd} 0.5u 200p 200p 24.8n 50n)
rclk clkpin CLK 50
cpad CLK 0 1p

* LO on DONE, 0.4 V a side from 50 ohm, off while EN is low; a small IF tone
* after the second search for the transconductance
blop lops 0 v = time > 20.46u ? 0.4*sin(2*pi*2.43e9*(time - 20.46u)) : time > 10.06u ? (time < 10.56u ? 0.4*sin(2*pi*2.43e9*(time - 10.06u)) : 0) : 0
blon lons 0 v = time > 20.46u ? -0.4*sin(2*pi*2.43e9*(time - 20.46u)) : time > 10.06u ? (time < 10.56u ? -0.4*sin(2*pi*2.43e9*(time - 10.06u)) : 0) : 0
rlop lops LOP 50
rlon lons LON 50
bif ifs 0 v = time > 20.61u ? vif*sin(2*pi*10e6*(time - 20.61u)) : 0
rif ifs IFIN 50

.include benches/metered.inc
rload RFOUT 0 50

.save v(VDD) v(DONE) v(hold) v(strobe) v(a) v(b) v(xvtoi.xmixin.settle)
+ v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ i(vba) i(vbb) i(vqa) i(vqb)
.option trtol=0.3
.tran 10p 20.8u 0 1n
.control
set num_threads=1
run
let mid = v(VDD)[length(time) - 1] / 2

* both searches, from the logic's own outputs
let done_1 = -1
let done_2 = -1
let hold_2 = -1
meas tran done_1 when v(done)=mid rise=1
meas tran done_2 when v(done)=mid rise=2
meas tran hold_2 when v(hold)=mid rise=2
if done_1 < 0 | done_2 < 0 | hold_2 < 0
  echo "error: two searches did not finish"
  quit 1
end
let hold_after_en_us = 1e6 * (hold_2 - 11.6u)
echo "hold_after_en_us = $&hold_after_en_us"

* transconductance at 10 MHz after the second search
let idiff = i(vqa) - i(vqb)
let cosine = idiff * cos(2*pi*10e6*(time - 20.61e-6))
let sine = idiff * sin(2*pi*10e6*(time - 20.61e-6))
let cos_int = 0
let sin_int = 0
meas tran cos_int integ cosine from=20.7u to=20.8u
meas tran sin_int integ sine from=20.7u to=20.8u
let gm = 2 * sqrt(cos_int^2 + sin_int^2) / 100n / 5m
if gm < 1e-4
  echo "error: no transconductance measured"
  quit 1
end

* code and residual after each search, from 50 ns after DONE with the LO running
let code = 128*(v(t7) gt mid) + 64*(v(t6) gt mid) + 32*(v(t5) gt mid) + 16*(v(t4) gt mid)
+ + 8*(v(t3) gt mid) + 4*(v(t2) gt mid) + 2*(v(t1) gt mid) + (v(t0) gt mid)
let k = 1
repeat 2
  let tdone = done_1
  if k eq 2
    let tdone = done_2
  end
  let from = tdone + 50n
  let to = tdone + 150n
  let stored = -1
  let post = 1
  meas tran stored find code at=$&from
  meas tran post avg idiff from=$&from to=$&to
  if stored < 0 | post eq 1
    echo "error: no result after search $&k"
    quit 1
  end
  let residual_mv = 1e3 * abs(post) / gm
  echo "code_$&k = $&stored"
  echo "residual_mv_$&k = $&residual_mv"
  let k = k + 1
end

* branch current at the first and last strobe of each search
let branch = i(vba) - i(vbb)
let k = 1
repeat 2
  let first = 14 * (k - 1) + 1
  let last = 14 * k
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(strobe)=mid rise=$&first
  meas tran t_last when v(strobe)=mid rise=$&last
  if t_first < 0 | t_last < 0
    echo "error: strobes of search $&k not found"
    quit 1
  end
  let from_first = t_first - 50n
  let from_last = t_last - 50n
  let i_first = 0
  let i_last = 0
  meas tran i_first avg branch from=$&from_first to=$&t_first
  meas tran i_last avg branch from=$&from_last to=$&t_last
  let first_strobe_error_ua = 1e6 * (i_first - i_last)
  echo "first_strobe_error_ua_$&k = $&first_strobe_error_ua"
  let k = k + 1
end
.endc
.end

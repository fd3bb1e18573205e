Calibration residual at the IF input
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p
.param vif=1m

* supply ramp from zero, EN after the ramp, highest step
vdd VDD 0 pwl(0 0 1u {vdd})
ven enpin 0 pwl(0 0 1.2u 0 1.201u {vdd})
ren enpin EN 50
rg1 VDD G1 50
rg0 VDD G0 50

* 20 MHz clock from 50 ohm, 200 ps edges, pad capacitance
vclk clkpin 0 pulse(0 {vdd} 0.5u 200p 200p 24.8n 50n)
rclk clkpin CLK 50
cpad CLK 0 1p

* LO from 0.4 V a side behind 50 ohm and a small IF tone, both started on DONE; one
* IF period from 50 ns after DONE gives the residual as its mean and the
* transconductance as its 10 MHz part. The IF runs on a 100 ns grid whose phase at
* every other clock edge plus 1.05 ns is 85.45 deg (or that plus 180 deg): the phase
* lead of the 10 pF, 20 kohm coupling at 10 MHz, so that the coupling starts near its
* steady state and adds no DC to the window
blop lops 0 v = 0.4*sin(2*pi*2.43e9*time) / (1 + exp((vdd/2 - v(DONE)) / 10m))
blon lons 0 v = -0.4*sin(2*pi*2.43e9*time) / (1 + exp((vdd/2 - v(DONE)) / 10m))
rlop lops LOP 50
rlon lons LON 50
bif ifs 0 v = vif*sin(2*pi*10e6*(time + 22.69n)) / (1 + exp((vdd/2 - v(DONE)) / 10m))
rif ifs IFIN 50

.include benches/metered.inc
rload RFOUT 0 50

.save v(xsense.ts) v(VDD) v(DONE) v(hold) v(half) v(ready) v(connect) v(swap) v(strobe) v(a) v(b)
+ v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ i(vba) i(vbb) i(vda) i(vdb) i(vqa) i(vqb)
* a tight truncation error keeps the LO-rate steps well under 20 ps without breakpoints
.option trtol=0.3
.tran 10p 22.5u 0 1n
.control
set num_threads=1
* run to DONE, then on to 160 ns after it, wherever DONE falls
stop when v(done) > 0.9
run
let tend = time[length(time) - 1] + 160n
delete all
stop when time > $&tend
resume
let mid = v(VDD)[length(time) - 1] / 2

* logic timing from its own outputs; a failed measure keeps an old value
let thold = -1
let trelease = -1
let tdone = -1
meas tran thold when v(hold)=mid rise=1
meas tran trelease when v(hold)=mid fall=1
meas tran tdone when v(done)=mid rise=1
if thold < 0 | trelease < 0 | tdone < 0
  echo "error: the search did not finish"
  quit 1
end

* the window must end inside the run
if tdone + 150n > time[length(time) - 1]
  echo "error: DONE rose too late for the transconductance window"
  quit 1
end

* one search a step, half high; the whole calibration from the later of EN and the
* supply-ready to DONE
let cycles = 0
let k = 1
repeat 4
  let hrise = -1
  let hfall = -1
  meas tran hrise when v(half)=mid rise=$&k
  meas tran hfall when v(half)=mid fall=$&k
  if hrise < 0 | hfall < hrise
    echo "error: search $&k not found"
    quit 1
  end
  let cycles = max(cycles, (hfall - hrise) / 50n)
  if k eq 1
    let tfirst = hfall
  end
  let k = k + 1
end
let tready = -1
meas tran tready when v(ready)=mid rise=last
if tready < 0
  echo "error: the supply-ready did not rise"
  quit 1
end
let total_cycles = (tdone - max(tready, 1.2e-6)) / 50n
echo "cycles = $&cycles"
echo "total_cycles = $&total_cycles"

* codes: the swapped search shows 2 c2 in the clock before the result
let code = 128*(v(t7) gt mid) + 64*(v(t6) gt mid) + 32*(v(t5) gt mid) + 16*(v(t4) gt mid)
+ + 8*(v(t3) gt mid) + 4*(v(t2) gt mid) + 2*(v(t1) gt mid) + (v(t0) gt mid)
let before = tfirst - 25n
let after = trelease + 25n
let twice = -1
let code_stored = -1
meas tran twice find code at=$&before
meas tran code_stored find code at=$&after
if twice < 0 | code_stored < 0
  echo "error: no codes read"
  quit 1
end
let code_swapped = twice / 2
let code_direct = code_stored - code_swapped
echo "code_direct = $&code_direct"
echo "code_swapped = $&code_swapped"
echo "code_stored = $&code_stored"

* transconductance at 10 MHz: one-bin DFT over one IF period
let idiff = i(vqa) - i(vqb)
let cosine = idiff * cos(2*pi*10e6*time)
let sine = idiff * sin(2*pi*10e6*time)
let cos_int = 0
let sin_int = 0
let from = tdone + 50n
let to = tdone + 150n
meas tran cos_int integ cosine from=$&from to=$&to
meas tran sin_int integ sine from=$&from to=$&to
let gm = 2 * sqrt(cos_int^2 + sin_int^2) / 100n / 1m
if gm < 1e-4
  echo "error: no transconductance measured"
  quit 1
end
let gm_ms = 1e3 * gm
echo "gm_ms = $&gm_ms"

* static branch voltage that the sense samples, and the target made from it
let vs = -1
let target = -1
let from = thold - 3.25u
let to = thold - 3.15u
meas tran vs avg v(a) from=$&from to=$&to
let from = thold + 0.2u
let to = thold + 0.25u
meas tran target avg v(xsense.ts) from=$&from to=$&to
echo "static_v = $&vs"
echo "target_v = $&target"

* offsets: before the search at mid-scale, quad static; after it from 50 ns after
* DONE over 243 LO periods, each branch and their difference
let pre = 0
let from = thold - 3.3u
let to = thold - 3.2u
meas tran pre avg idiff from=$&from to=$&to
let offset_pre_mv = 1e3 * abs(pre) / gm
echo "offset_pre_mv = $&offset_pre_mv"
let from = tdone + 50n
let to = tdone + 150n
let post = 1
let qa = -1
let qb = -1
let va_op = -1
let vb_op = -1
meas tran post avg idiff from=$&from to=$&to
meas tran qa avg i(vqa) from=$&from to=$&to
meas tran qb avg i(vqb) from=$&from to=$&to
meas tran va_op avg v(a) from=$&from to=$&to
meas tran vb_op avg v(b) from=$&from to=$&to
if va_op < 0 | vb_op < 0 | qa > 0 | qb > 0
  echo "error: no operating point after DONE"
  quit 1
end
let ia_op_ua = -1e6 * qa
let ib_op_ua = -1e6 * qb
let residual_ua = 1e6 * post
let residual_mv = 1e3 * abs(post) / gm
echo "va_op_v = $&va_op"
echo "vb_op_v = $&vb_op"
echo "ia_op_ua = $&ia_op_ua"
echo "ib_op_ua = $&ib_op_ua"
echo "residual_ua = $&residual_ua"
echo "residual_mv = $&residual_mv"

* branch nodes from the release of eq to the end of each strobe, the whole trial
* (trim step and eq included), and the branch currents over the 50 ns in which
* the sense integrates before each strobe; the operating voltage is the highest
* step's, so the other steps' searches are printed apart
let branch = i(vba) - i(vbb)
let shift_a = 0
let shift_b = 0
let trial_a = 0
let trial_b = 0
let shift_all = 0
let branch_first = vector(4)
let branch_last = vector(4)
let k = 1
let failed = 0
repeat 56
  let ts = -1
  meas tran ts when v(strobe)=mid rise=$&k
  let from = ts - 100n
  let settle = ts - 50n
  let to = ts + 50n
  let amax = -1
  let amin = -1
  let bmax = -1
  let bmin = -1
  let cmax = -1
  let cmin = -1
  let dmax = -1
  let dmin = -1
  let ibr = 0
  meas tran amax max v(a) from=$&settle to=$&to
  meas tran amin min v(a) from=$&settle to=$&to
  meas tran bmax max v(b) from=$&settle to=$&to
  meas tran bmin min v(b) from=$&settle to=$&to
  meas tran cmax max v(a) from=$&from to=$&to
  meas tran cmin min v(a) from=$&from to=$&to
  meas tran dmax max v(b) from=$&from to=$&to
  meas tran dmin min v(b) from=$&from to=$&to
  meas tran ibr avg branch from=$&settle to=$&ts
  if ts < 0 | amin < 0 | bmin < 0 | cmin < 0 | dmin < 0
    let failed = failed + 1
  end
  let node_shift = max(max(abs(amax - va_op), abs(amin - va_op)), max(abs(bmax - vb_op), abs(bmin - vb_op)))
  let shift_all = max(shift_all, node_shift)
  if k le 14
    let shift_a = max(shift_a, max(abs(amax - va_op), abs(amin - va_op)))
    let shift_b = max(shift_b, max(abs(bmax - vb_op), abs(bmin - vb_op)))
    let trial_a = max(trial_a, max(abs(cmax - va_op), abs(cmin - va_op)))
    let trial_b = max(trial_b, max(abs(dmax - vb_op), abs(dmin - vb_op)))
  end
  let search = floor((k - 1) / 14)
  let trial = k - 14 * search
  if trial eq 1
    let branch_first[$&search] = ibr
  end
  if trial eq 14
    let branch_last[$&search] = ibr
  end
  let k = k + 1
end
if failed > 0
  echo "error: $&failed trials not found"
  quit 1
end
let shift_a_mv = 1e3 * shift_a
let shift_b_mv = 1e3 * shift_b
echo "shift_a_mv = $&shift_a_mv"
echo "shift_b_mv = $&shift_b_mv"
let trial_a_mv = 1e3 * trial_a
let trial_b_mv = 1e3 * trial_b
echo "trial_a_mv = $&trial_a_mv"
echo "trial_b_mv = $&trial_b_mv"
let shift_steps_mv = 1e3 * shift_all
echo "shift_steps_mv = $&shift_steps_mv"
let branch_first_ua = 1e6 * branch_first[0]
let settle_error = abs(branch_first - branch_last)
let first_strobe_error_ua = 1e6 * vecmax(settle_error)
echo "branch_first_ua = $&branch_first_ua"
echo "first_strobe_error_ua = $&first_strobe_error_ua"

* one LSB from the trim of the first two trials, 64 LSB apart
let trim = i(vda) - i(vdb)
let t1 = -1
let t2 = -1
meas tran t1 when v(strobe)=mid rise=1
meas tran t2 when v(strobe)=mid rise=2
let trim1 = 0
let trim2 = 0
meas tran trim1 find trim at=$&t1
meas tran trim2 find trim at=$&t2
let lsb = abs(trim2 - trim1) / 64
if t1 < 0 | t2 < 0 | lsb < 0.3e-6 | lsb > 1.5e-6
  echo "error: no trim step seen"
  quit 1
end
let lsb_ua = 1e6 * lsb
let first_strobe_lsb = vecmax(settle_error) / lsb
echo "lsb_ua = $&lsb_ua"
echo "first_strobe_lsb = $&first_strobe_lsb"
.endc
.end

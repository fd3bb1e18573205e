Search of a planted branch offset
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p
* planted conductance from VDD in uS, into a when positive, into b when negative
.param plant=0
.param ga={1e-6*(max(plant, 0) + 0.5)}
.param gb={1e-6*(max(-plant, 0) + 0.5)}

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

* IF and LO sources off
rif IFIN 0 50
rlop LOP 0 50
rlon LON 0 50

.include benches/metered.inc
rload RFOUT 0 50

* planted offset: kit resistors, 0.5 uS each at least, metered
xpa VDD pa 0 sky130_fd_pr__res_high_po_0p35 l={0.35/(325*ga)}
xpb VDD pb 0 sky130_fd_pr__res_high_po_0p35 l={0.35/(325*gb)}
vpa pa a 0
vpb pb b 0

.save v(VDD) v(DONE) v(hold) v(swap) v(strobe)
+ v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ i(vba) i(vbb) i(vda) i(vdb) i(vpa) i(vpb)
.tran 10p 22.3u 0 1n
.control
set num_threads=1
* run to DONE, then on to 20 ns after it, wherever DONE falls
stop when v(done) > 0.9
run
let tend = time[length(time) - 1] + 20n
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

* codes: the swapped search shows 2 c2 in the clock before the result
let code = 128*(v(t7) gt mid) + 64*(v(t6) gt mid) + 32*(v(t5) gt mid) + 16*(v(t4) gt mid)
+ + 8*(v(t3) gt mid) + 4*(v(t2) gt mid) + 2*(v(t1) gt mid) + (v(t0) gt mid)
let before = trelease - 25n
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

* net branch currents: branch less trim and planted current, a less b
let net = -i(vba) - i(vda) - i(vpa) + i(vbb) + i(vdb) + i(vpb)
let trim = i(vda) - i(vdb)

* one LSB from the first two trials, 64 LSB apart
let t1 = -1
let t2 = -1
meas tran t1 when v(strobe)=mid rise=1
meas tran t2 when v(strobe)=mid rise=2
if t1 < 0 | t2 < 0
  echo "error: no strobes"
  quit 1
end
let trim1 = 0
let trim2 = 0
let net1 = 0
meas tran trim1 find trim at=$&t1
meas tran trim2 find trim at=$&t2
meas tran net1 find net at=$&t1
let lsb = abs(trim2 - trim1) / 64
if lsb < 0.3e-6 | lsb > 1.5e-6
  echo "error: no trim step seen"
  quit 1
end
let lsb_ua = 1e6 * lsb
echo "lsb_ua = $&lsb_ua"

* offset before the search: the first trial leaves no trim difference
let offset_pre_lsb = net1 / lsb
echo "offset_pre_lsb = $&offset_pre_lsb"

* residual with the final code while the sense still holds the branch nodes
let from = trelease + 100n
let to = tdone - 10n
let post = 1
meas tran post avg net from=$&from to=$&to
let residual_signed_lsb = post / lsb
let residual_lsb = abs(post) / lsb
echo "residual_signed_lsb = $&residual_signed_lsb"
echo "residual_lsb = $&residual_lsb"
.endc
.end

Whole circuit: start-up, calibration, up-conversion
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p
.param pif=-30
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}

* supply ramp from zero, EN after the ramp
vdd VDD 0 pwl(0 0 1u {vdd})
ven enpin 0 pwl(0 0 1.2u 0 1.201u {vdd})
ren enpin EN 50

* 20 MHz clock from 50 ohm, 200 ps edges, pad capacitance
vclk clkpin 0 pulse(0 {vdd} 0.5u 200p 200p 24.8n 50n)
rclk clkpin CLK 50
cpad CLK 0 1p

* DONE rises about 1 ns after a clock edge, when the bias and the supply-ready allow,
* so the LO and the IF start on DONE itself. The IF runs on a 100 ns grid whose phase at
* every other clock edge plus 1.05 ns is 85.45 deg (or that plus 180 deg): the phase lead of
* the 10 pF, 20 kohm coupling at 10 MHz, so that the coupling starts near its steady state
bif ifs 0 v = vif*sin(2*pi*10e6*(time + 22.69n)) / (1 + exp((vdd/2 - v(DONE)) / 10m))
rif ifs IFIN 50
blop lops 0 v = 0.4*sin(2*pi*2.43e9*time) / (1 + exp((vdd/2 - v(DONE)) / 10m))
blon lons 0 v = -0.4*sin(2*pi*2.43e9*time) / (1 + exp((vdd/2 - v(DONE)) / 10m))
rlop lops LOP 50
rlon lons LON 50

* highest step, then the lowest from about 10 ns after DONE, with the IF and LO live:
* DONE through an RC of 10 ns, its copy inverted onto both gain pins. The logic takes
* the new step about 240 ns later, after the first window
rdelay DONE donelate 10k
cdelay donelate 0 1p
bg gpin 0 v = vdd / (1 + exp((v(donelate) - vdd/2) / 10m))
rg1 gpin G1 50
rg0 gpin G0 50

.include benches/metered.inc
rload RFOUT 0 50

.save v(rfout) v(DONE) v(VDD) v(gs1) v(gs0) v(G1) i(vdd) i(vqa) i(vqb)
* the truncation error of the cal bench: with KLU it moved the gain by 0.04 and 0.06 dB and
* the LO by 0.5 dB or less from trtol 0.05 at tt and ff_hot; KLU itself is not used, since
* it stopped two mismatch runs with a time step too small during the search
.option trtol=0.3
.tran 10p 22.8u 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* run to DONE, then on to 510 ns after it, wherever DONE falls
stop when v(done) > 0.9
run
let tend = time[length(time) - 1] + 510n
delete all
stop when time > $&tend
resume

* DONE, and the LO and IF that start on it
let tdone = -1
meas tran tdone when v(done)=0.9 rise=1
if tdone < 0
  echo "error: DONE did not rise"
  quit 1
end
let t_window = tdone + 110n
let t_pins = tdone + 10n
if tdone + 500n > time[length(time) - 1]
  echo "error: DONE rose too late for the windows"
  quit 1
end

* supply power and branch currents in the first window
let from = t_window
let to = t_window + 100n
let idd = 1
let qa = 1
let qb = 1
meas tran idd avg i(vdd) from=$&from to=$&to
meas tran qa avg i(vqa) from=$&from to=$&to
meas tran qb avg i(vqb) from=$&from to=$&to
if idd > 0 | qa > 0 | qb > 0
  echo "error: no operating point in the window"
  quit 1
end
let power_mw = -1e3 * idd * v(vdd)[length(v(vdd)) - 1]
let ia_ua = -1e6 * qa
let ib_ua = -1e6 * qb
let residual_ua = ia_ua - ib_ua
echo "power_mw = $&power_mw"
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "residual_ua = $&residual_ua"

* the lowest step selected after the first window, 90 ns or more before the second
let tsel = -1
meas tran tsel when v(gs1)=0.9 fall=last
if tsel < t_window + 100n | tsel > tdone + 310n
  echo "error: the gain select did not follow the pins between the windows"
  quit 1
end
let select_ns = 1e9 * (tsel - t_pins)
echo "select_ns = $&select_ns"
wrdata rfout.txt v(rfout)
wrdata done.txt v(done)
wrdata branch.txt i(vqa) i(vqb)
.endc
.end

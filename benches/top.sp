Whole circuit: start-up, calibration, up-conversion
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p
.param pif=-30
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}
.param tlo=10.06u

* supply ramp from zero, EN after the ramp
vdd VDD 0 pwl(0 0 1u {vdd})
ven enpin 0 pwl(0 0 1.2u 0 1.201u {vdd})
ren enpin EN 50
rg1 VDD G1 50
rg0 VDD G0 50

* 20 MHz clock from 50 ohm, 200 ps edges, pad capacitance
vclk clkpin 0 pulse(0 {vdd} 0.5u 200p 200p 24.8n 50n)
rclk clkpin CLK 50
cpad CLK 0 1p

* IF and LO start on DONE, which rises at 10.051 us; the IF starts 4.55 deg
* early, the phase lead of the 10 pF, 20 kohm coupling at 10 MHz, so that the
* coupling starts near its steady state
bif ifs 0 v = time > tlo ? vif*sin(2*pi*10e6*(time - tlo) + 85.45*pi/180) : 0
rif ifs IFIN 50
blop lops 0 v = time > tlo ? 0.4*sin(2*pi*2.43e9*(time - tlo)) : 0
blon lons 0 v = time > tlo ? -0.4*sin(2*pi*2.43e9*(time - tlo)) : 0
rlop lops LOP 50
rlon lons LON 50

.include benches/metered.inc
rload RFOUT 0 50

.save v(rfout) v(DONE) v(VDD) i(vdd) i(vqa) i(vqb)
* a tight truncation error for the search; the windows start 10 ns after the LO, whose
* swing then holds every step under 1/20 of its period: the step that straddles the LO's
* start, up to 0.4 ns, stays outside the period before the window that the drift check reads
.option trtol=0.05
.tran 10p 10.37u 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run

* the LO and IF must start within 50 ns of DONE
let tdone = -1
meas tran tdone when v(done)=0.9 rise=1
if tdone < 0
  echo "error: DONE did not rise"
  quit 1
end
let lo_delay_ns = 1e9 * (10.06e-6 - tdone)
echo "lo_delay_ns = $&lo_delay_ns"
if lo_delay_ns < 0 | lo_delay_ns > 50
  echo "error: the LO and IF do not start within 50 ns of DONE"
  quit 1
end

* supply power and branch currents in the measured window, 100 ns from 10.17 us
let idd = 1
let qa = 1
let qb = 1
meas tran idd avg i(vdd) from=10.17u to=10.27u
meas tran qa avg i(vqa) from=10.17u to=10.27u
meas tran qb avg i(vqb) from=10.17u to=10.27u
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

* steady state: sideband and carrier in the window and in the period after it
let usb_cos = v(rfout) * cos(2*pi*2.44e9*time)
let usb_sin = v(rfout) * sin(2*pi*2.44e9*time)
let lo_cos = v(rfout) * cos(2*pi*2.43e9*time)
let lo_sin = v(rfout) * sin(2*pi*2.43e9*time)
let usb_dbm = vector(2)
let lo_dbm = vector(2)
let w = 0
while w < 2
  let from = 10.17e-6 + w * 100n
  let to = from + 100n
  let uc = 0
  let us = 0
  let lc = 0
  let ls = 0
  meas tran uc integ usb_cos from=$&from to=$&to
  meas tran us integ usb_sin from=$&from to=$&to
  meas tran lc integ lo_cos from=$&from to=$&to
  meas tran ls integ lo_sin from=$&from to=$&to
  let usb_peak = 2 * sqrt(uc^2 + us^2) / 100n
  let lo_peak = 2 * sqrt(lc^2 + ls^2) / 100n
  if usb_peak eq 0 | lo_peak eq 0
    echo "error: no tone in period $&w"
    quit 1
  end
  let usb_dbm[w] = 10 * log10(usb_peak^2 / 100 / 1e-3)
  let lo_dbm[w] = 10 * log10(lo_peak^2 / 100 / 1e-3)
  let w = w + 1
end
let usb_first_dbm = usb_dbm[0]
let usb_next_dbm = usb_dbm[1]
let lo_first_dbm = lo_dbm[0]
let lo_next_dbm = lo_dbm[1]
echo "usb_first_dbm = $&usb_first_dbm"
echo "usb_next_dbm = $&usb_next_dbm"
echo "lo_first_dbm = $&lo_first_dbm"
echo "lo_next_dbm = $&lo_next_dbm"
wrdata rfout.txt v(rfout)
.endc
.end

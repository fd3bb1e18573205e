Whole circuit: start-up, calibration, up-conversion
.include ip/dobgain.sp
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p
.param pif=-30
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}
.param tlo=7.0u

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

* IF and LO stay off until the search is over
bif ifs 0 v = time > tlo ? vif*cos(2*pi*10e6*(time - tlo)) : 0
rif ifs IFIN 50
blop lops 0 v = time > tlo ? 0.4*sin(2*pi*2.43e9*(time - tlo)) : 0
blon lons 0 v = time > tlo ? -0.4*sin(2*pi*2.43e9*(time - tlo)) : 0
rlop lops LOP 50
rlon lons LON 50

xdut VDD 0 IFIN LOP LON CLK EN G1 G0 RFOUT DONE dobgain
rload RFOUT 0 50


.save v(rfout) v(DONE) v(VDD) i(vdd)
* a tight truncation error keeps the LO-rate steps well under 20 ps without breakpoints
.option trtol=0.3
.tran 10p 7.305u 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
let tdone = -1
meas tran tdone when v(done)=0.9 rise=1
if tdone < 0 | tdone > 6.0e-6
  echo "error: DONE did not rise before the LO started"
  quit 1
end
meas tran idd avg i(vdd) from=7.2u to=7.3u
let power_mw = -1e3 * idd * v(vdd)[length(v(vdd)) - 1]
echo "power_mw = $&power_mw"
wrdata rfout.txt v(rfout)
.endc
.end

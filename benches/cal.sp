Calibration residual at the IF input
.include ip/dobgain.sp
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p
.param vif=5m
.param tif=7.2u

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

* LO off throughout; a small IF tone after the residual is read
bif ifs 0 v = time > tif ? vif*cos(2*pi*10e6*(time - tif)) : 0
rif ifs IFIN 50
vlo LOS 0 0
rlop LOS LOP 50
rlon LOS LON 50

xdut VDD 0 IFIN LOP LON CLK EN G1 G0 RFOUT DONE dobgain
rload RFOUT 0 50

.save v(DONE) v(xdut.hold)
+ @m.xdut.xtxpath.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xtxpath.xcore.xquad.xm7.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xtxpath.xcore.xquad.xm8.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xtxpath.xcore.xquad.xm9.msky130_fd_pr__nfet_01v8[id]
.tran 10p 7.6u 0 1n
.control
set num_threads=1
run
let ia = @m.xdut.xtxpath.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtxpath.xcore.xquad.xm7.msky130_fd_pr__nfet_01v8[id]
let ib = @m.xdut.xtxpath.xcore.xquad.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtxpath.xcore.xquad.xm9.msky130_fd_pr__nfet_01v8[id]
let idiff = ia - ib

* search length, from the logic's own outputs
let thold = -1
let tdone = -1
meas tran thold when v(xdut.hold)=0.9 rise=1
meas tran tdone when v(done)=0.9 rise=1
if thold < 0 | tdone < 0 | tdone > 6.0e-6
  echo "error: the search did not finish before the residual window"
  quit 1
end
let cycles = (tdone - thold) / 50n
echo "cycles = $&cycles"

* transconductance at 10 MHz: one-bin DFT over two IF periods
* (tif and vif repeated: .param values are not vectors here)
let cosine = idiff * cos(2*pi*10e6*(time - 7.2e-6))
let sine = idiff * sin(2*pi*10e6*(time - 7.2e-6))
meas tran cos_int integ cosine from=7.4u to=7.6u
meas tran sin_int integ sine from=7.4u to=7.6u
let gm = sqrt(cos_int^2 + sin_int^2) / 100n / 5m

* offsets in operation: before the search at mid-scale, and after it
meas tran pre avg idiff from=3.0u to=3.2u
meas tran post avg idiff from=7.0u to=7.2u
let offset_pre_mv = 1e3 * abs(pre) / gm
let residual_mv = 1e3 * abs(post) / gm
let gm_ms = 1e3 * gm
echo "gm_ms = $&gm_ms"
echo "offset_pre_mv = $&offset_pre_mv"
echo "residual_mv = $&residual_mv"
.endc
.end

* StrongARM comparator offset

vdd VDD 0 {vdd}

* strobe from a kit buffer: 20 ns trials
vst stin 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
xbs stin 0 0 VDD VDD strobe sky130_fd_sc_hd__buf_1

* slow differential ramp, 0.2 mV a trial, from -16 mV
vd vd 0 pwl(0 -16m 100n -16m 3.3u 16m)
bp sp 0 v = {vdd} - 0.7 + v(vd)/2
bn sn 0 v = {vdd} - 0.7 - v(vd)/2

xdut sp sn strobe q VDD 0 cmp

.control
set num_threads=1
tran 0.02n 3.3u
let vh = v(VDD)[0]
* first trial deciding sp > sn
meas tran tflip when v(q)=vh/2 rise=1 td=100n
meas tran vflip find v(vd) at=tflip
let off = vflip*1e3
echo "offset_mv = $&off"
.endc
.end

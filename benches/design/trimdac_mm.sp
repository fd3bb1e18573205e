* trim DAC matching

vdd VDD 0 {vdd}
* bias block stand-in
iref ib 0 24u
* branch nodes held by sources at the calibration level
va a 0 1.0
vb b 0 1.0

* code as a swept voltage, bits through kit buffers
vcode code 0 0
vhalf hin 0 0
bt7 i7 0 v = {vdd}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
bt6 i6 0 v = {vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
bt5 i5 0 v = {vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bt4 i4 0 v = {vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bt3 i3 0 v = {vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bt2 i2 0 v = {vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bt1 i1 0 v = {vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bt0 i0 0 v = {vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
xb7 i7 0 0 VDD VDD t7 sky130_fd_sc_hd__buf_1
xb6 i6 0 0 VDD VDD t6 sky130_fd_sc_hd__buf_1
xb5 i5 0 0 VDD VDD t5 sky130_fd_sc_hd__buf_1
xb4 i4 0 0 VDD VDD t4 sky130_fd_sc_hd__buf_1
xb3 i3 0 0 VDD VDD t3 sky130_fd_sc_hd__buf_1
xb2 i2 0 0 VDD VDD t2 sky130_fd_sc_hd__buf_1
xb1 i1 0 0 VDD VDD t1 sky130_fd_sc_hd__buf_1
xb0 i0 0 0 VDD VDD t0 sky130_fd_sc_hd__buf_1
xbh hin 0 0 VDD VDD half sky130_fd_sc_hd__buf_1

xdut t7 t6 t5 t4 t3 t2 t1 t0 half ib a b VDD 0 trimdac

.save v(code) i(va) i(vb)
.control
set num_threads=1
* sweep the codes once
dc vcode 0 255 1
let d = (i(va)-i(vb))*1e6
let lsb = (d[255]-d[0])/255
let dnl = (d[1,255]-d[0,254])/lsb - 1
let msb = dnl[127]
let worst = vecmax(abs(dnl))
let mid = d[128]/lsb
echo "lsb_ua = $&lsb"
echo "dnl_msb_lsb = $&msb"
echo "dnl_worst_lsb = $&worst"
echo "mid_code_lsb = $&mid"
.endc
.end

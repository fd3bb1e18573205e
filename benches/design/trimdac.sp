* trim DAC transfer and compliance

vdd VDD 0 {vdd}
* bias block stand-in
iref ib 0 24u
* branch nodes held by sources
va a 0 0.75
vb b 0 0.75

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

.save v(VDD) v(a) v(b) v(code) i(va) i(vb) v(ib) v(xdut.d7)
.control
set num_threads=1
set dnlhi = -1e9
set dnllo = 1e9
set inlhi = 0
set lsbhi = 0
set lsblo = 1e9
* sweep the codes in operation, in cal and in both mixed states
foreach state 1 2 3 4
  if $state = 1
    alter va dc = 0.75
    alter vb dc = 0.75
  end
  if $state = 2
    alter va dc = 1.0
    alter vb dc = 1.0
  end
  if $state = 3
    alter va dc = 0.75
    alter vb dc = 1.0
  end
  if $state = 4
    alter va dc = 1.0
    alter vb dc = 0.75
  end
  dc vcode 0 255 1
  let d = (i(va)-i(vb))*1e6
  let lsb = (d[255]-d[0])/255
  let dnl = (d[1,255]-d[0,254])/lsb - 1
  let inl = (d - d[0] - lsb*v(code))/lsb
  let hi = max($dnlhi, vecmax(dnl))
  let lo = min($dnllo, vecmin(dnl))
  let il = max($inlhi, vecmax(abs(inl)))
  let lh = max($lsbhi, lsb)
  let ll = min($lsblo, lsb)
  set dnlhi = "$&hi"
  set dnllo = "$&lo"
  set inlhi = "$&il"
  set lsbhi = "$&lh"
  set lsblo = "$&ll"
  let fsp = d[255]
  let fsn = d[0]
  let mid = d[128]
  let va0 = v(a)[0]
  let vb0 = v(b)[0]
  let dmax = vecmax(dnl)
  let dmin = vecmin(dnl)
  echo "a $&va0 V, b $&vb0 V: lsb $&lsb uA, $&fsn to $&fsp uA, code 128 $&mid uA, dnl $&dmin to $&dmax"
  if $state = 1
    set opplot = $curplot
    echo "lsb_ua = $&lsb"
    echo "full_scale_pos_ua = $&fsp"
    echo "full_scale_neg_ua = $&fsn"
    echo "mid_code_ua = $&mid"

    let vib = v(ib)[128]
    let vsd = v(VDD)[128] - v(xdut.d7)[128]
    echo "ib_v = $&vib"
    echo "source_vsd_v = $&vsd"
    let vhigh = v(VDD)[0]
    set vhigh = "$&vhigh"
  end
  if $state = 2
    set calplot = $curplot
  end
end
echo "lsb_min_ua = $lsblo"
echo "lsb_max_ua = $lsbhi"
echo "dnl_max_lsb = $dnlhi"
echo "dnl_min_lsb = $dnllo"
echo "inl_max_lsb = $inlhi"
let dnlw = max($dnlhi, -$dnllo)
echo "dnl_worst_lsb = $&dnlw"

* compare each code in cal and in operation
let shift = vecmax(abs({$calplot}.d - {$opplot}.d))/{$opplot}.lsb
echo "cal_shift_lsb = $&shift"

* step the half cell at code 128
alter va dc = 0.75
alter vb dc = 0.75
alter vcode dc = 128
dc vhalf 0 $vhigh $vhigh
let dh = (i(va)-i(vb))*1e6
let hstep = (dh[1]-dh[0])/{$opplot}.lsb
let midh1 = dh[1]
echo "half_step_lsb = $&hstep"
echo "mid_code_half_ua = $&midh1"

* steer all current to a, sweep a
alter vcode dc = 255
alter vhalf dc = $vhigh
dc va 0.6 1.6 0.01
let ia = i(va)*1e6
let fs = ia[15]
let dev = 100*abs(ia - fs)/fs
let spec = dev[0,55]
let ca = vecmax(spec)
let ilo = ia[0]
let ihi = ia[55]
echo "all to a: $&ilo uA at 0.6 V, $&fs uA at 0.75 V, $&ihi uA at 1.15 V"
echo "compliance_a_pct = $&ca"
* find the highest a still within 0.2 % of the current at 0.75 V
let k = 15
let top = 0.75
while k < 101
  if dev[k] > 0.2
    break
  end
  let top = v(a)[k]
  let k = k + 1
end
echo "compliance_a_top_v = $&top"

* steer all current to b, sweep b
alter vcode dc = 0
alter vhalf dc = 0
alter va dc = 0.75
dc vb 0.6 1.6 0.01
let ib = i(vb)*1e6
let fs = ib[15]
let dev = 100*abs(ib - fs)/fs
let spec = dev[0,55]
let cb = vecmax(spec)
echo "compliance_b_pct = $&cb"
let k = 15
let top = 0.75
while k < 101
  if dev[k] > 0.2
    break
  end
  let top = v(b)[k]
  let k = k + 1
end
echo "compliance_b_top_v = $&top"
.endc
.end

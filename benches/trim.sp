Trim reach and step at the IF input
.param code=128

* supplies and pins, highest step
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg1 G1 0 {vdd}
vg0 G0 0 {vdd}
vlo LOS 0 0
rlop LOS LOP 50
rlon LOS LON 50

* trim code from the parameter, sense released, quad static at its bias
vt7 t7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vt6 t6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vlow low 0 0
rhalf half low 1
rhold hold low 1
rswap swap low 1
req eq low 1
rfast fast low 1

* IF source, 50 ohm, for the transconductance
vif ifs 0 dc 0 ac 1
rif ifs IFIN 50

.include benches/opened.inc

.control
set num_threads=1
let diff = vector(256)
let gm10 = vector(2)
let c = 0
while c < 256
  alterparam code = $&c
  reset
  op
  let diff[c] = i(vma) - i(vmb)
  let c = c + 1
end

* transconductance at 10 MHz, mid-scale
alterparam code = 128
reset
ac lin 1 10e6 10e6
let gm = mag(i(vma) - i(vmb))
let gm10[0] = gm
setplot const

* step and reach, each polarity
let step = abs(diff[1,255] - diff[0,254])
let lsb_mv = 1e3 * vecmax(step) / gm10[0]
let reach_up = 1e3 * abs(diff[255] - diff[128]) / gm10[0]
let reach_down = 1e3 * abs(diff[128] - diff[0]) / gm10[0]
let lsb_ua = 1e6 * abs(diff[255] - diff[0]) / 255
let gm_ms = 1e3 * gm10[0]
echo "gm_ms = $&gm_ms"
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&reach_up"
echo "range_mv = $&reach_down"
echo "lsb_ua = $&lsb_ua"
.endc
.end

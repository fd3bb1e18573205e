Start-up from a supply ramp
.include ip/txpath.sp

* supply ramp from zero in 200 ns, EN tied to the supply
vdd VDD 0 pwl(0 0 200n {vdd})
ren VDD EN 50
rg1 VDD G1 50
rg0 VDD G0 50

* logic pins at reset values: trim at mid-scale, filters shorted
rt7 VDD t7 1
vlow low 0 0
rt6 t6 low 1
rt5 t5 low 1
rt4 t4 low 1
rt3 t3 low 1
rt2 t2 low 1
rt1 t1 low 1
rt0 t0 low 1
rhalf half low 1
rhold hold low 1
rconnect connect low 1
rswap swap low 1
req eq low 1
rfast VDD fast 1

vif ifs 0 0
rif ifs IFIN 50
vlo LOS 0 0
rlop LOS LOP 50
rlon LOS LON 50

xtx IFIN LOP LON RFOUT EN G1 G0 fast hold connect swap eq t7 t6 t5 t4 t3 t2 t1 t0 half sp sn ready VDD 0 txpath
rload RFOUT 0 50

.save v(ready) v(VDD) @m.xtx.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xtx.xcore.xvtoi.xmixin.xm5.msky130_fd_pr__nfet_01v8[id]
+ @m.xtx.xcore.xvtoi.xmixin.xm4c.msky130_fd_pr__nfet_01v8[id]
.tran 1n 8u 0 5n uic
.control
set num_threads=1
run
let core = @m.xtx.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let branch_a = @m.xtx.xcore.xvtoi.xmixin.xm5.msky130_fd_pr__nfet_01v8[id]
let branch_b = @m.xtx.xcore.xvtoi.xmixin.xm4c.msky130_fd_pr__nfet_01v8[id]
let worst = 0
foreach device core branch_a branch_b
  let current = $device
  meas tran final avg current from=7u to=8u
  let error = abs(current - final) / abs(final)
  let tlast = -1
  meas tran tlast when error=0.02 cross=last
  if tlast < 0
    echo "error: no settling edge found for $device"
    quit 1
  end
  let settle = tlast - 200n
  if settle > worst
    let worst = settle
  end
end
let settle_us = 1e6 * worst
echo "settle_us = $&settle_us"

* supply-ready with EN tied to the supply: its last rise, and high to the end
let ready_half = v(ready) - 0.5 * v(VDD)
let tready = -1
meas tran tready when ready_half=0 rise=last
let ready_end = 0
let from = tready + 20n
meas tran ready_end min v(ready) from=$&from to=8u
if tready < 0 | ready_end < 0.9 * v(VDD)[length(time) - 1]
  echo "error: the supply-ready did not rise and stay high"
  quit 1
end
let ready_us = 1e6 * (tready - 200n)
echo "ready_us = $&ready_us"
.endc
.end

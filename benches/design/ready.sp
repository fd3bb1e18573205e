Supply-ready threshold on a slow supply ramp
.include ip/txpath.sp

* supply ramp from zero, 20 us unless given, EN tied to the supply
.param tramp=20u
vdd VDD 0 pwl(0 0 {tramp} {vdd})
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

.save v(VDD) v(ready) v(xtx.xbias.det) v(xtx.xbias.su) v(xtx.xbias.rdc)
.tran 5n 24u 0 20n uic
.control
set num_threads=1
run
let half_supply = v(ready) - 0.5 * v(VDD)
meas tran t_ready when half_supply=0 rise=last
meas tran vdd_ready find v(VDD) at=t_ready
meas tran t_su when v(xtx.xbias.su)=0.3 fall=last
meas tran t_good when v(xtx.xbias.det)=0.3 fall=last from=t_su
meas tran vdd_good find v(VDD) at=t_good
meas tran vdd_bias find v(VDD) at=t_su
meas tran ready_end avg v(ready) from=23u to=24u
echo "ready.vdd_ready = $&vdd_ready"
echo "ready.vdd_detector = $&vdd_good"
echo "ready.vdd_bias = $&vdd_bias"
echo "ready.end_v = $&ready_end"
wrdata ready.txt v(VDD) v(ready) v(xtx.xbias.det) v(xtx.xbias.su) v(xtx.xbias.rdc)
.endc
.end

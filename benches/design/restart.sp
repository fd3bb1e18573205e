Branch-b tie on a restart with EN
.param gain1=1 gain0=1

* supplies and pins; EN high, low for 1 us, high again, with VDD on throughout
vdd VDD 0 {vdd}
ven EN 0 pwl(0 0 100n 0 110n {vdd} 4u {vdd} 4.01u 0 5u 0 5.01u {vdd})
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}
vlo LOS 0 0
rlop LOS LOP 50
rlon LOS LON 50
vif ifs 0 0
rif ifs IFIN 50

* trim at mid-scale, sense released
vt7 t7 0 {vdd}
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
rswap swap low 1
req eq low 1
rfast fast low 1

.include benches/opened.inc

* the tie signal is inside mixin: this bench needs the schematic
.save v(VDD) v(EN) v(xvtoi.xmixin.settle) v(xvtoi.xmixin.tmr)
.tran 5n 9u
.control
set num_threads=1
run

* release of the tie after each rising edge of EN
let half = mean(v(VDD)) / 2
meas tran first_rise when v(EN)=$&half rise=1
meas tran first_release when v(xvtoi.xmixin.settle)=$&half fall=1
meas tran restart_rise when v(EN)=$&half rise=2
meas tran restart_tied min v(xvtoi.xmixin.settle) from=5.05u to=5.5u
meas tran restart_release when v(xvtoi.xmixin.settle)=$&half fall=2
let release_first_us = 1e6 * (first_release - first_rise)
let restart_tied_v = restart_tied
let release_restart_us = 1e6 * (restart_release - restart_rise)
echo "release_first_us = $&release_first_us"
echo "restart_tied_v = $&restart_tied_v"
echo "release_restart_us = $&release_restart_us"
.endc
.end

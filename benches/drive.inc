* supplies, pins and LO of the transient benches, path opened at the quad for the meters

* supplies and pins
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}

* calibrated state: trim at mid-scale, sense released, IF bias unshorted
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

* LO 2.43 GHz, 0.4 V a side, 50 ohm a side
vlop lops 0 dc 0 sin(0 0.4 2.43e9)
vlon lons 0 dc 0 sin(0 -0.4 2.43e9)
rlop lops LOP 50
rlon lons LON 50

.include benches/opened.inc

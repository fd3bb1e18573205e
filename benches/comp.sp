Gain compression at the highest step
.include ip/txpath.sp
.param pif=-40
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}
.param gain1=1 gain0=1

* supplies and pins
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}
vclr clr 0 0
vset set 0 {vdd}

* IF level set by pif, cosine start for a small coupling transient
vif ifs 0 dc 0 sin(0 {vif} 10e6 0 0 90)
rif ifs IFIN 50
* LO 2.43 GHz, 0.4 V a side, 50 ohm a side
vlop lops 0 dc 0 sin(0 0.4 2.43e9)
vlon lons 0 dc 0 sin(0 -0.4 2.43e9)
rlop lops LOP 50
rlon lons LON 50

* calibrated state: trim at mid-scale, sense released
xtx IFIN LOP LON RFOUT EN G1 G0 clr clr clr clr set clr clr clr clr clr clr clr clr sp sn VDD 0 txpath
rload RFOUT 0 50

.save v(rfout) @m.xtx.xcore.xvtoi.xssf.xm1.msky130_fd_pr__nfet_01v8[id] @m.xtx.xcore.xvtoi.xssf.xm2.msky130_fd_pr__pfet_01v8[id]
.tran 4p 302n 195n 4p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
let level = 0
foreach pin -40 -16 -13 -10 -7
  alterparam pif = $pin
  reset
  run
  wrdata comp_{$&level}.txt v(rfout)
  let level = level + 1
end
* follower headroom at the largest level
meas tran m1_min_a min @m.xtx.xcore.xvtoi.xssf.xm1.msky130_fd_pr__nfet_01v8[id] from=200n to=300n
meas tran m2_min_a min @m.xtx.xcore.xvtoi.xssf.xm2.msky130_fd_pr__pfet_01v8[id] from=200n to=300n
let ssf_min_ua = 1e6 * min(m1_min_a, abs(m2_min_a))
echo "ssf_min_ua = $&ssf_min_ua"
.endc
.end

Two-tone intermodulation at the highest step
.include ip/txpath.sp
.param pif=-20
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}
.param gain1=1 gain0=1

* supplies and pins
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}
vclr clr 0 0
vset set 0 {vdd}

* two IF tones, each at pif available, cosine start
vif ifs ifs2 dc 0 sin(0 {vif} 10e6 0 0 90)
vif2 ifs2 0 dc 0 sin(0 {vif} 15e6 0 0 90)
rif ifs IFIN 50
* LO 2.43 GHz, 0.4 V a side, 50 ohm a side
vlop lops 0 dc 0 sin(0 0.4 2.43e9)
vlon lons 0 dc 0 sin(0 -0.4 2.43e9)
rlop lops LOP 50
rlon lons LON 50

* calibrated state: trim at mid-scale, sense released
xtx IFIN LOP LON RFOUT EN G1 G0 clr clr clr clr set clr clr clr clr clr clr clr clr sp sn VDD 0 txpath
rload RFOUT 0 50

.save v(rfout)
.tran 4p 402n 195n 4p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata twotone.txt v(rfout)
.endc
.end

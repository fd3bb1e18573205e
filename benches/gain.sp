Conversion gain at each step
.include ip/txpath.sp
.param pif=-30
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}
.param gain1=1 gain0=1

* supplies and pins
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}
vclr clr 0 0
vset set 0 {vdd}

* IF at -30 dBm available, cosine start for a small coupling transient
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

.save v(rfout)
.tran 4p 302n 195n 4p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach step 3 2 1 0
  if $step = 3
    alterparam gain1 = 1
    alterparam gain0 = 1
  end
  if $step = 2
    alterparam gain1 = 1
    alterparam gain0 = 0
  end
  if $step = 1
    alterparam gain1 = 0
    alterparam gain0 = 1
  end
  if $step = 0
    alterparam gain1 = 0
    alterparam gain0 = 0
  end
  reset
  run
  wrdata rfout_g{$step}.txt v(rfout)
  destroy all
end
.endc
.end

Conversion gain at each step
.param pif=-30
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}
.param gain1=1 gain0=1

* IF at -30 dBm available, started 4.55 deg early: the phase lead of the
* 10 pF, 20 kohm coupling at 10 MHz, so that the coupling starts near its steady state
vif ifs 0 dc 0 sin(0 {vif} 10e6 0 0 -4.55)
rif ifs IFIN 50

.include benches/drive.inc

* window 300 to 400 ns, checked against the period before it
.save v(rfout) v(ifg)
.tran 4p 402n 195n 4p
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
  wrdata ifg_g{$step}.txt v(ifg)
  destroy all
end
.endc
.end

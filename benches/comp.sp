Gain compression at the highest step
.param pif=-40
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}
.param gain1=1 gain0=1

* IF level set by pif, started 4.55 deg early: the phase lead of the
* 10 pF, 20 kohm coupling at 10 MHz, so that the coupling starts near its steady state
vif ifs 0 dc 0 sin(0 {vif} 10e6 0 0 -4.55)
rif ifs IFIN 50

.include benches/drive.inc

* window 300 to 400 ns, checked against the period before it
.save v(rfout) v(ifg) i(vma) i(vmb)
.tran 4p 402n 195n 4p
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
  wrdata ifg_{$&level}.txt v(ifg)
  wrdata ia_{$&level}.txt i(vma)
  wrdata ib_{$&level}.txt i(vmb)
  destroy all
  let level = level + 1
end
.endc
.end

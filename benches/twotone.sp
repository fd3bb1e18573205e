Two-tone intermodulation at the highest step
.param pif=-20
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}
.param gain1=1 gain0=1

* two IF tones, each at pif available, each started early by the coupling's phase lead
vif ifs ifs2 dc 0 sin(0 {vif} 10e6 0 0 -4.55)
vif2 ifs2 0 dc 0 sin(0 {vif} 15e6 0 0 -3.04)
rif ifs IFIN 50

.include benches/drive.inc

* window 400 to 600 ns, checked against the 200 ns before it
.save v(rfout)
.tran 4p 602n 195n 4p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata twotone.txt v(rfout)
.endc
.end

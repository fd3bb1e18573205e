* StrongARM comparator: decisions, delay, kickback

.param vcm = {vdd-0.7}
vdd VDD 0 {vdd}

* strobe from a kit buffer: high 50 ns in each 200 ns trial
vst stin 0 pulse(0 {vdd} 100n 0.1n 0.1n 50n 200n)
xbs stin 0 0 VDD VDD strobe sky130_fd_sc_hd__buf_1

* differential input in mV, changed just after each strobe falls
vd vd 0 pwl(0 -1 151n -1 152n 1 351n 1 352n -1 551n -1 552n 1 751n 1 752n -0.2 951n -0.2 952n 0.2 1151n 0.2 1152n -0.2 1351n -0.2 1352n 0.2)
bp psrc 0 v = vcm + v(vd)*0.5e-3
bn nsrc 0 v = vcm - v(vd)*0.5e-3
* sense node impedance on each input
rp psrc sp 15k
rn nsrc sn 15k
xcp sp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn sn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

xdut sp sn strobe q VDD 0 cmp

.control
set num_threads=1
set wrong = 0
set dmax = 0
set kcm = 0
set kdm = 0
foreach swing 0.85 0.7 0.53
  alterparam vcm = {vdd}-$swing
  reset
  * regeneration takes 0.2 ns at ff_hot: a coarser step can flip a 1 mV decision
  tran 0.01n 1600n
  let vh = v(VDD)[0]
  let cm = v(psrc)[0]
  echo "input common mode $&cm V"
  meas tran q0 find v(q) at=149n
  if abs(q0 - 0*vh) > vh/2
    let wrong = $wrong + 1
    set wrong = "$&wrong"
  end
  meas tran q1 find v(q) at=349n
  if abs(q1 - 1*vh) > vh/2
    let wrong = $wrong + 1
    set wrong = "$&wrong"
  end
  meas tran q2 find v(q) at=549n
  if abs(q2 - 0*vh) > vh/2
    let wrong = $wrong + 1
    set wrong = "$&wrong"
  end
  meas tran q3 find v(q) at=749n
  if abs(q3 - 1*vh) > vh/2
    let wrong = $wrong + 1
    set wrong = "$&wrong"
  end
  meas tran q4 find v(q) at=949n
  if abs(q4 - 0*vh) > vh/2
    let wrong = $wrong + 1
    set wrong = "$&wrong"
  end
  meas tran q5 find v(q) at=1149n
  if abs(q5 - 1*vh) > vh/2
    let wrong = $wrong + 1
    set wrong = "$&wrong"
  end
  meas tran q6 find v(q) at=1349n
  if abs(q6 - 0*vh) > vh/2
    let wrong = $wrong + 1
    set wrong = "$&wrong"
  end
  meas tran q7 find v(q) at=1549n
  if abs(q7 - 1*vh) > vh/2
    let wrong = $wrong + 1
    set wrong = "$&wrong"
  end
  * delay of the three 1 mV decisions that flip q, strobe edge to q edge
  set dl = 0
  foreach t 299n 499n 699n
    meas tran ts when v(strobe)=vh/2 rise=1 td=$t
    meas tran tq when v(q)=vh/2 cross=1 td=$t
    let dk = (tq - ts)*1e9
    let dl = max($dl, dk)
    set dl = "$&dl"
  end
  let dmax = max($dmax, $dl)
  set dmax = "$&dmax"
  echo "worst 1 mV delay $dl ns"
  * kickback in the third trial, inputs settled before the strobe
  let kvec = abs(v(sp) - v(psrc))*1e3
  let dvec = (v(sp) - v(sn) - v(psrc) + v(nsrc))*1e3
  meas tran kc max kvec from=499n to=550n
  meas tran d0 find dvec at=499n
  let dvec = abs(dvec - d0)
  meas tran kd max dvec from=499n to=550n
  let kcm = max($kcm, kc)
  let kdm = max($kdm, kd)
  set kcm = "$&kcm"
  set kdm = "$&kdm"
  echo "kickback $&kc mV on an input, $&kd mV differential"
end
echo "wrong_decisions = $wrong"
echo "delay_1mv_ns = $dmax"
echo "kickback_mv = $kcm"
echo "kickback_diff_mv = $kdm"
.endc
.end

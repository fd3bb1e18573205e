* calibration chain: trim DAC, sense and comparator on branch sinks

vdd VDD 0 {vdd}

* trim DAC at code 128 with the half cell on, as during a search;
* bits from kit buffers, reference from the bias block stand-in
iref ib 0 24u
xbt7 VDD 0 0 VDD VDD t7 sky130_fd_sc_hd__buf_1
xbt0 0 0 0 VDD VDD t0 sky130_fd_sc_hd__buf_1
xbhf VDD 0 0 VDD VDD half sky130_fd_sc_hd__buf_1
xdac t7 t0 t0 t0 t0 t0 t0 t0 half ib a b VDD 0 trimdac

* branch sinks: cascoded kit nfets, each mirrored from its own ideal current
.subckt sink out iin
bcg cg 0 v = v(iin) + 0.25
xnrc iin cg nr 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xnr nr iin 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xnoc out cg no 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xno no iin 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends sink
* four 600 ns trials: b pulls k = +1, -1, +1, -1 LSB more than a
ira VDD ra 600u
irb VDD rb pwl(0 600.75u 600n 600.75u 601n 599.25u 1200n 599.25u 1201n 600.75u
+ 1800n 600.75u 1801n 599.25u)
xsa a ra sink
xsb b rb sink

* controls through kit buffers: hold throughout, swap for the last two
* trials, eq released 50 ns before each 50 ns strobe
vhold hin 0 {vdd}
vswap sin 0 pwl(0 0 1200n 0 1201n {vdd})
veq ein 0 pulse({vdd} 0 400n 1n 1n 199n 600n)
vst stin 0 pulse(0 {vdd} 450n 0.1n 0.1n 50n 600n)
xbh hin 0 0 VDD VDD hold sky130_fd_sc_hd__buf_1
xbs sin 0 0 VDD VDD swap sky130_fd_sc_hd__buf_1
xbe ein 0 0 VDD VDD eq sky130_fd_sc_hd__buf_1
xbst stin 0 0 VDD VDD strobe sky130_fd_sc_hd__buf_1

xsense a b hold swap eq sp sn VDD 0 sense
xcmp sp sn strobe q VDD 0 cmp

.control
set num_threads=1
tran 0.01n 2400n
let vh = v(VDD)[0]
let dv = (v(sp) - v(sn))*1e3
set wrong = 0
* expected q: direct k=+1 -> 0, k=-1 -> 1; swapped inverts
foreach trial 0 1 2 3
  if $trial = 0
    set t0 = 449n
    set t1 = 499n
    set want = 0
  end
  if $trial = 1
    set t0 = 1049n
    set t1 = 1099n
    set want = 1
  end
  if $trial = 2
    set t0 = 1649n
    set t1 = 1699n
    set want = 1
  end
  if $trial = 3
    set t0 = 2249n
    set t1 = 2299n
    set want = 0
  end
  meas tran sig find dv at=$t0
  meas tran qv find v(q) at=$t1
  meas tran vsn find v(sn) at=$t0
  let qb = qv gt vh/2
  echo "trial $trial: sp - sn $&sig mV at the strobe, sn $&vsn V, q $&qb, expected $want"
  let wrong = $wrong + abs(qb - $want)
  set wrong = "$&wrong"
end
echo "wrong_decisions = $wrong"
.endc
.end

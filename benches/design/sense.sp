* current sense: target, branch hold, gain and offset

vdd VDD 0 {vdd}

* trim DAC at code 128 with the half cell on, as during a search;
* bits from kit buffers, reference from the bias block stand-in
iref ib 0 24u
xbt7 VDD 0 0 VDD VDD t7 sky130_fd_sc_hd__buf_1
xbt0 0 0 0 VDD VDD t0 sky130_fd_sc_hd__buf_1
xbhf VDD 0 0 VDD VDD half sky130_fd_sc_hd__buf_1
xdac t7 t0 t0 t0 t0 t0 t0 t0 half ib a b VDD 0 trimdac

* branch sinks: cascoded kit nfets mirrored from an ideal 600 uA
ibr VDD nr 600u
xmr nr nr 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
bcg cg 0 v = v(nr) + 0.3
xma sa nr 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmac a cg sa 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmb sb nr 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmbc b cg sb 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* extra sink on b: the planted difference, 0 and then one LSB each way
idel b 0 pwl(0 0 1.2u 0 1.201u 0.75u 1.8u 0.75u 1.801u -0.75u)

* static quad stand-in: holds both nodes at vq until the sense takes them
.param vq=0.62
vqa qa 0 {vq}
vqb qb 0 {vq}
sqa a qa qctl 0 quad
sqb b qb qctl 0 quad
.model quad sw vt=0.9 vh=0.1 ron=50 roff=1e12
vqc qctl 0 pwl(0 1.8 400n 1.8 401n 0)

* controls through kit buffers: eq samples until 300 ns, the sense connects
* at 350 ns; eq then equalises for 50 ns every 200 ns, released 100 ns
* before each strobe
vhold hin 0 pwl(0 0 350n 0 351n {vdd})
vswap sin 0 0
veq ein 0 pwl(0 {vdd} 300n {vdd} 301n 0 550n 0 551n {vdd} 600n {vdd} 601n 0
+ 750n 0 751n {vdd} 800n {vdd} 801n 0 950n 0 951n {vdd} 1000n {vdd} 1001n 0
+ 1150n 0 1151n {vdd} 1200n {vdd} 1201n 0 1350n 0 1351n {vdd} 1400n {vdd} 1401n 0
+ 1550n 0 1551n {vdd} 1600n {vdd} 1601n 0 1750n 0 1751n {vdd} 1800n {vdd} 1801n 0
+ 1950n 0 1951n {vdd} 2000n {vdd} 2001n 0)
xbh hin 0 0 VDD VDD hold sky130_fd_sc_hd__buf_1
xbs sin 0 0 VDD VDD swap sky130_fd_sc_hd__buf_1
xbe ein 0 0 VDD VDD eq sky130_fd_sc_hd__buf_1

xdut a b hold swap eq sp sn VDD 0 sense

.control
set num_threads=1
tran 0.1n 2.1u
* target and hold, no planted difference
meas tran target find v(xdut.ts) at=1.1u
meas tran va find v(a) at=1.1u
meas tran vb find v(b) at=1.1u
meas tran vsn find v(sn) at=1.1u
meas tran vga find v(xdut.gad) at=1.1u
meas tran vgb find v(xdut.gbd) at=1.1u
let hold_a_mv = 1e3*(va - target)
let hold_b_mv = 1e3*(vb - target)
let headroom = vsn - va
echo "target_v = $&target"
echo "hold_a_mv = $&hold_a_mv"
echo "hold_b_mv = $&hold_b_mv"
echo "sn_v = $&vsn"
echo "sn_above_a_v = $&headroom"
echo "gate_a_v = $&vga"
echo "gate_b_v = $&vgb"
* one LSB either way, 100 ns after eq falls: the strobe instants
let dv = v(sp) - v(sn)
meas tran d0 find dv at=1.15u
meas tran dp find dv at=1.55u
meas tran dm find dv at=1.95u
let lsb_mv = 1e3*(dm - dp)/2
let offset_mv = 1e3*d0
echo "lsb_mv = $&lsb_mv"
echo "offset_mv = $&offset_mv"
meas tran amax max v(a) from=0.6u to=2.05u
meas tran amin min v(a) from=0.6u to=2.05u
meas tran bmax max v(b) from=0.6u to=2.05u
meas tran bmin min v(b) from=0.6u to=2.05u
let swing_a_mv = 1e3*(amax - amin)
let swing_b_mv = 1e3*(bmax - bmin)
echo "swing_a_mv = $&swing_a_mv"
echo "swing_b_mv = $&swing_b_mv"
.endc
.end

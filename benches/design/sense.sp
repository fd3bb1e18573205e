* current sense: operating point, gain, offset, leakage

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
* cascode gate 0.45 V above the mirror gate
bcg cg 0 v = v(nr) + 0.45
xma sa nr 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmac a cg sa 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmb sb nr 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmbc b cg sb 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* quad stand-in holds a and b once released, connected by the leakage test
vqa qa 0 0.75
vqb qb 0 0.75
rqa a qa 1e12
rqb b qb 1e12
* extra sink on b: the planted difference
idel b 0 dc 0 ac 1

* control through kit buffers
vhold hin 0 {vdd}
vswap sin 0 0
veq ein 0 pwl(0 0 10n 0 10.1n {vdd} 200n {vdd} 200.1n 0)
xbh hin 0 0 VDD VDD hold sky130_fd_sc_hd__buf_1
xbs sin 0 0 VDD VDD swap sky130_fd_sc_hd__buf_1
xbe ein 0 0 VDD VDD eq sky130_fd_sc_hd__buf_1

* sense pins through zero sources for the leakage
vla a ax 0
vlb b bx 0
xdut ax bx hold swap eq sp sn VDD 0 sense

.control
set num_threads=1
* operating point, direct, eq released
op
let vh = v(VDD)
set vhs = "$&vh"
let vsn = v(sn)
let vsp = v(sp)
let va = v(a)
let vb = v(b)
let drop = v(sn) - v(a)
let ibr = -i(vla)*1e6
echo "sn $&vsn V, sp $&vsp V, a $&va V, b $&vb V, switch drop $&drop V, branch a share $&ibr uA"
echo "sn_v = $&vsn"
echo "switch_drop_v = $&drop"

* transresistance and offset from a DC sweep of the planted difference
dc idel -3u 3u 0.05u
let dv = v(sp) - v(sn)
meas dc ioff when dv=0
meas dc v1 find dv at=-0.75u
meas dc v2 find dv at=0.75u
let rt = (v1 - v2)/1.5e-6/1e3
let off = ioff*1e6
echo "rt_dc_kohm = $&rt"
echo "offset_direct_ua = $&off"
set offd = "$&off"

* swapped: b on the diode, a on the output
alter vswap dc = $vhs
dc idel -3u 3u 0.05u
let dv = v(sp) - v(sn)
meas dc ioffs when dv=0
meas dc w1 find dv at=-0.75u
meas dc w2 find dv at=0.75u
let rts = (w1 - w2)/1.5e-6/1e3
echo "rt_swapped_kohm = $&rts"
let offs = ioffs*1e6
echo "offset_swapped_ua = $&offs"
* the sense offset flips with swap, the branch and DAC difference does not
let sns = ($offd - offs)/2
let rest = ($offd + offs)/2
echo "sense_offset_ua = $&sns"
echo "branch_offset_ua = $&rest"
alter vswap dc = 0

* small-signal transresistance and its pole
ac dec 20 1k 1g
let zt = abs(v(sp) - v(sn))
let zt0 = zt[0]
meas ac f3 when zt=zt0/sqrt(2)
let rtac = zt0/1e3
let tau = 1/(2*pi*f3)*1e9
echo "rt_kohm = $&rtac"
echo "tau_ns = $&tau"

* one LSB either way, 50 ns after eq falls
alter idel dc = 0.75u
tran 0.1n 250n
let dvt = v(sp) - v(sn)
meas tran dvp find dvt at=250n
set dvps = "$&dvp"
alter idel dc = -0.75u
tran 0.1n 250n
let dvt = v(sp) - v(sn)
meas tran dvm find dvt at=250n
let dvl = (dvm - $dvps)/2*1e3
let dvc = (dvm + $dvps)/2*1e3
echo "lsb_50ns_mv = $&dvl"
echo "common_50ns_mv = $&dvc"

* released: leakage into the branch nodes
alter vhold dc = 0
alter idel dc = 0
alter rqa = 1
alter rqb = 1
op
let vsnr = v(sn)
let vspr = v(sp)
echo "released: sn $&vsnr V, sp $&vspr V"
let la = i(vla)*1e9
let lb = i(vlb)*1e9
echo "leak_a_na = $&la"
echo "leak_b_na = $&lb"
.endc
.end

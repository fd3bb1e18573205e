Headroom at the -18 dBm output peak
.param pif=-12.2
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}
.param gain1=1 gain0=1

* IF at pif available, at or above the level that gives -18 dBm out at every corner; started
* 4.55 deg early, the phase lead of the input coupling at 10 MHz, so that the coupling
* starts near its steady state
vif ifs 0 dc 0 sin(0 {vif} 10e6 0 0 -4.55)
rif ifs IFIN 50

.include benches/drive.inc

* device margins need the schematic: vds and vdsat of each branch device
.save v(VDD) v(xvtoi.g5) v(xvtoi.gb) v(xvtoi.xssf.nd) v(xvtoi.xopamp.cmp)
+ v(xvtoi.xopamp.o1p) v(xvtoi.xopamp.o1n) v(xvtoi.ssfo) v(xvtoi.X)
+ @m.xvtoi.xssf.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xvtoi.xssf.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvtoi.xssf.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xvtoi.xssf.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvtoi.xssf.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xvtoi.xssf.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xvtoi.xssf.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xvtoi.xssf.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xvtoi.xmixin.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xvtoi.xmixin.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvtoi.xmixin.xm3x.msky130_fd_pr__nfet_01v8[vds] @m.xvtoi.xmixin.xm3x.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvtoi.xmixin.xm3g.msky130_fd_pr__nfet_01v8[vds] @m.xvtoi.xmixin.xm3g.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvtoi.xmixin.xm4x.msky130_fd_pr__nfet_01v8[vds] @m.xvtoi.xmixin.xm4x.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvtoi.xmixin.xm4g.msky130_fd_pr__nfet_01v8[vds] @m.xvtoi.xmixin.xm4g.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvtoi.xmixin.xm4c.msky130_fd_pr__nfet_01v8[vds] @m.xvtoi.xmixin.xm4c.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xquad.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xquad.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xquad.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xquad.xm7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xquad.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xquad.xm8.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xquad.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xquad.xm9.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xvtoi.xssf.xm1.msky130_fd_pr__nfet_01v8[id] @m.xvtoi.xssf.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
.tran 4p 250n 0 4p
.control
set num_threads=1
run

* window: the IF periods from 150 ns, LO periods and both IF peaks in it
let worst = 10
let worstamp = 10000
foreach dev xssf.xm1.msky130_fd_pr__nfet_01v8 xssf.xmn1.msky130_fd_pr__nfet_01v8 xssf.xm2.msky130_fd_pr__pfet_01v8_lvt xssf.xmp1.msky130_fd_pr__pfet_01v8 xmixin.xm5.msky130_fd_pr__nfet_01v8 xmixin.xm3x.msky130_fd_pr__nfet_01v8 xmixin.xm3g.msky130_fd_pr__nfet_01v8 xmixin.xm4x.msky130_fd_pr__nfet_01v8 xmixin.xm4g.msky130_fd_pr__nfet_01v8 xmixin.xm4c.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.xvtoi.{$dev}[vds]) - abs(@m.xvtoi.{$dev}[vdsat])
  meas tran least min margin from=150n to=250n
  let least_mv = 1000 * least
  echo "margin of $dev: $&least_mv mV"
  if least < worst
    let worst = least
  end
end
foreach dev xm6 xm7 xm8 xm9
  let margin = @m.xquad.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xquad.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran least min margin from=150n to=250n
  let least_mv = 1000 * least
  echo "margin of quad.$dev: $&least_mv mV"
  if least < worst
    let worst = least
  end
end
foreach node g5 gb xopamp.o1p xopamp.o1n xssf.nd xopamp.cmp
  let low = v(xvtoi.{$node})
  let high = v(VDD) - v(xvtoi.{$node})
  meas tran lowest min low from=150n to=250n
  meas tran highest min high from=150n to=250n
  let room = 1000 * min(lowest, highest)
  echo "room of $node to the rails: $&room mV"
  if room < worstamp
    let worstamp = room
  end
end

* least current in the follower's two devices (R7)
meas tran m1_least min @m.xvtoi.xssf.xm1.msky130_fd_pr__nfet_01v8[id] from=150n to=250n
meas tran m2_least min @m.xvtoi.xssf.xm2.msky130_fd_pr__pfet_01v8_lvt[id] from=150n to=250n
meas tran ssfo_min min v(xvtoi.ssfo) from=150n to=250n
meas tran x_avg avg v(xvtoi.X) from=150n to=250n
let headroom_mv = 1000 * worst
let rail_mv = worstamp
let follower_ua = 1e6 * min(m1_least, abs(m2_least))
echo "headroom_mv = $&headroom_mv"
echo "rail_mv = $&rail_mv"
echo "follower_ua = $&follower_ua"
.endc
.end

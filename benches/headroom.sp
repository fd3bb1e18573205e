Headroom at the -18 dBm output peak
.include ip/txpath.sp
.param pif=-12.2
.param vif={2*sqrt(2*50*1e-3*10**(pif/10))}

* supplies and pins, highest step
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg1 G1 0 {vdd}
vg0 G0 0 {vdd}
vclr clr 0 0
vset set 0 {vdd}

* IF at pif available; the input filter is shorted for the first 100 ns, so the
* coupling capacitor holds its steady charge when the IF reaches the follower
vif ifs 0 dc 0 sin(0 {vif} 10e6)
rif ifs IFIN 50
vfast fast 0 pwl(0 {vdd} 100n {vdd} 101n 0)
* LO 2.43 GHz, 0.4 V a side, 50 ohm a side
vlop lops 0 dc 0 sin(0 0.4 2.43e9)
vlon lons 0 dc 0 sin(0 -0.4 2.43e9)
rlop lops LOP 50
rlon lons LON 50

* calibrated state: trim at mid-scale, sense released
xtx IFIN LOP LON RFOUT EN G1 G0 fast clr clr clr set clr clr clr clr clr clr clr clr sp sn VDD 0 txpath
rload RFOUT 0 50

* device margins need the schematic: vds and vdsat of each branch device
.save v(VDD) v(xtx.xcore.xvtoi.g5) v(xtx.xcore.xvtoi.gb) v(xtx.xcore.xvtoi.xssf.nd)
+ v(xtx.xcore.xvtoi.xopamp.cmp) v(xtx.xcore.xvtoi.ssfo) v(xtx.xcore.xvtoi.X)
+ @m.xtx.xcore.xvtoi.xssf.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xvtoi.xssf.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xvtoi.xssf.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xvtoi.xssf.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xvtoi.xssf.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtx.xcore.xvtoi.xssf.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xtx.xcore.xvtoi.xssf.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xtx.xcore.xvtoi.xssf.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xtx.xcore.xvtoi.xmixin.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xvtoi.xmixin.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xvtoi.xmixin.xm3x.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xvtoi.xmixin.xm3x.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xvtoi.xmixin.xm3g.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xvtoi.xmixin.xm3g.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xvtoi.xmixin.xm4x.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xvtoi.xmixin.xm4x.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xvtoi.xmixin.xm4g.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xvtoi.xmixin.xm4g.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xvtoi.xmixin.xm4c.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xvtoi.xmixin.xm4c.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xquad.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xquad.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xquad.xm7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xquad.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xquad.xm8.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtx.xcore.xquad.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xtx.xcore.xquad.xm9.msky130_fd_pr__nfet_01v8[vdsat]
.tran 4p 250n 0 4p
.control
set num_threads=1
run

* window: one IF period, 150 ns after the filter short is released
let worst = 10
let worstamp = 10000
foreach dev xssf.xm1.msky130_fd_pr__nfet_01v8 xssf.xmn1.msky130_fd_pr__nfet_01v8 xssf.xm2.msky130_fd_pr__pfet_01v8_lvt xssf.xmp1.msky130_fd_pr__pfet_01v8 xmixin.xm5.msky130_fd_pr__nfet_01v8 xmixin.xm3x.msky130_fd_pr__nfet_01v8 xmixin.xm3g.msky130_fd_pr__nfet_01v8 xmixin.xm4x.msky130_fd_pr__nfet_01v8 xmixin.xm4g.msky130_fd_pr__nfet_01v8 xmixin.xm4c.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.xtx.xcore.xvtoi.{$dev}[vds]) - abs(@m.xtx.xcore.xvtoi.{$dev}[vdsat])
  meas tran least min margin from=150n to=250n
  let least_mv = 1000 * least
  echo "margin of $dev: $&least_mv mV"
  if least < worst
    let worst = least
  end
end
foreach dev xm6 xm7 xm8 xm9
  let margin = @m.xtx.xcore.xquad.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xtx.xcore.xquad.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran least min margin from=150n to=250n
  let least_mv = 1000 * least
  echo "margin of quad.$dev: $&least_mv mV"
  if least < worst
    let worst = least
  end
end
foreach node g5 gb xssf.nd xopamp.cmp
  let low = v(xtx.xcore.xvtoi.{$node})
  let high = v(VDD) - v(xtx.xcore.xvtoi.{$node})
  meas tran lowest min low from=150n to=250n
  meas tran highest min high from=150n to=250n
  let room = 1000 * min(lowest, highest)
  echo "room of $node to the rails: $&room mV"
  if room < worstamp
    let worstamp = room
  end
end
meas tran ssfo_min min v(xtx.xcore.xvtoi.ssfo) from=150n to=250n
meas tran x_avg avg v(xtx.xcore.xvtoi.X) from=150n to=250n
let headroom_mv = 1000 * worst
let rail_mv = worstamp
echo "headroom_mv = $&headroom_mv"
echo "rail_mv = $&rail_mv"
.endc
.end

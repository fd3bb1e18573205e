Sense headroom during the search
.model sequencer d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p

* supply ramp from zero, EN after the ramp, highest step; LO and IF off, as
* until DONE
vdd VDD 0 pwl(0 0 1u {vdd})
ven enpin 0 pwl(0 0 1.2u 0 1.201u {vdd})
ren enpin EN 50
rg1 VDD G1 50
rg0 VDD G0 50
vlo lops 0 0
rlop lops LOP 50
rlon lops LON 50
vif ifs 0 0
rif ifs IFIN 50

* 20 MHz clock from 50 ohm, 200 ps edges, pad capacitance
vclk clkpin 0 pulse(0 {vdd} 0.5u 200p 200p 24.8n 50n)
rclk clkpin CLK 50
cpad CLK 0 1p

.include benches/metered.inc
rload RFOUT 0 50

* device margins need the schematic: vds and vdsat of each sense device
.save v(VDD) v(DONE) v(hold) v(connect) v(swap) v(strobe) v(a) v(b) v(xsense.oa) v(xsense.ob)
+ @m.xsense.xmd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsense.xmd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsense.xmo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsense.xmo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsense.xcad.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense.xcad.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsense.xcbd.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense.xcbd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsense.xcax.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense.xcax.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsense.xcbx.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense.xcbx.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsense.xna1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense.xna1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsense.xna2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense.xna2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsense.xnb1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense.xnb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsense.xnb2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsense.xnb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsense.xta.msky130_fd_pr__nfet_01v8[vds] @m.xsense.xta.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense.xtb.msky130_fd_pr__nfet_01v8[vds] @m.xsense.xtb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense.xla.msky130_fd_pr__nfet_01v8[vds] @m.xsense.xla.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense.xlb.msky130_fd_pr__nfet_01v8[vds] @m.xsense.xlb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense.xnb.msky130_fd_pr__nfet_01v8[vds] @m.xsense.xnb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsense.xpa1.msky130_fd_pr__pfet_01v8[vds] @m.xsense.xpa1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense.xpa2.msky130_fd_pr__pfet_01v8[vds] @m.xsense.xpa2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense.xqa.msky130_fd_pr__pfet_01v8[vds] @m.xsense.xqa.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense.xpb1.msky130_fd_pr__pfet_01v8[vds] @m.xsense.xpb1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense.xpb2.msky130_fd_pr__pfet_01v8[vds] @m.xsense.xpb2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense.xqb.msky130_fd_pr__pfet_01v8[vds] @m.xsense.xqb.msky130_fd_pr__pfet_01v8[vdsat]
.option trtol=0.3
.tran 10p 10.1u 0 1n
.control
set num_threads=1
run
let mid = v(VDD)[length(time) - 1] / 2
let tdone = -1
meas tran tdone when v(done)=mid rise=1
if tdone < 0
  echo "error: the search did not finish"
  quit 1
end

* the trials of each search: from the trim step of the first to the end of the
* strobe of the last; the settling after hold and after swap is left out
let s1 = -1
let s7 = -1
let s8 = -1
let s14 = -1
meas tran s1 when v(strobe)=mid rise=1
meas tran s7 when v(strobe)=mid rise=7
meas tran s8 when v(strobe)=mid rise=8
meas tran s14 when v(strobe)=mid rise=14
if s1 < 0 | s7 < 0 | s8 < 0 | s14 < 0
  echo "error: trials not found"
  quit 1
end
let d_from = s1 - 150n
let d_to = s7 + 50n
let x_from = s8 - 150n
let x_to = s14 + 50n
let swap_d = -1
let swap_x = -1
meas tran swap_d avg v(swap) from=$&d_from to=$&d_to
meas tran swap_x avg v(swap) from=$&x_from to=$&x_to
if swap_d > 0.1 | swap_x < mid * 2 - 0.1
  echo "error: swap is not 0 in the first search and 1 in the second"
  quit 1
end

* VDS - Vdsat of every conducting device; the common-gate pair that the swap
* selects, in its own search only
let worst = 10
foreach dev xmd.msky130_fd_pr__pfet_01v8_lvt xmo.msky130_fd_pr__pfet_01v8_lvt xna1.msky130_fd_pr__nfet_01v8_lvt xna2.msky130_fd_pr__nfet_01v8_lvt xnb1.msky130_fd_pr__nfet_01v8_lvt xnb2.msky130_fd_pr__nfet_01v8_lvt xta.msky130_fd_pr__nfet_01v8 xtb.msky130_fd_pr__nfet_01v8 xla.msky130_fd_pr__nfet_01v8 xlb.msky130_fd_pr__nfet_01v8 xnb.msky130_fd_pr__nfet_01v8 xpa1.msky130_fd_pr__pfet_01v8 xpa2.msky130_fd_pr__pfet_01v8 xqa.msky130_fd_pr__pfet_01v8 xpb1.msky130_fd_pr__pfet_01v8 xpb2.msky130_fd_pr__pfet_01v8 xqb.msky130_fd_pr__pfet_01v8
  let margin = abs(@m.xsense.{$dev}[vds]) - abs(@m.xsense.{$dev}[vdsat])
  let least_d = -1
  let least_x = -1
  meas tran least_d min margin from=$&d_from to=$&d_to
  meas tran least_x min margin from=$&x_from to=$&x_to
  let direct_mv = 1000 * least_d
  let swapped_mv = 1000 * least_x
  echo "margin of $dev: direct $&direct_mv mV, swapped $&swapped_mv mV"
  let worst = min(worst, min(least_d, least_x))
end
foreach dev xcad.msky130_fd_pr__nfet_01v8_lvt xcbd.msky130_fd_pr__nfet_01v8_lvt
  let margin = abs(@m.xsense.{$dev}[vds]) - abs(@m.xsense.{$dev}[vdsat])
  let least_d = -1
  meas tran least_d min margin from=$&d_from to=$&d_to
  let direct_mv = 1000 * least_d
  echo "margin of $dev: direct $&direct_mv mV"
  let worst = min(worst, least_d)
end
foreach dev xcax.msky130_fd_pr__nfet_01v8_lvt xcbx.msky130_fd_pr__nfet_01v8_lvt
  let margin = abs(@m.xsense.{$dev}[vds]) - abs(@m.xsense.{$dev}[vdsat])
  let least_x = -1
  meas tran least_x min margin from=$&x_from to=$&x_to
  let swapped_mv = 1000 * least_x
  echo "margin of $dev: swapped $&swapped_mv mV"
  let worst = min(worst, least_x)
end

* servo outputs to either rail, both searches
let worstrail = 10
foreach node oa ob
  let low = v(xsense.{$node})
  let high = v(VDD) - v(xsense.{$node})
  let lowest_d = -1
  let lowest_x = -1
  let highest_d = -1
  let highest_x = -1
  meas tran lowest_d min low from=$&d_from to=$&d_to
  meas tran lowest_x min low from=$&x_from to=$&x_to
  meas tran highest_d min high from=$&d_from to=$&d_to
  meas tran highest_x min high from=$&x_from to=$&x_to
  let room = min(min(lowest_d, lowest_x), min(highest_d, highest_x))
  let low_mv = 1000 * min(lowest_d, lowest_x)
  let high_mv = 1000 * min(highest_d, highest_x)
  echo "room of $node: $&low_mv mV to VSS, $&high_mv mV to VDD"
  if room < worstrail
    let worstrail = room
  end
end
let sense_headroom_mv = 1000 * worst
let servo_rail_mv = 1000 * worstrail
echo "sense_headroom_mv = $&sense_headroom_mv"
echo "servo_rail_mv = $&servo_rail_mv"
.endc
.end

Reference ripple before the search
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

.save v(VDD) v(vref) v(xvtoi.X) v(a) v(b) i(vba) i(vbb)
.option trtol=0.3
.tran 10p 7u 0 1n
.control
set num_threads=1
run

* peak to peak from 2 to 4 us, before the sense connects (about 4.3 us); it
* holds the end of start-up, since the branch-b gates are tied until 1.8 to 2.6 us
let branch = i(vba) - i(vbb)
let vref_max = -1
let vref_min = -1
let x_max = -1
let x_min = -1
let br_max = 1
let br_min = -1
meas tran vref_max max v(vref) from=2u to=4u
meas tran vref_min min v(vref) from=2u to=4u
meas tran x_max max v(xvtoi.X) from=2u to=4u
meas tran x_min min v(xvtoi.X) from=2u to=4u
meas tran br_max max branch from=2u to=4u
meas tran br_min min branch from=2u to=4u
if vref_min < 0 | x_min < 0 | br_max > 0.5
  echo "error: no reference or branch current measured"
  quit 1
end
let vref_pp_mv = 1e3 * (vref_max - vref_min)
let x_pp_mv = 1e3 * (x_max - x_min)
let branch_pp_ua = 1e6 * (br_max - br_min)
echo "vref_pp_mv = $&vref_pp_mv"
echo "x_pp_mv = $&x_pp_mv"
echo "branch_pp_ua = $&branch_pp_ua"

* the same with the sense connected, before the quad is held at 7.3 us; LO
* and IF are off, so nothing in the circuit should move
let x2_max = -1
let x2_min = -1
let br2_max = 1
let br2_min = -1
meas tran x2_max max v(xvtoi.X) from=5u to=7u
meas tran x2_min min v(xvtoi.X) from=5u to=7u
meas tran br2_max max branch from=5u to=7u
meas tran br2_min min branch from=5u to=7u
let x_pp_held_mv = 1e3 * (x2_max - x2_min)
let branch_pp_held_ua = 1e6 * (br2_max - br2_min)
echo "x_pp_held_mv = $&x_pp_held_mv"
echo "branch_pp_held_ua = $&branch_pp_held_ua"
.endc
.end

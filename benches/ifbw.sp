IF bandwidth and balance of the branch currents
.param gain1=1 gain0=1 rtank=1e12

* supplies and pins
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}
vlo LOS 0 0
rlop LOS LOP 50
rlon LOS LON 50

* trim at mid-scale, sense released, quad static at its bias
vt7 t7 0 {vdd}
vlow low 0 0
rt6 t6 low 1
rt5 t5 low 1
rt4 t4 low 1
rt3 t3 low 1
rt2 t2 low 1
rt1 t1 low 1
rt0 t0 low 1
rhalf half low 1
rhold hold low 1
rswap swap low 1
req eq low 1
rfast fast low 1

* IF source, 50 ohm
vif ifs 0 dc 0 ac 1
rif ifs IFIN 50

.include benches/opened.inc

* combiner shorted in AC for the second sweep of each step, to show that the
* output tank does not set the bandwidth
rtankp outp VDD {rtank}
rtankn outn VDD {rtank}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach step 3 2 1 0
  if $step = 3
    alterparam gain1 = 1
    alterparam gain0 = 1
  end
  if $step = 2
    alterparam gain1 = 1
    alterparam gain0 = 0
  end
  if $step = 1
    alterparam gain1 = 0
    alterparam gain0 = 1
  end
  if $step = 0
    alterparam gain1 = 0
    alterparam gain0 = 0
  end

  * loaded as in operation: difference current and branch ratio
  alterparam rtank = 1e12
  reset
  ac dec 40 1e6 20e9
  let idiff = i(vma) - i(vmb)
  let ratio = i(vma) / i(vmb)
  wrdata ifbw_g{$step}.txt idiff
  wrdata ifbw_ratio_g{$step}.txt ratio
  destroy all

  * combiner shorted
  alterparam rtank = 1e-3
  reset
  ac dec 40 1e6 20e9
  let idiff = i(vma) - i(vmb)
  wrdata ifbw_short_g{$step}.txt idiff
  destroy all
end
.endc
.end

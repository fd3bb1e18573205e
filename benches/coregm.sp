Transconductance steps of the drawn follower and ladder
.param gain1=1 gain0=1

* supply, gain pins and the follower's bias current
vdd VDD 0 {vdd}
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}
iib ib 0 50u

* IF source, 50 ohm, at the IF bias point
vif ifs 0 dc 1.1 ac 1
rif ifs ifg 50

xssf ifg ssfo ib VDD 0 ssf
xladder ssfo X G1 G0 VDD 0 ladder

* X held at AC ground, as the micromixer input holds it; its DC is left to
* the follower, so the ladder carries no DC current
vmx X xm 0
cx xm 0 1u

.control
set num_threads=1
let gm = vector(4)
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
  reset
  ac lin 1 10e6 10e6
  let gm[$step] = mag(i(vmx))
  destroy all
end

* lowest step first
let k = 0
while k < 4
  let gm_ms = 1e3 * gm[k]
  echo "gm_ms = $&gm_ms"
  let k = k + 1
end
let k = 0
while k < 3
  let step_db = 20 * log10(gm[k + 1] / gm[k])
  echo "step_db = $&step_db"
  let k = k + 1
end
.endc
.end

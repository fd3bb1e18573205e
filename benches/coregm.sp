Transconductance and branch balance of the drawn core
.param gain1=1 gain0=1 vref=0.4 vcas=1.27 vlob=1.57

* supplies and pins
vdd VDD 0 {vdd}
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}
ven EN 0 {vdd}

* IF source, 50 ohm, at the IF bias point
vif ifs 0 dc 1.13 ac 1
rif ifs ifg 50

* nominal block currents, sunk from each block's diode
iss ib_ssf 0 50u
imx ib_mix 0 50u
iop ib_op 0 20u

* references: vref, vcas and the quad's gate bias are set by the search below
vrf vref 0 {vref}
vcs vcas 0 {vcas}
vlp lgp 0 {vlob}
vln lgn 0 {vlob}

* V-to-I stage and quad, opened at the quad's tails for current meters; the
* quad's drains held at VDD, as the combiner holds them at the IF
xvtoi ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD 0 vtoi
vma a aq 0
vmb b bq 0
xquad aq bq lgp lgn outp outn 0 quad
voutp VDD outp 0
voutn VDD outn 0

.control
set num_threads=1

* Set the references as the bias block does: vref on the follower's output,
* so the ladder carries no DC, vcas on the M5 gate, and the quad's gates
* 0.3 V of tail above X.
repeat 4
  op
  let vr = v(xvtoi.ssfo)
  let vc = v(xvtoi.g5)
  let vl = v(lgp) + v(xvtoi.x) + 0.3 - v(a)
  set vrs = "$&vr"
  set vcs = "$&vc"
  set vls = "$&vl"
  alterparam vref = $vrs
  alterparam vcas = $vcs
  alterparam vlob = $vls
  reset
  destroy all
end
echo "vref_v = $vrs"
echo "vcas_v = $vcs"
echo "vlob_v = $vls"

let gm = vector(4)
let ratio = vector(4)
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
  let gm[$step] = mag(i(vma) - i(vmb))
  let ratio[$step] = mag(i(vma) / i(vmb))
  destroy all
end

* lowest step first
let k = 0
while k < 4
  let gm_ms = 1e3 * gm[k]
  let balance_db = abs(20 * log10(ratio[k]))
  echo "gm_ms = $&gm_ms"
  echo "balance_db = $&balance_db"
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

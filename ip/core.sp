* up-converter core
.include vtoi.sp
.subckt core ifg a b lgp lgn outp outn G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD VSS
xvtoi ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD VSS vtoi
xquad a b lgp lgn outp outn VSS quad

* wire loads, estimated: a and b from the V-to-I stage to the quad, outp and outn
CWA a VSS 20f
CWB b VSS 20f
CWP outp VSS 20f
CWN outn VSS 20f
.ends core

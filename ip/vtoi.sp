* V-to-I stage
.subckt vtoi ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op VDD VSS
xssf ifg ssfo ib_ssf VDD VSS ssf
xladder ssfo X G1 G0 VDD VSS ladder
xmixin X a b g5 gb vcas ib_mix VDD VSS mixin
xopamp vref X g5 gb vcas ib_op VDD VSS opamp

* wire loads, estimated
CWS ssfo VSS 30f
CWX X VSS 40f
CWG g5 VSS 10f
CWGB gb VSS 10f
CWA a VSS 20f
CWB b VSS 20f
.ends vtoi

* V-to-I stage
.subckt vtoi ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD VSS
xssf ifg ssfo ib_ssf VDD VSS ssf
xladder ssfo X G1 G0 VDD VSS ladder
xmixin X a b g5 gb vcas ib_mix EN VDD VSS mixin
xopamp vref X g5 gb vcas ib_op VDD VSS opamp
.ends vtoi

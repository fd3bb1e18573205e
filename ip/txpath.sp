* transmit path
.include core.sp
.subckt txpath IFIN LOP LON RFOUT EN G1 G0 fast hold connect swap eq t7 t6 t5 t4 t3 t2 t1 t0 half sp sn ready VDD VSS
xbias EN ib_ssf ib_mix ib_op ib_dac vifb vref vcas vlob ready VDD VSS bias
xifin IFIN ifg vifb fast VSS ifin
xcore ifg a b lgp lgn outp outn G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD VSS core
xlobias LOP LON lgp lgn hold vlob VDD VSS lobias
xcombiner outp outn VDD combiner
xoutbuf outn RFOUT VDD VSS outbuf
xtrimdac t7 t6 t5 t4 t3 t2 t1 t0 half ib_dac a b VDD VSS trimdac
xsense a b connect swap eq sp sn VDD VSS sense

* wire loads, estimated
CWI ifg VSS 30f
CWL1 lgp VSS 15f
CWL2 lgn VSS 15f
.ends txpath

* transmit path opened at the quad's sources and outputs for current meters
.include ip/vtoi.sp
xbias EN ib_ssf ib_mix ib_op ib_dac vifb vref vcas vlob ready VDD 0 bias
xifin IFIN ifg vifb fast 0 ifin
xvtoi ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD 0 vtoi
vma a aq 0
vmb b bq 0
xquad aq bq lgp lgn outpq outnq 0 quad
vmp outpq outp 0
vmn outnq outn 0
xlobias LOP LON lgp lgn hold vlob VDD 0 lobias
xcombiner outp outn VDD combiner
xoutbuf outn RFOUT VDD 0 outbuf
rload RFOUT 0 50
xtrimdac t7 t6 t5 t4 t3 t2 t1 t0 half ib_dac a b VDD 0 trimdac
xsense a b hold swap eq sp sn VDD 0 sense

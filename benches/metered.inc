* whole circuit with 0 V meters at the branch outputs, the trim outputs and the quad sources
.include ip/vtoi.sp
xbias EN ib_ssf ib_mix ib_op ib_dac vifb vref vcas vlob ready VDD 0 bias
xifin IFIN ifg vifb fast 0 ifin
xvtoi ifg ia ib gs1 gs0 vref vcas ib_ssf ib_mix ib_op EN VDD 0 vtoi
vba ia a 0
vbb ib b 0
vqa a aq 0
vqb b bq 0
xquad aq bq lgp lgn outp outn 0 quad
xlobias LOP LON lgp lgn hold vlob VDD 0 lobias
xcombiner outp outn VDD combiner
xoutbuf outn RFOUT VDD 0 outbuf
xtrimdac t7 t6 t5 t4 t3 t2 t1 t0 half ib_dac da db VDD 0 trimdac
vda da a 0
vdb db b 0
xsense a b connect swap eq sp sn VDD 0 sense
xcmp sp sn strobe q VDD 0 cmp
xclkbuf CLK clki VDD 0 clkbuf
xlogic clki EN ready q G1 G0 t7 t6 t5 t4 t3 t2 t1 t0 half hold swap eq strobe DONE connect gs1 gs0 VDD 0 logic
xif DONE 0 0 VDD VDD fast sky130_fd_sc_hd__inv_1

* wire loads of txpath and core
cwi ifg 0 30f
cwl1 lgp 0 15f
cwl2 lgn 0 15f
cwp outp 0 20f
cwn outn 0 20f

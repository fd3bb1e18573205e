* dobgain top
.include txpath.sp
.subckt dobgain VDD VSS IFIN LOP LON CLK EN G1 G0 RFOUT DONE
xtxpath IFIN LOP LON RFOUT EN gs1 gs0 fast hold connect swap eq t7 t6 t5 t4 t3 t2 t1 t0 half sp sn ready VDD VSS txpath
xcmp sp sn strobe q VDD VSS cmp
xclkbuf CLK clki VDD VSS clkbuf
xlogic clki EN ready q G1 G0 t7 t6 t5 t4 t3 t2 t1 t0 half hold swap eq strobe DONE connect gs1 gs0 VDD VSS logic
* input filter short until the search ends
XIF DONE VSS VSS VDD VDD fast sky130_fd_sc_hd__inv_1
.ends dobgain

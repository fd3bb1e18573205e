* calibration logic
.subckt logic clki en ready cmpq g1 g0 t7 t6 t5 t4 t3 t2 t1 t0 half hold swap eq strobe done connect gs1 gs0 VDD VSS

* input receivers
XIC clki VSS VSS VDD VDD clkr sky130_fd_sc_hd__buf_1
XIE en VSS VSS VDD VDD enr sky130_fd_sc_hd__buf_1
XIQ cmpq VSS VSS VDD VDD cmpr sky130_fd_sc_hd__buf_1
XIR ready VSS VSS VDD VDD readyr sky130_fd_sc_hd__buf_1
XIG1 g1 VSS VSS VDD VDD g1r sky130_fd_sc_hd__buf_1
XIG0 g0 VSS VSS VDD VDD g0r sky130_fd_sc_hd__buf_1

* receiver outputs are rail to rail: one threshold at mid-supply
AIN [clkr enr cmpr readyr g0r g1r] [dclk den dcmp dready dg0 dg1] receive
.model receive adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer, rtl/sar_cosim.sv built by make cosim
* vector bits run most significant first: din[5:0], dout[16:0]
* its d_cosim model is in the deck: signoff puts $ROOT in decks, not cells
ASEQ [dg1 dg0 dready dcmp den dclk] [dgs1 dgs0 dconnect ddone dstrobe deq dswap dhold dhalf dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] sequencer

* output drivers
AOUT [dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dhalf dhold dswap deq dstrobe ddone dconnect dgs1 dgs0]
+ [st7 st6 st5 st4 st3 st2 st1 st0 shalf shold sswap seq sstrobe sdone sconnect sgs1 sgs0] drive
* edges of a small gate, not the 1 ns default
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
XO7 st7 VSS VSS VDD VDD t7 sky130_fd_sc_hd__buf_2
XO6 st6 VSS VSS VDD VDD t6 sky130_fd_sc_hd__buf_2
XO5 st5 VSS VSS VDD VDD t5 sky130_fd_sc_hd__buf_2
XO4 st4 VSS VSS VDD VDD t4 sky130_fd_sc_hd__buf_2
XO3 st3 VSS VSS VDD VDD t3 sky130_fd_sc_hd__buf_2
XO2 st2 VSS VSS VDD VDD t2 sky130_fd_sc_hd__buf_2
XO1 st1 VSS VSS VDD VDD t1 sky130_fd_sc_hd__buf_2
XO0 st0 VSS VSS VDD VDD t0 sky130_fd_sc_hd__buf_2
XOH shalf VSS VSS VDD VDD half sky130_fd_sc_hd__buf_2
XOL shold VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_2
XOS sswap VSS VSS VDD VDD swap sky130_fd_sc_hd__buf_2
XOE seq VSS VSS VDD VDD eq sky130_fd_sc_hd__buf_2
XOT sstrobe VSS VSS VDD VDD strobe sky130_fd_sc_hd__buf_2
XOD sdone VSS VSS VDD VDD done sky130_fd_sc_hd__buf_2
XOC sconnect VSS VSS VDD VDD connect sky130_fd_sc_hd__buf_2
XOG1 sgs1 VSS VSS VDD VDD gs1 sky130_fd_sc_hd__buf_2
XOG0 sgs0 VSS VSS VDD VDD gs0 sky130_fd_sc_hd__buf_2
.ends logic

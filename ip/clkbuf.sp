* clock receiver
.subckt clkbuf CLK clki VDD VSS

* input stage: about 5 fF on the pin, switches at mid-supply
XI1 CLK VSS VSS VDD VDD clkn sky130_fd_sc_hd__inv_2
* output stage: edges 60 to 130 ps at tt into 30 fF, duty 50.0%
XI2 clkn VSS VSS VDD VDD clki sky130_fd_sc_hd__inv_4
.ends clkbuf

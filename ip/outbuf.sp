* output buffer
.subckt outbuf cin RFOUT VDD VSS

* input coupling
XCI cin g sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* common source, about 6 mA and 60 mS at tt: the gain margin at ss, 85 C, res high
XM1 d g VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 mult=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* drain load, 160 ohm: a resistor adds far less drain capacitance than a 6 mA PMOS source
XRD VDD d VSS sky130_fd_pr__res_high_po_5p73 l=1.7
* shunt feedback, 4.6 kohm: sets the transimpedance and the DC point
XRF d g VSS sky130_fd_pr__res_high_po_2p85 l=40
* output coupling into 50 ohm
XCO d RFOUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends outbuf

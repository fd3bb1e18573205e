* calibration current sense
.subckt sense a b hold swap eq sp sn VDD VSS

* mirror for the 550 uA branch share: lvt at W/L 1600 leaves sn 0.17 V above
* the branch nodes at ss_cold; 900 um2 each for a 2.4 uA sigma offset,
* which the swap removes
XMD sn sn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.75 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.4
XMO sp sn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.75 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.4

* decode: direct when hold and not swap, crossed when hold and swap,
* sample when eq and not hold
XIS swap VSS VSS VDD VDD swapn sky130_fd_sc_hd__inv_1
XND hold swapn VSS VSS VDD VDD directn sky130_fd_sc_hd__nand2_1
XNX hold swap VSS VSS VDD VDD crossn sky130_fd_sc_hd__nand2_1
XID directn VSS VSS VDD VDD direct sky130_fd_sc_hd__inv_1
XIX crossn VSS VSS VDD VDD cross sky130_fd_sc_hd__inv_1
XIE eq VSS VSS VDD VDD eqn sky130_fd_sc_hd__inv_1
XIH hold VSS VSS VDD VDD holdn sky130_fd_sc_hd__inv_1
XNS hold eqn VSS VSS VDD VDD sample sky130_fd_sc_hd__nor2_1

* target: the static branch voltage, sampled on ts before the search; when the
* sense connects, two capacitors lift it by about 0.32 of an nfet's gate
* voltage (nb) less 0.044 VDD (scaled from the former 0.43 and 0.091 by the
* capacitor areas, not measured), which stands for the rise that the LO gives the
* branch nodes (0.4 V a side from 50 ohm); the lift follows the branch current
* from corner to corner, and mismatch moves the static and the running voltage
* alike, so the sample is taken whole. Fitted to the drawn quad of eight
* fingers: the rise is 178, 185 and 163 mV at tt, ss_cold and ff_hot, and
* the lift sits about 3 mV above it, where the servos held their nodes 0 to
* 7 mV below ts in the two samples probed at tt
XSA a sample ts VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSB b sample ts VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCS ts VSS sky130_fd_pr__cap_mim_m3_1 w=22.88 l=22.88
XCN ts pn sky130_fd_pr__cap_mim_m3_1 w=17.81 l=17.81
XCV ts holdn sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
XPNP nb holdn pn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNN nb hold pn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNL pn holdn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier bias, 10 uA while sampling or held; 40 uA in each stage
XNI eq hold VSS VSS VDD VDD idle sky130_fd_sc_hd__nor2_1
XPB rb idle VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB rb nb VSS sky130_fd_pr__res_high_po_0p35 l=130
XNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* branch a amplifier, two stages: raises its common-gate device until a
* reaches ts; the second stage runs at the first stage's load density, so
* the amplifier has no systematic offset and its output reaches VDD - 0.1 V
XTA tla nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA1 la a tla VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA2 pa ts tla VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA1 la la VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA2 pa la VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQA oa pa VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XLA oa nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller compensation, 1 pF and 5 kohm
XCA oa za sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRZA za pa VSS sky130_fd_pr__res_high_po_0p35 l=5.4

* branch b amplifier
XTB tlb nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB1 lb b tlb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 pb ts tlb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1 lb lb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2 pb lb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQB ob pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XLB ob nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB ob zb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRZB zb pb VSS sky130_fd_pr__res_high_po_0p35 l=5.4

* gate steering: each amplifier drives the device of its branch that the
* swap selects, the other gate is held at VSS; the pfet passes the gate
* level and is wide, 300 ohm, so the amplifier and not the switch holds the
* gate against the drain swing coupled through the gate-drain capacitance
XGADP oa directn gad VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XGADN oa direct gad VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGADL gad directn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGAXP oa crossn gax VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XGAXN oa cross gax VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGAXL gax crossn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGBDP ob directn gbd VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XGBDN ob direct gbd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGBDL gbd directn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGBXP ob crossn gbx VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XGBXN ob cross gbx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGBXL gbx crossn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-gate devices, the only path from the branch nodes to the mirror;
* lvt and wide so the amplifiers reach their gates at ss_cold, L 0.25 so a
* step of sp moves its branch node by 2 % of the step, not 6 %
XCAD sn gad a VSS sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
XCAX sp gax a VSS sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
XCBD sp gbd b VSS sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
XCBX sn gbx b VSS sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391

* clamps: when a large error pulls sp down towards the branch node, these
* feed sp from VDD, so the common-gate device on sp keeps its branch node
XKB VDD gbd sp VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=0.25 nf=6 ad=6.5 as=8.7 pd=46.7 ps=62.3
XKA VDD gax sp VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=0.25 nf=6 ad=6.5 as=8.7 pd=46.7 ps=62.3

* 1 pF on each side halves the slew of sp after eq falls, which reaches the
* common-gate gate on that side through its gate-drain capacitance
XCSP sp VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCSN sn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* equaliser: carries only the difference current
XPEQ sp eqn sn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNEQ sp eq sn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense

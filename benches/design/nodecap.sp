* branch node loading by the calibration blocks in operation

vdd VDD 0 {vdd}
iref ib 0 24u
xbt7 VDD 0 0 VDD VDD t7 sky130_fd_sc_hd__buf_1
xbt0 0 0 0 VDD VDD t0 sky130_fd_sc_hd__buf_1
xbhf VDD 0 0 VDD VDD half sky130_fd_sc_hd__buf_1
xdac t7 t0 t0 t0 t0 t0 t0 t0 half ib a b VDD 0 trimdac
* released sense: hold, swap and eq low
xsense a b 0 0 0 sp sn VDD 0 sense
* quad stand-in holds the nodes
va a 0 dc 0.75 ac 1
vb b 0 dc 0.75

.control
set num_threads=1
* admittance of each node at twice the LO frequency
ac lin 1 4.86g 4.86g
let ca = -imag(i(va))/(2*pi*4.86e9)*1e15
echo "node_cap_a_ff = $&ca"
alter va ac = 0
alter vb ac = 1
ac lin 1 4.86g 4.86g
let cb = -imag(i(vb))/(2*pi*4.86e9)*1e15
echo "node_cap_b_ff = $&cb"
.endc
.end

* reset switch on a state node, off: capacitance at its drain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* drain on the state node near vgnd, source on the held copy of vgnd, gate off
vd d 0 dc 0.45 ac 1
vs s 0 dc 0.45
vg g 0 dc 0
XM1 d g s 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
ac lin 1 100k 100k
let c_switch_ff = -imag(i(vd)) / (2 * pi * 100e3) * 1e15
print c_switch_ff
.endc
.end

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* @symname is defined in its own netlist under build/netlist"
generated="scripts/nres.tcl, edits are overwritten"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 120 0 100 0 {}
L 4 -120 0 -100 0 {}
L 4 -40 120 -40 100 {}
L 4 -40 -120 -40 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
L 4 40 120 40 100 {}
L 4 40 -120 40 -100 {}
L 4 80 -120 80 -100 {}
L 4 80 120 80 100 {}
L 4 -80 -120 -80 -100 {}
L 4 -80 120 -80 100 {}
B 5 117.5 -2.5 122.5 2.5 {name=v1 dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vgnd dir=in}
B 5 -42.5 117.5 -37.5 122.5 {name=vbn_a dir=in}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vbp_a dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vcp_a dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=vcn_a dir=in}
B 5 37.5 117.5 42.5 122.5 {name=vbn_b dir=in}
B 5 37.5 -122.5 42.5 -117.5 {name=vbp_b dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=vcp_b dir=in}
B 5 77.5 117.5 82.5 122.5 {name=vcn_b dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
T {@symname} 0 -140 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -90 0 0 0.2 0.2 {}
T {v1} 95 -7 0 1 0.18 0.18 {}
T {vgnd} -95 -7 0 0 0.18 0.18 {}
T {vbn_a} -35 95 3 0 0.15 0.15 {}
T {vbp_a} -35 -95 1 0 0.15 0.15 {}
T {vcp_a} 5 -95 1 0 0.15 0.15 {}
T {vcn_a} 5 95 3 0 0.15 0.15 {}
T {vbn_b} 45 95 3 0 0.15 0.15 {}
T {vbp_b} 45 -95 1 0 0.15 0.15 {}
T {vcp_b} 85 -95 1 0 0.15 0.15 {}
T {vcn_b} 85 95 3 0 0.15 0.15 {}
T {vdd} -75 -95 1 0 0.15 0.15 {}
T {vss} -75 95 3 0 0.15 0.15 {}

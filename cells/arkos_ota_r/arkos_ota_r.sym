v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* @symname is defined in its own netlist under build/netlist"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
L 4 -40 -80 -40 -60 {}
L 4 -40 60 -40 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=vbn dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vbp dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=vcp dir=in}
B 5 37.5 77.5 42.5 82.5 {name=vcn dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -40 0 0 0.2 0.2 {}
T {inp} -55 -27 0 0 0.18 0.18 {}
T {inn} -55 13 0 0 0.18 0.18 {}
T {out} 55 -7 0 1 0.18 0.18 {}
T {vdd} -40 -56 0 0 0.15 0.15 {hcenter=true}
T {vbp} 0 -56 0 0 0.15 0.15 {hcenter=true}
T {vcp} 40 -56 0 0 0.15 0.15 {hcenter=true}
T {vss} -40 44 0 0 0.15 0.15 {hcenter=true}
T {vbn} 0 44 0 0 0.15 0.15 {hcenter=true}
T {vcn} 40 44 0 0 0.15 0.15 {hcenter=true}
T {+} -75 -36 0 0 0.2 0.2 {}
T {-} -75 4 0 0 0.2 0.2 {}

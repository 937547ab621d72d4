v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/corner.sym} 40 -200 0 0 {name=CORNER only_toplevel=true corner=nosuch}

** probe bench for the make sim fallback
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.2
.temp 27
vsupply vdd 0 {vdd}
xload vdd 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
.control
op
let ires = -i(vsupply)
print ires
echo "vdd_seen = $&vdd"
.endc
.end

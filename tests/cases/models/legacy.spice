* legacy library
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.end

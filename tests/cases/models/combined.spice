* combined library
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlist/arkos_ota_b.spice
.end

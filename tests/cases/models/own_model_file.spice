* combined library and an own model file
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../models/native.mod
.end

* wrong kit
.lib $PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice tt
.end

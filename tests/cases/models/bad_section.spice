* no such section
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice nosuch
.end

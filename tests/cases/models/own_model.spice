* own model card
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.model sky130_fd_pr__nfet_01v8__model.0 nmos level=54
.end

G {}
C {devices/code_shown.sym} 0 0 0 0 {name=MODELS value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt

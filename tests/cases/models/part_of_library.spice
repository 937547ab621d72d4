* one file of the library without its section
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.end

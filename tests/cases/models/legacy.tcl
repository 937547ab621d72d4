set models [file join $env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]

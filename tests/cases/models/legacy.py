import os

models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")

* PVT point ss_125: corner ss, 125 C (PDK_ROOT/PDK are expanded by ngspice from the environment)
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice ss
.temp 125
.csparam tbench=125

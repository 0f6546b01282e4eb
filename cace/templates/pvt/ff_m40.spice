* PVT point ff_m40: corner ff, -40 C (PDK_ROOT/PDK are expanded by ngspice from the environment)
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice ff
.temp -40
.csparam tbench=-40

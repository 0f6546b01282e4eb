* PVT point tt_27: corner tt, 27 C (PDK_ROOT/PDK are expanded by ngspice from the environment)
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.temp 27
.csparam tbench=27

* PVT point tt_mm_27: corner tt_mm, 27 C (PDK_ROOT/PDK are expanded by ngspice from the environment)
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.csparam tbench=27

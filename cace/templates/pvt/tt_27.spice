.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.temp 27
.csparam tbench=27
* PVT point tt_27: corner tt at 27 C. Keep the .lib line first: ngspice 45 fails to
* expand $PDK_ROOT in a .lib of an included file that starts with a comment line.

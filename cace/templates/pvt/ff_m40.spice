.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice ff
.temp -40
.csparam tbench=-40
* PVT point ff_m40: corner ff at -40 C. Keep the .lib line first: ngspice 45 fails to
* expand $PDK_ROOT in a .lib of an included file that starts with a comment line.

.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice ss
.temp 125
.csparam tbench=125
* PVT point ss_125: corner ss at 125 C. Keep the .lib line first: ngspice 45 fails to
* expand $PDK_ROOT in a .lib of an included file that starts with a comment line.

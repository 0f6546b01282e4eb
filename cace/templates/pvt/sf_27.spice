.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice sf
.temp 27
.csparam tbench=27
* PVT point sf_27: corner sf at 27 C. Keep the .lib line first: ngspice 45 fails to
* expand $PDK_ROOT in a .lib of an included file that starts with a comment line.

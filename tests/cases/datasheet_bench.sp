datasheet test bench: the drawn cell through an include
.include lookup_schematic.spice
XDUT inp inn outp outn bias vdd 0 lookcell
.end

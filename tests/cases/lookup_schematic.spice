* Schematic of the lookup test cell: a pair, its tail and a load in a sub-subcircuit

.include lookup_load.spice

.subckt lookcell inp inn outp outn bias vdd vss
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XM2 outn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
XM3 tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
XLOAD outp outn vdd lookload
XR1 outp outn vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends lookcell

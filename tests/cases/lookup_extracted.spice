* lookcell, extracted and folded: devices renamed, XM2 and XLOAD's XMB turned
.subckt lookcell inp inn outp outn bias vdd vss
X0 vdd xload_mid outn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 tail inn outn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.5 nf=2
X2 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.5 nf=2
X3 xload_mid xload_mid vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=1.74 ps=13.74 w=8 l=1 nf=4
X5 outp xload_mid vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X6 outp outn vss sky130_fd_pr__res_high_po w=0.35 l=10
C0 outp vss 1.2e-15
C1 outn xload_mid 3e-16
.ends lookcell

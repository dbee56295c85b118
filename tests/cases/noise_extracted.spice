* noisecell as an extraction gives it, XRA in two pieces and two dummies added
.subckt noisecell inp outp en vss
X0 inp net_3_5 vss sky130_fd_pr__res_high_po w=0.35 l=5
X1 net_3_5 outp vss sky130_fd_pr__res_high_po w=0.35 l=5
X2 vss outp vss sky130_fd_pr__res_high_po w=0.35 l=10
X3 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=10
X4 outp en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends noisecell

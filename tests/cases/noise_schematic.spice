* noisecell, a divider with a switch on its output
.subckt noisecell inp outp en vss
XRA inp outp vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 1 kohm
XRB outp vss vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 1 kohm
XM1 outp en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ switch, held off
.ends noisecell

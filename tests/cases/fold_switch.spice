* Switch halves drawn as mirror images, as Magic extracts them, for the fold's tests
.subckt foldswitch tp g tn b vss
X0 tp g tn b sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5 as=0.8 ps=8 w=2 l=0.15
X1 tn g tp b sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5 as=0.8 ps=8 w=2 l=0.15
X2 tp g tn vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5 as=0.8 ps=8 w=2 l=0.15
R0 tp tn b sky130_fd_pr__res_high_po_5p73 l=2.2
.ends foldswitch

* A finger whose width cannot be read
.subckt foldcell d g s b
X0 n g d b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X1 d g n b sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.8 ps=8 w=1x l=0.15
C0 d g 1.5e-16
.ends foldcell

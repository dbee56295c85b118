* Fingers as Magic extracts them, for the fold's tests
.subckt foldcell d g s b vdd
X0 n g d b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
C0 d g 1.5e-16
X1 d g n b sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.8 ps=8 w=1 l=0.15
X2 n g d b sky130_fd_pr__nfet_01v8 ad=1.6 pd=16 as=3.2 ps=32
+ w=2 l=0.15 nf=2
X3 n g d b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.5
X4 n g s b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X5 n vdd d b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X6 n g d b sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X7 s g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=3 as=0.5 ps=5 w=2 l=0.35
X8 vdd g s vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=7 as=1.1 ps=11 w=2 l=0.35
R0 s b 100
C1 n b 2e-16
Cw2 s vdd 3.25e-17
.ends foldcell

* Toy corner header for the loop bench test: parameters and a linear stand-in for the nfet
.temp 27
.param vdd=1.8
.param gfa=10m r1=10k c1=20p g2=10m gx=4m r2=2k c2=100f
.param gdiode=0.5m cdiode=10f cg3=20f cg7=15f cgin=5f
.param g9=2m cg9=20f rload=2k cload=200f
.param gsense=2m cgsense=10f rsense=3k cmiller=50f rcmfb=10k ccmfb=50f gcdiode=2m cgcdiode=10f
.param charness=100f rharness=100k
.param rsv=500k cgsv=1p gsv1=1u risv=100meg cisv=10p gsv2=1m rtsv=4k ctsv=50f

* drain gate source bulk: gm from gate to source, and a gate capacitance
.subckt sky130_fd_pr__nfet_01v8 d g s b gm=1m cg=1f
g1 d s g s {gm}
c1 g s {cg}
.ends

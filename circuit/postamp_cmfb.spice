* postamp_cmfb: common-mode feedback amplifier of the unit cell

.subckt postamp_cmfb sense ref out nbias vdd vss

* input pair
XMC1 side sense tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ gm/ID 11, 50 uA; low-VT NMOS, which keeps the tail in saturation at slow NMOS and 85 C
XMC2 out ref tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches XMC1

* tail
XMC5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ copy of the cell's tail diode, 100 uA

* diode loads
XMC3 side side vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ load device / 20 at 50 uA
XMC4 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ as XMC3, so out sits at the load gate voltage

.ends postamp_cmfb

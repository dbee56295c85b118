* postamp_select: select-line input of the unit cell

.subckt postamp_select sel_n s vdd vss
XMP s sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the kit's inv_1
XMN s sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as the kit's inv_1
XMPD sel_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, a few uA
.ends postamp_select

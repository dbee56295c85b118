* postamp_bias: constant-gm reference with start-up, enable, the two cell sinks and the servo sink

.subckt postamp_bias en ib1 ib2 ib3 vdd vss

* enable inverter
XMINVP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static
XMINVN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static

* beta multiplier, K = 16
* The pair and the mirror are long and large because their threshold mismatch moves the
* reference, and every gm with it: 1 mV in the pair moves it by about 1 %.
XM1 d1 vn vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, gm/ID 9.4, 10 uA, long for the sinks' match
XM1C vn vnc d1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 14, W/L 5 for a low VGS
XM2 d2 vn vrb vss sky130_fd_pr__nfet_01v8 w=12 l=6 m=16 mult=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ K = 16 units, 148 mV across Rb
XM2C vp vnc d2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 x XM1C, keeps XM2 out of triode under Rb
XRB vrb vss vss sky130_fd_pr__res_high_po w=1.41 l=60 $ 14.1 kohm, 55 uA sinks at tt for the gain step's bandwidth; the currents in the comments are those of 50 uA sinks
XM3 d3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gm/ID 6, 10 uA, 240 um2 for a 0.6 % mirror error
XM3C vn vpc d3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 11, 10 uA
XM4 d4 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as XM3
XM4C vp vpc d4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XM3C

* cascode gates, each from a half-current branch
XM5 d5 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=8 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ half of XM3, 5 uA
XM5C vnc vpc d5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of XM3C
XMNC vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 4, 5 uA, puts XM1 at 0.24 V VDS
XM6 vpc vn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of XM1, 5 uA
XMPC vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ gm/ID 3.6, 5 uA, puts XM3 at 0.35 V VSD

* supply filter for the sink gates, pole near 1 MHz
* Without it the sinks pass about 18 uA/V of supply ripple at 10 MHz into the cells.
* The sink gates (1440 um2, about 12 pF) are the filter's capacitor. A larger resistor loads the
* reference with that capacitance and slows its start-up beyond 3 us.
XRFN vn vnf vss sky130_fd_pr__res_high_po w=0.35 l=10.6 $ 10 kohm, no DC current
XRFC vnc vncf vss sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kohm
XCFC vss vncf vss vss sky130_fd_pr__nfet_01v8 w=23 l=10 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ gate capacitor, 2 pF

* cell and servo sinks, each a copy of XM1 and XM1C at five times the current
XMS1 ds1 vnf vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 5 x XM1, 50 uA
XMS1C ib1 vncf ds1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 x XM1C
XMS2 ds2 vnf vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 5 x XM1, 50 uA
XMS2C ib2 vncf ds2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 x XM1C
* The servo's sink has no cascode: the servo's tail node sits near 0.25 V at ss_cold, where a
* cascoded sink leaves saturation and passes supply ripple into the trim current.
XMS3 ib3 vnf vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 x XM1, 100 uA, for the trim range into the 400 ohm RL halves

* start-up
* The detector pulls sense low only once a scaled copy of XM1 and XM1C conducts, because vn alone
* can sit high with no current while vnc is still low. The injectors pull both vp and vpc
* down, so that every mirror and cascode of the loop turns on together.
XMPUEN sensetop enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, opens the pull-up with en low
XMPU sense vnc sensetop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, about 1 uA while vnc is low
XMPDC sense vnc sensefoot vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XM1C
XMPD sensefoot vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of XM1, so the injectors stay on up to about 4 uA
XMSTART vp sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the former length, for start-up within 2 us of the large gates
XMSTARTC vpc sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMSTART

* disable
XMOFFN vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static
XMOFFNC vnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static
XMOFFS sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static
XMOFFP vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static
XMOFFPC vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static
* With en low the sinks are off, and each cell's PMOS diode would let its gates sag to a leaking
* VSG. The pull-ups hold the sink pins at vdd instead.
XMOFFS1 ib1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static
XMOFFS2 ib2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static
XMOFFS3 ib3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, static

.ends postamp_bias

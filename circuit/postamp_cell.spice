* postamp_cell: unit cell, FVF input, 1:2 mirror, resistor load with CMFB

.include postamp_cmfb.spice
.include postamp_select.spice

.subckt postamp_cell inp inn outp outn ib sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd vss

* Gain code to select lines (0 = low at the pin). Each step changes one line.
*   code  gain   sel_n0..sel_n5  Rs (units)  steered share
*    6   18 dB   0 0 0 0 0 0        5          0
*    5   15 dB   1 0 0 0 0 0        7          0
*    4   12 dB   1 1 0 0 0 0       10          0
*    3    9 dB   1 1 1 0 0 0       14          0
*    2    6 dB   1 1 1 1 0 0       20          0
*    1    3 dB   1 1 1 1 1 0       20          3/21
*    0    0 dB   1 1 1 1 1 1       20          6/24
* A low line puts its element in the full-gain state, so an undriven pin (pulled down) gives 18 dB.

* current reference, fed by the bias block
XMR1 pr ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ XM5A / 10, 50 uA
XMR2 ib ib pr vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.35 nf=3 ad=6.09 as=6.09 pd=43.16 ps=43.16 $ XM5B / 10

* CMFB tail bias
XMT1 pt ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9 $ XM5A / 5, 100 uA
XMT2 nbias ib pt vdd sky130_fd_pr__pfet_01v8 w=63 l=0.35 nf=6 ad=9.135 as=12.18 pd=64.74 ps=86.32 $ XM5B / 5
XMT3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ gm/ID 8, 100 uA

* Ib sources, self-cascoded: the long lower half sits in triode under the short upper one
XM5A sp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2 $ triode half of the self-cascode, low VT and wide so that it drops little of the headroom
XM5B xp ib sp vdd sky130_fd_pr__pfet_01v8 w=315 l=0.35 nf=30 ad=45.67 as=48.72 pd=323.7 ps=345.3 $ gm/ID 12.6, 0.5 mA; regular VT, so that with en low it blocks the low-VT half's leakage
XM6A sn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=40 ad=43.5 as=45.67 pd=311.6 ps=327.2 $ as XM5A
XM6B xn ib sn vdd sky130_fd_pr__pfet_01v8 w=315 l=0.35 nf=30 ad=45.67 as=48.72 pd=323.7 ps=345.3 $ as XM5B

* flipped voltage followers
XM1 xp inp yp yp sky130_fd_pr__nfet_01v8 w=148.5 l=0.35 nf=12 ad=21.53 as=25.12 pd=152 ps=177.3 $ gm/ID 16, 0.5 mA; its density lies between the cascode's at codes 2-6 and at code 0, so VDS7 - VDS3 stays within 11 mV
XM2 xn inn yn yn sky130_fd_pr__nfet_01v8 w=148.5 l=0.35 nf=12 ad=21.53 as=25.12 pd=152 ps=177.3 $ as XM1
XM3 yp xp s3 vss sky130_fd_pr__nfet_01v8 w=72 l=0.35 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 $ gm/ID 12.9, 0.5 mA; short and wide for a low VGS at X, which leaves the sources room at 1.71 V
XM4 yn xn s4 vss sky130_fd_pr__nfet_01v8 w=72 l=0.35 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 $ as XM3

* source resistors in the ratio N:1, 0.1 V drop; they cut the mirror's offset by 1 + gm*Rd
* Each is a 2 x 2 array of units, because a lone unit mismatches by about 1 %.
XRD3A s3 rd3 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD3B rd3 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD3C s3 rd3 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD3D rd3 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD4A s4 rd4 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD4B rd4 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD4C s4 rd4 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD4D rd4 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD7A s7 rd7 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit, 2 x 4 array for N = 2
XRD7B rd7 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD7C s7 rd7 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD7D rd7 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD7E s7 rd7 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD7F rd7 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD7G s7 rd7 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD7H rd7 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD8A s8 rd8 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD8B rd8 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD8C s8 rd8 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD8D rd8 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD8E s8 rd8 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD8F rd8 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD8G s8 rd8 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit
XRD8H rd8 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ unit

* Rs ladder, 20 units about the centre rsc; a switch that is on shorts the span between its two taps
* Taps sit 2.5, 3.5, 5 and 7 units from each Y node, so the odd spans take half units.
XRSP1 yp rsp1 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit, two strips in parallel, 100 ohm
XRSP2 rsp1 rsp2 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSP3 rsp2 t6p vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=4 $ half unit, four strips in parallel
XRSP4 t6p t5p vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSP5 t5p rsp5 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSP6 rsp5 t4p vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=4 $ half unit
XRSP7 t4p rsp7 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSP8 rsp7 t3p vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSP9 t3p rsp9 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSP10 rsp9 rsp10 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSP11 rsp10 rsc vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSN1 yn rsn1 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ as XRSP1
XRSN2 rsn1 rsn2 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSN3 rsn2 t6n vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=4 $ half unit
XRSN4 t6n t5n vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSN5 t5n rsn5 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSN6 rsn5 t4n vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=4 $ half unit
XRSN7 t4n rsn7 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSN8 rsn7 t3n vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSN9 t3n rsn9 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSN10 rsn9 rsn10 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRSN11 rsn10 rsc vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit

* ladder switches, in isolated p-wells tied to the string's centre
XSW6 t6p line0 t6n rsc sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ 9.5 ohm at ss_hot, series at 18 dB in both cells
XSW5 t5p line1 t5n rsc sky130_fd_pr__nfet_01v8_lvt w=105 l=0.15 nf=7 ad=17.4 as=17.4 pd=122.3 ps=122.3 $ 13.5 ohm at ss_hot, under Rs(15 dB) / 50
XSW4 t4p line2 t4n rsc sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74 $ 19 ohm at ss_hot, under Rs(12 dB) / 50
XSW3 t3p line3 t3n rsc sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 24 ohm at ss_hot, under Rs(9 dB) / 50

* Cs: a switched section for each ladder switch; at codes 2 to 0 the string and the open sections
* alone give Rs*C
* Each section is two MIM capacitors with their bottom plates on the inner nodes, which sit at the
* virtual ground when the section's switch is on and are held by an off device when it is not.
XCS6P yp c6p sky130_fd_pr__cap_mim_m3_1 w=24.2 l=8.85 $ 1.5 x the schematic's Rs*C share, tuned on the extracted cell against the droop at code 6
XCS6N yn c6n sky130_fd_pr__cap_mim_m3_1 w=24.2 l=8.85 $ as XCS6P
XCS5P yp c5p sky130_fd_pr__cap_mim_m3_1 w=24.2 l=5.19 $ 1.15 x the schematic's share, against the droop at code 5 within the peaking at code 0
XCS5N yn c5n sky130_fd_pr__cap_mim_m3_1 w=24.2 l=5.19 $ as XCS5P
XCS4P yp c4p sky130_fd_pr__cap_mim_m3_1 w=24.2 l=3.46 $ holds Rs*C at code 4
XCS4N yn c4n sky130_fd_pr__cap_mim_m3_1 w=24.2 l=3.46 $ as XCS4P
XCS3P yp c3p sky130_fd_pr__cap_mim_m3_1 w=24.2 l=3.055 $ holds Rs*C at code 3
XCS3N yn c3n sky130_fd_pr__cap_mim_m3_1 w=24.2 l=3.055 $ as XCS3P
XCW6 c6p line0 c6n vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 $ 82 ohm at ss_hot with the plates at rsc, pole of the section at 12 GHz
XCW5 c5p line1 c5n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ half of XCW6's share: an open section's junction on Y lifts the peaking at codes 0 to 2
XCW4 c4p line2 c4n vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=8.16 ps=16.32 $ as XCW5
XCW3 c3p line3 c3n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.66 ps=15.32 $ as XCW5
XCH6P c6p vss rsc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, held off: leakage only, about 1 fF
XCH6N c6n vss rsc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XCH6P
XCH5P c5p vss rsc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XCH6P
XCH5N c5n vss rsc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XCH6P
XCH4P c4p vss rsc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XCH6P
XCH4N c4n vss rsc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XCH6P
XCH3P c3p vss rsc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XCH6P
XCH3N c3n vss rsc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XCH6P

* 1:2 mirror with cascodes biased from the input common mode, so VDS7 = VY
XM7 dp xp s7 vss sky130_fd_pr__nfet_01v8 w=144 l=0.35 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1 $ 2 x XM3
XM8 dn xn s8 vss sky130_fd_pr__nfet_01v8 w=144 l=0.35 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1 $ 2 x XM4
XM11 outp cmi dp dp sky130_fd_pr__nfet_01v8 w=243 l=0.35 nf=18 ad=35.24 as=39.15 pd=248.2 ps=275.8 $ 18 of 24 fingers of 13.5 um; all 24 keep the old drain area on each output; body on its own source as for XM1
XM12 outn cmi dn dn sky130_fd_pr__nfet_01v8 w=243 l=0.35 nf=18 ad=35.24 as=39.15 pd=248.2 ps=275.8 $ as XM11
* Steering cascodes: the other 6 fingers carry a share of each mirror's current to the opposite
* output, 3/21 at code 1 and 6/24 at code 0, so each output keeps its 24 fingers of drain and its DC current.
XM11E outn ge dp dp sky130_fd_pr__nfet_01v8 w=40.5 l=0.35 nf=3 ad=7.83 as=7.83 pd=55.16 ps=55.16 $ 3 fingers, 3/21 of the current across at code 1
XM11F outn gf dp dp sky130_fd_pr__nfet_01v8 w=40.5 l=0.35 nf=3 ad=7.83 as=7.83 pd=55.16 ps=55.16 $ 3 fingers, with XM11E 6/24 across at code 0
XM12E outp ge dn dn sky130_fd_pr__nfet_01v8 w=40.5 l=0.35 nf=3 ad=7.83 as=7.83 pd=55.16 ps=55.16 $ as XM11E
XM12F outp gf dn dn sky130_fd_pr__nfet_01v8 w=40.5 l=0.35 nf=3 ad=7.83 as=7.83 pd=55.16 ps=55.16 $ as XM11F

* steering gates: cmi when the line is low (codes 1 and 0), vss when it is high
XGEP ge line4 cmi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XGEN ge line4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XGFP gf line5 cmi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XGFN gf line5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* select inputs: an inverter on vdd each, with a weak pull-down so that an open pin reads low
XSEL0 sel_n0 line0 vdd vss postamp_select
XSEL1 sel_n1 line1 vdd vss postamp_select
XSEL2 sel_n2 line2 vdd vss postamp_select
XSEL3 sel_n3 line3 vdd vss postamp_select
XSEL4 sel_n4 line4 vdd vss postamp_select
XSEL5 sel_n5 line5 vdd vss postamp_select

* loads
XM9 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=36 ad=104.4 as=110.2 pd=730.4 ps=771 $ gm/ID 8.5, 1 mA; VDSAT near 0.2 V keeps ro up at 1.71 V and 85 C
XM10 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=1 nf=36 ad=104.4 as=110.2 pd=730.4 ps=771 $ as XM9

* RL, centre-tapped
XRLP1 outp rlp1 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit; each half of RL is four units, low enough that the loads' ro hardly moves the gain
XRLP2 rlp1 rlp2 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRLP3 rlp2 rlp3 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRLP4 rlp3 cmo vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRLN1 outn rln1 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRLN2 rln1 rln2 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRLN3 rln2 rln3 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRLN4 rln3 cmo vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit

* input common mode
XRCM1 inp cmi vss sky130_fd_pr__res_high_po w=0.35 l=34 $ 35 kohm, over 40 RL halves
XRCM2 inn cmi vss sky130_fd_pr__res_high_po w=0.35 l=34 $ as XRCM1

* CMFB reference, the input common mode on a pair of its own
* The cascodes' gate capacitance carries the output common mode into cmi, which as the reference
* would close a positive loop inside the CMFB loop, so the reference is kept off cmi.
XRCR1 inp cmr vss sky130_fd_pr__res_high_po w=0.35 l=34 $ as XRCM1; only the reference gate sits on cmr
XRCR2 inn cmr vss sky130_fd_pr__res_high_po w=0.35 l=34 $ as XRCR1

* common-mode feedback, compensated between its output and the sensed common mode
XCMFB cmo cmr vcmfb nbias vdd vss postamp_cmfb
XCC vcmfb cmo sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 600 fF Miller capacitor, splits the load-gate and output poles


.ends postamp_cell

* postamp_cell: unit cell, FVF input, 1:2 mirror, resistor load with CMFB

.include postamp_cmfb.spice

.subckt postamp_cell inp inn outp outn ib vdd vss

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
XM1 xp inp yp yp sky130_fd_pr__nfet_01v8 w=162 l=0.35 nf=12 ad=23.49 as=27.4 pd=165.5 ps=193.1 $ gm/ID 16.6, 0.5 mA; wide for a low VGS, which lifts Y and gives M3 its headroom
XM2 xn inn yn yn sky130_fd_pr__nfet_01v8 w=162 l=0.35 nf=12 ad=23.49 as=27.4 pd=165.5 ps=193.1 $ as XM1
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

* Rs with Cs
XRS1 yp rs1 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit, two strips in parallel, 100 ohm; Rs is five units
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XRS5 rs4 yn vss sky130_fd_pr__res_high_po w=5.73 l=2.2 m=2 $ unit
XCSA yp yn sky130_fd_pr__cap_mim_m3_1 w=15 l=8 $ half of Cs, 530 fF in all, tuned for flatness at tt on the extracted cell
XCSB yn yp sky130_fd_pr__cap_mim_m3_1 w=15 l=8 $ other half, turned so that each bottom plate loads one side

* 1:2 mirror with cascodes biased from the input common mode, so VDS7 = VY
XM7 dp xp s7 vss sky130_fd_pr__nfet_01v8 w=144 l=0.35 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1 $ 2 x XM3
XM8 dn xn s8 vss sky130_fd_pr__nfet_01v8 w=144 l=0.35 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1 $ 2 x XM4
XM11 outp cmi dp dp sky130_fd_pr__nfet_01v8 w=324 l=0.35 nf=24 ad=46.98 as=50.89 pd=331 ps=358.5 $ 2 x XM1 at its current density, body on its own source as for XM1
XM12 outn cmi dn dn sky130_fd_pr__nfet_01v8 w=324 l=0.35 nf=24 ad=46.98 as=50.89 pd=331 ps=358.5 $ as XM11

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

* common-mode feedback, compensated between its output and the sensed common mode
XCMFB cmo cmi vcmfb nbias vdd vss postamp_cmfb
XCC vcmfb cmo sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 600 fF Miller capacitor, splits the load-gate and output poles


.ends postamp_cell

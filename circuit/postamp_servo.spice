* postamp_servo: integrating offset servo, outputs sensed through resistors, trim current into cell 1's outputs

.subckt postamp_servo sensep sensen trimp trimn ib vdd vss

* sense resistors
* The short first piece keeps the poly's own capacitance off the output pins.
XRP1 sensep rp1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, 1.8 fF of the poly lumped at the pin
XRP2 rp1 gp vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 500 kohm in all, 0.15 % load on an output
XRN1 sensen rn1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ as XRP1
XRN2 rn1 gn vss sky130_fd_pr__res_high_po w=0.35 l=400 $ as XRP2

* Gm1 and integrator
XMA d1 gp s1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ gm/ID 25, 45 nA; 1.3 pF of gate with XRP puts the second loop pole near 250 kHz
XMB int gn s1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XMA
XMT1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 85 nA from XMND, sets Gm1
XMLD d1 d1 ld vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, L 40 for gm/ID 12 at 45 nA and 80 um2 for matching
XMLD2 ld d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMLD
XMLI int d1 li vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMLD
XMLI2 li d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMLD
* The integrating capacitor sits between int and d1, so that int starts with d1 at power-up and
* both follow vdd alike, and the mirror pole at d1 drops out of the differential path.
XCI int d1 sky130_fd_pr__cap_mim_m3_1 w=47.4 l=47.4 $ 4.5 pF, loop crossover near 18 kHz at tt
CPB d1 vss 40f $ estimate, MIM bottom plate on d1

* Gm2, sinking the trim current from cell 1's outputs
* The gates are fed through matched RC filters. int and d1 differ by several mV per volt of
* supply at 10 MHz, because only d1 is held to vdd by the mirror, and Gm2 would pass that
* difference into midp/midn as supply noise.
XRGI int gi vss sky130_fd_pr__res_high_po w=0.35 l=540 $ 500 kohm into Gm2's gates, pole near 1 MHz, far above the loop's 30 kHz
XRGD d1 gd vss sky130_fd_pr__res_high_po w=0.35 l=540 $ as XRGI
XM2I xi gi ib vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ gm/ID 22, 50 uA; low VGS keeps the tail node 0.26 V up at ss_cold, 2 um fingers to match XMTI
XM2D xd gd ib vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ as XM2I
XMCI trimp vcn xi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ W 4 for about 3 fF on midp, VDSAT 0.12 V at 50 uA
XMCD trimn vcn xd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ as XMCI

* common-mode return
* Without it the trim sink lowers cell 1's output common mode by 5 to 6 mV, which costs
* cell 2 its headroom at ff_hot. Each side gives back the current that its Gm2 half sinks.
XMSP sp tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=4 nf=24 ad=24.36 as=26.39 pd=175 ps=189.5 $ 10.5 x XMPB, the taps being a twentieth of a Gm2 half
XMSN sn tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=4 nf=24 ad=24.36 as=26.39 pd=175 ps=189.5 $ as XMSP
XMSPC trimp vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ cascode, about 0.25 V VDSAT at 50 uA
XMSNC trimn vcp sn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ as XMSPC

* bias from the taps
* Two fingers of each Gm2 half are tapped off, so the taps sum to a fixed share of ib whatever the trim.
XMTI tap gi ib vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ two fingers of XM2I, 2.5 uA
XMTD tap gd ib vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ two fingers of XM2D, 2.5 uA
XMPB tap tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=2.32 as=4.64 pd=16.58 ps=33.16 nf=2 $ gm/ID 8, 5 uA
XMPC vcn tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up for vcn, 0.6 uA at the triode edge at tt; vcn only has to follow ib
XMCB vcn vcn cb vss sky130_fd_pr__nfet_01v8 w=0.5 l=11 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, VGS 0.34 V above XMCI at tt, which sets the VDS of Gm2
XMCB2 cb vcn ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=11 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMCB
XMPN nb tap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of XMPB, 0.7 uA
XMNV vcp nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMND, 0.7 uA
XMPV vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong inversion, VSG of XMSPC plus the VDSAT of XMSP
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 20, 0.7 uA

.ends postamp_servo

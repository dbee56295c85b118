* lane: front-end source and limiting-stage load of the post-amplifier benches

* front end, 100 ohm differential at 1.2 V common mode; vid carries the open-circuit differential signal
.subckt frontend vid outp outn noisy=1
ECMP sp 0 vid 0 0.5
ECMN sn 0 vid 0 -0.5
VCMP ap sp 1.2
VCMN an sn 1.2
RSP ap outp 50 noisy={noisy}
RSN an outn 50 noisy={noisy}
.ends frontend

* limiting-stage input, nfet CML pair of 8/0.15 per side with 1 kohm loads and 50 fF of routing per side
* It has its own supply pin, so that the benches count only the post-amplifier's current.
.subckt limiter inp inn vddl
CRP inp 0 50f
CRN inn 0 50f
XL1 on inp tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XL2 op inn tail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XRL1 vddl on 0 sky130_fd_pr__res_high_po w=1.41 l=3.15
XRL2 vddl op 0 sky130_fd_pr__res_high_po w=1.41 l=3.15
XLT tail gt 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* tail gate at half the supply, tail about 150 uA
RLT1 vddl gt 100k
RLT2 gt 0 100k
.ends limiter

* select lines of a gain code, each through a buffer of kit devices sized as the kit's buf_1
* Line k is high for codes up to 5 - k, as the control logic drives it.
.subckt selector sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd vss code=6
E0 l0 vss dvdd vss {(code <= 5) ? 1 : 0}
E1 l1 vss dvdd vss {(code <= 4) ? 1 : 0}
E2 l2 vss dvdd vss {(code <= 3) ? 1 : 0}
E3 l3 vss dvdd vss {(code <= 2) ? 1 : 0}
E4 l4 vss dvdd vss {(code <= 1) ? 1 : 0}
E5 l5 vss dvdd vss {(code <= 0) ? 1 : 0}
XB0 l0 sel_n0 dvdd vss selbuffer
XB1 l1 sel_n1 dvdd vss selbuffer
XB2 l2 sel_n2 dvdd vss selbuffer
XB3 l3 sel_n3 dvdd vss selbuffer
XB4 l4 sel_n4 dvdd vss selbuffer
XB5 l5 sel_n5 dvdd vss selbuffer
.ends selector

.subckt selbuffer a x dvdd vss
XP1 m a dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 x m dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 x m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends selbuffer

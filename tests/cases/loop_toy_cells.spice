* Toy cells for the loop bench test, named and wired like the post-amplifier

.subckt postamp_cell inp inn outp outn nbias en vdd vss
xm1 n1p inp vss vss sky130_fd_pr__nfet_01v8 gm=1m cg={cgin} $ input, outside every loop
xm2 n1n inn vss vss sky130_fd_pr__nfet_01v8 gm=1m cg={cgin} $ as xm1
xm3 n1p xp vss vss sky130_fd_pr__nfet_01v8 gm={gfa} cg={cg3} $ FVF feedback device, 40 dB with r1
xm4 n1n xn vss vss sky130_fd_pr__nfet_01v8 gm={gfa} cg={cg3} $ as xm3
r1p n1p vss {r1}
r1n n1n vss {r1}
c1p n1p vss {c1} $ dominant pole of the FVF loops
c1n n1n vss {c1}
g2p vss xp n1p vss {g2} $ return path, non-inverting
g2n vss xn n1n vss {g2}
gxp vss xp n1n vss {gx} $ cross-coupling, so dm and cm gains differ
gxn vss xn n1p vss {gx}
r2p xp vss {r2}
r2n xn vss {r2}
c2p xp vss {c2} $ second pole, with the gates on xp
c2n xn vss {c2}
xm5 xp xp vss vss sky130_fd_pr__nfet_01v8 gm={gdiode} cg={cdiode} $ diode, stays on xp
xm6 xn xn vss vss sky130_fd_pr__nfet_01v8 gm={gdiode} cg={cdiode} $ as xm5
xm7 outp xp vss vss sky130_fd_pr__nfet_01v8 gm=1m cg={cg7} $ mirror, loads xp only
xm8 outn xn vss vss sky130_fd_pr__nfet_01v8 gm=1m cg={cg7} $ as xm7
xm9 outp vcmfb vss vss sky130_fd_pr__nfet_01v8 gm={g9} cg={cg9} $ CMFB-controlled load
xm10 outn vcmfb vss vss
+ sky130_fd_pr__nfet_01v8 gm={g9} cg={cg9} $ as xm9
rlp outp vdd {rload}
rln outn vdd {rload}
clp outp vss {cload} $ output pole of the CMFB loop, with the next stage
cln outn vss {cload}
rsp outp cmo {rsense} $ centre-tapped sense resistors
rsn outn cmo {rsense}
cc vcmfb cmo {cmiller} $ Miller capacitor, straddles a break at vcmfb
xcmfb cmo vcmfb vss postamp_cmfb
rbias nbias vss 100k
.ends

.subckt postamp_cmfb sense out vss
xms out sense vss vss sky130_fd_pr__nfet_01v8 gm={-gsense} cg={cgsense} $ sense device, its negative gm keeps the loop negative
rc out vss {rcmfb}
cc out vss {ccmfb} $ second pole of the CMFB loop
xmd out out vss vss sky130_fd_pr__nfet_01v8 gm={gcdiode} cg={cgcdiode} $ diode load, stays on out
.ends

.subckt postamp_bias nbias en vdd vss
rtop vdd nbias 10k
rbottom nbias vss 10k
ren en vss 1meg
.ends

.subckt postamp_servo sensep sensen trimp trimn ib vdd vss
rsp sensep gp {rsv}
rsn sensen gn {rsv}
xma ip gp vss vss sky130_fd_pr__nfet_01v8 gm={gsv1} cg={cgsv} $ sense pair, its gates move
xmb in gn vss vss sky130_fd_pr__nfet_01v8 gm={gsv1} cg={cgsv} $ as xma
rip ip vss {risv}
rin in vss {risv}
cip ip vss {cisv} $ integrator, dominant pole of the servo loop
cin in vss {cisv}
g2p trimp vss in vss {gsv2} $ trims cross over, so the loop passes both halves
g2n trimn vss ip vss {gsv2}
.ends

postamp hd3: third harmonic at 300 mVppd differential output, 100 MHz
.include ../circuit/postamp.spice
.include lane.spice
.param code=6

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSIG vid 0 dc 0 ac 1 sin(0 0.02 100e6)
XFE vid inp inn frontend
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter

* signal-path headroom over the settled periods
.save inp inn outp outn
* cell 1
.save @m.xdut.xcell1.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell1.xm1.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell1.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell1.xm2.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell1.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell1.xm3.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell1.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xm4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell1.xm4.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell1.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell1.xm7.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell1.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xm8.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell1.xm8.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell1.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xm11.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell1.xm11.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell1.xm12.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xm12.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell1.xm12.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell1.xm5b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xm5b.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcell1.xm5b.msky130_fd_pr__pfet_01v8[gds]
.save @m.xdut.xcell1.xm6b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell1.xm6b.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcell1.xm6b.msky130_fd_pr__pfet_01v8[gds]
.save @m.xdut.xcell1.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcell1.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcell1.xm9.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xdut.xcell1.xm10.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcell1.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcell1.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]
* cell 2
.save @m.xdut.xcell2.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell2.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell2.xm1.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell2.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell2.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell2.xm2.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell2.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell2.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell2.xm3.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell2.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell2.xm4.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell2.xm4.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell2.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell2.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell2.xm7.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell2.xm8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell2.xm8.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell2.xm8.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell2.xm11.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell2.xm11.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell2.xm11.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell2.xm12.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell2.xm12.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcell2.xm12.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xcell2.xm5b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell2.xm5b.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcell2.xm5b.msky130_fd_pr__pfet_01v8[gds]
.save @m.xdut.xcell2.xm6b.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcell2.xm6b.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcell2.xm6b.msky130_fd_pr__pfet_01v8[gds]
.save @m.xdut.xcell2.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcell2.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcell2.xm9.msky130_fd_pr__pfet_01v8_lvt[gds]
.save @m.xdut.xcell2.xm10.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcell2.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcell2.xm10.msky130_fd_pr__pfet_01v8_lvt[gds]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input amplitude for 300 mVppd out, from the small-signal gain at 100 MHz
ac lin 1 100e6 100e6
let gain = abs(v(outp) - v(outn))
let amplitude = 0.15 / gain
let input_mvpp = 2000 * amplitude
echo "input_mvpp = $&input_mvpp"
alter @vsig[sin] = [ 0 $&amplitude 100e6 ]

* 120 ns: 20 ns to settle and 10 periods
tran 10p 120n 0 10p
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata hd3.dat all
.endc
.end

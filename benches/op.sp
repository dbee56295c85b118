postamp op: headroom, output conductance and common mode at the settled operating point
.include ../circuit/postamp.spice
.include lane.spice
.param code=6

* supply ramped from 0 V, because the self-biased reference may not start in .op
VDD vdd 0 pwl 0 0 1u {vdd}
VEN en 0 pwl 0 0 1u {vdd}
VSIG vid 0 dc 0
XFE vid inp inn frontend
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter

* operating point of the signal path and CMFB devices
.save inp inn outp outn xdut.midp xdut.midn
* cell sinks' cascodes, whose pins sit a regular-VT diode below vdd
.save @m.xdut.xbias.xms1c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xms1c.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xbias.xms2c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xms2c.msky130_fd_pr__nfet_01v8[vdsat]
* servo tail sink and trim split
.save @m.xdut.xbias.xms3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xms3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xservo.xm2i.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xservo.xm2d.msky130_fd_pr__nfet_01v8_lvt[id]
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
.save @m.xdut.xcell1.xcmfb.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcell1.xcmfb.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcell1.xcmfb.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xdut.xcell1.xcmfb.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcell1.xcmfb.xmc5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell1.xcmfb.xmc5.msky130_fd_pr__nfet_01v8[vdsat]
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
.save @m.xdut.xcell2.xcmfb.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcell2.xcmfb.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcell2.xcmfb.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xdut.xcell2.xcmfb.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcell2.xcmfb.xmc5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcell2.xcmfb.xmc5.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 400 us: 1 us ramp, then the offset servo settles (to 0.1 mV in about 250 us at ss_hot)
tran 50n 400u 399.9u 50n
wrdata op.dat all
.endc
.end

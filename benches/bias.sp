postamp_bias testbench
.include ../circuit/postamp_bias.spice

* supply: 1 us ramp from 0 V, then the line steps to 1.71 V and 1.89 V
VDD vdd 0 pwl(0 0 1u {vdd} 10u {vdd} 10.5u 1.71 14u 1.71 14.5u 1.89 18u 1.89 18.5u {vdd})
* en follows the supply, then is low from 20 to 28 us
VEN en 0 pwl(0 0 1u {vdd} 10u {vdd} 10.5u 1.71 14u 1.71 14.5u 1.89 18u 1.89 18.5u {vdd} 20u {vdd} 20.01u 0 28u 0 28.01u {vdd})
VBLK vdd vddb 0
VRET vssb 0 0

* gear integration, because the trapezoidal rule rings on the en edges and spoils the nA readings
.options method=gear

* block under test, the cell sinks loaded by a copy of the cell's reference diode, the servo sink by a diode
XBIAS en ib1 ib2 ib3 vddb vssb postamp_bias
XLD1A p1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XLD1B d1 d1 p1 vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.35 nf=3 ad=6.09 as=6.09 pd=43.16 ps=43.16
XLD2A p2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XLD2B d2 d2 p2 vdd sky130_fd_pr__pfet_01v8 w=31.5 l=0.35 nf=3 ad=6.09 as=6.09 pd=43.16 ps=43.16
XLD3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VIB1 d1 ib1 0
VIB2 d2 ib2 0
VIB3 d3 ib3 0

* second block for the sink flatness, its ib1 pin ramped from 0.5 V to 1.4 V
VDDF vddf 0 pwl(0 0 1u {vdd})
VF1 f1 0 pwl(0 0 1u 0.5 4u 0.5 16u 1.4)
VF2 f2 0 pwl(0 0 1u 0.95)
VF3 f3 0 pwl(0 0 1u 0.95)
XFLAT vddf f1 f2 f3 vddf 0 postamp_bias

.control
set num_threads=1
save i(vblk) i(vret) i(vib1) i(vib2) i(vf1) @r.xbias.xrb.rbody[i]
+ @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmstartc.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmpu.msky130_fd_pr__pfet_01v8[id]

* 36 us from every node at 0 V: running figures at 6-10 us, line at 13-14 and 17-18 us,
* en low from 20 us with its current at 26-28 us, restart checked at 34-36 us
tran 20n 36u 0 20n uic

let iref = @r.xbias.xrb.rbody[i] * 1e6
let ib1 = i(vib1) * 1e6
let ib2 = i(vib2) * 1e6

* start-up path: both injectors and the detector pull-up
let istart = @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xmstartc.msky130_fd_pr__nfet_01v8[id]
let istart = (istart + abs(@m.xbias.xmpu.msky130_fd_pr__pfet_01v8[id])) * 1e6
let isupply = i(vblk) * 1e6
let itotal = i(vret) * 1e6
let iflat = -i(vf1) * 1e6

* windows by index on a 20 ns grid, which avoids meas and its stale results
linearize iref ib1 ib2 istart isupply itotal iflat
let iref_ua = mean(iref[300,500])
let ib1_ua = mean(ib1[300,500])
let ib2_ua = mean(ib2[300,500])
let istart_ua = mean(istart[300,500])
let isupply_ua = mean(isupply[300,500])
let itotal_ua = mean(itotal[300,500])
let ib_match_pct = 100 * abs(ib2_ua - ib1_ua) / ib1_ua
let ib_line_pct = 100 * (mean(ib1[850,900]) - mean(ib1[650,700])) / ib1_ua
let iref_line_pct = 100 * (mean(iref[850,900]) - mean(iref[650,700])) / iref_ua
let ien_low_ua = mean(itotal[1300,1400])
let iref_restart_ua = mean(iref[1700,1800])
let ib1_restart_ua = mean(ib1[1700,1800])
let ib_flat_pct = 100 * (vecmax(iflat[200,800]) - vecmin(iflat[200,800])) / iflat[450]

echo "iref_ua = $&iref_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib_match_pct = $&ib_match_pct"
echo "istart_ua = $&istart_ua"
echo "isupply_ua = $&isupply_ua"
echo "itotal_ua = $&itotal_ua"
echo "ien_low_ua = $&ien_low_ua"
echo "ib_line_pct = $&ib_line_pct"
echo "iref_line_pct = $&iref_line_pct"
echo "ib_flat_pct = $&ib_flat_pct"
echo "iref_restart_ua = $&iref_restart_ua"
echo "ib1_restart_ua = $&ib1_restart_ua"
.endc

.end

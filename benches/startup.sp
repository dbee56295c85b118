postamp startup: gain and reference current after supply ramps from 0 V and after an en cycle
.include ../circuit/postamp.spice
.include lane.spice
.param code=6

.param ramp=1u cycle=4u
VDD vdd 0 pwl(0 0 {ramp} {vdd})
* en follows the supply, drops at cycle and returns 40 us later
VEN en 0 pwl(0 0 {ramp} {vdd} {cycle} {vdd} {cycle+1n} 0 {cycle+40u} 0 {cycle+40u+1n} {vdd})
* 50 MHz tone, 30 mVppd, on only in 200 ns windows 2 us after each event
VGATE gate 0 pwl(0 0 {ramp+1.9u} 0 {ramp+1.901u} 1 {ramp+2.1u} 1 {ramp+2.101u} 0
+ {cycle+41.9u} 0 {cycle+41.901u} 1 {cycle+42.1u} 1 {cycle+42.101u} 0)
BSIG vid 0 v = 0.015 * sin(2 * pi * 50e6 * time) * v(gate)
XFE vid inp inn frontend
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter

.save inp inn outp outn i(vdd)
.save @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmstartc.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1

* run 1, 48 us from every node at 0 V: 1 us ramp, en low from 4 to 44 us, long enough for the
* load gates to leak up to their off state
tran 1n 48u 0 2n uic
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let iref = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let injected = @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmstartc.msky130_fd_pr__nfet_01v8[id]
meas tran out_ramp pp vod from=3.0u to=3.1u
meas tran in_ramp pp vid from=3.0u to=3.1u
meas tran out_cycle pp vod from=46.0u to=46.1u
meas tran in_cycle pp vid from=46.0u to=46.1u
meas tran iref_ramp find iref at=3.1u
meas tran iref_cycle find iref at=46.1u
meas tran iref_end1 find iref at=48u
meas tran injected_end1 find injected at=48u
meas tran supply_off avg i(vdd) from=43u to=44u
let gain_db = 20 * log10(out_ramp / in_ramp)
echo "gain_db = $&gain_db"
let gain_db = 20 * log10(out_cycle / in_cycle)
echo "gain_db = $&gain_db"
let error_ramp = 100 * abs(iref_ramp / iref_end1 - 1)
let error_cycle = 100 * abs(iref_cycle / iref_end1 - 1)
let injected_pct1 = 100 * abs(injected_end1 / iref_end1)
let ien_low_ua = -1e6 * supply_off
echo "iref_error_pct = $&error_ramp"
echo "iref_error_pct = $&error_cycle"
echo "injected_pct = $&injected_pct1"
echo "ien_low_ua = $&ien_low_ua"

* run 2, 104 us from every node at 0 V: 100 us ramp, no en cycle
alterparam ramp=100u
alterparam cycle=200u
reset
tran 1n 104u 0 2n uic
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let iref = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let injected = @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmstartc.msky130_fd_pr__nfet_01v8[id]
meas tran out_slow pp vod from=102.0u to=102.1u
meas tran in_slow pp vid from=102.0u to=102.1u
meas tran iref_slow find iref at=102.1u
meas tran iref_end2 find iref at=104u
meas tran injected_end2 find injected at=104u
let gain_db = 20 * log10(out_slow / in_slow)
echo "gain_db = $&gain_db"
let error_slow = 100 * abs(iref_slow / iref_end2 - 1)
let injected_pct2 = 100 * abs(injected_end2 / iref_end2)
echo "iref_error_pct = $&error_slow"
echo "injected_pct = $&injected_pct2"
.endc
.end

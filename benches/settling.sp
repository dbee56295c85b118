postamp settling: output offset a stated time after a supply ramp from 0 V and after an en cycle
.include ../circuit/postamp.spice
.include lane.spice
.param code=6

* hold is the stated time, counted from the end of the ramp and from en's return
.param ramp=1u hold=60u off=40u
.csparam ramp={ramp}
.csparam hold={hold}
.csparam off={off}

VDD vdd 0 pwl(0 0 {ramp} {vdd})
* en follows the supply, drops at the end of the first hold and stays low for off, long enough
* for the load gates to leak up to their off state
VEN en 0 pwl(0 0 {ramp} {vdd} {ramp+hold} {vdd} {ramp+hold+1n} 0 {ramp+hold+off} 0 {ramp+hold+off+1n} {vdd})
VSIG vid 0 dc 0
XFE vid inp inn frontend
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter

.save vdd en outp outn

.control
set num_threads=1
let cycle = ramp + hold
let back = cycle + off + 1n
let finish = back + hold

* from every node at 0 V, zero input signal
tran 100n $&finish 0 100n uic
let vod = v(outp) - v(outn)
meas tran offset_ramp find vod at=$&cycle
meas tran offset_cycle find vod at=$&finish
let offset_mv = 1e3 * abs(offset_ramp)
echo "offset_mv = $&offset_mv"
let offset_mv = 1e3 * abs(offset_cycle)
echo "offset_mv = $&offset_mv"

* settling to within 1 mV, after the ramp and after en returns
* It is timed against the offset read at the end of each hold, so it is printed only when the
* hold is long enough for that reading to have settled (--at hold=200u). abs turns the -0 that
* the masks leave before each event into 0.
if hold ge 150u
  let late = (abs(vod - offset_ramp) gt 1m) * (time gt ramp) * (time le cycle) * (time - ramp)
  let settle_us = 1e6 * vecmax(abs(late))
  echo "settle_us = $&settle_us"
  let late = (abs(vod - offset_cycle) gt 1m) * (time gt back) * (time - back)
  let settle_us = 1e6 * vecmax(abs(late))
  echo "settle_us = $&settle_us"
end

set wr_singlescale
set wr_vecnames
wrdata settling.dat vdd en vod
.endc
.end

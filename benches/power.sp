postamp power: supply power from a settled transient
.include ../circuit/postamp.spice
.include lane.spice
.param code=6

VDD vdd 0 pwl 0 0 0.5u {vdd}
VEN en 0 pwl 0 0 0.5u {vdd}
VSIG vid 0 dc 0
XFE vid inp inn frontend
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter

.control
set num_threads=1
save vdd i(vdd)
* 10 us: 0.5 us ramp, settled current averaged over the last microsecond; the reference
* takes several microseconds to settle at -40 C
tran 2n 10u
let drawn = -1e3 * v(vdd) * i(vdd)
meas tran power_mw avg drawn from=9u to=10u
.endc
.end

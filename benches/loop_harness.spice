* loop harness: supplies, front end and load around the probed top level
.include lane.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSIG vid 0 dc 0
XFE vid inp inn frontend
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 {TOP}
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter

postamp eye: 30 mVppd PRBS7 at 1 Gb/s from the 100 ohm front end, into the limiting stage
.include ../circuit/postamp.spice
.include lane.spice
.include prbs7_source.spice
.param code=6

VDD vdd 0 {vdd}
VEN en 0 {vdd}
* The offset servo settles in the operating point, so the input starts at zero, the mean of the
* PRBS, and reaches the first bit within 1 ns; the window opens at 20 ns.
VSTART vin vid pwl(0 0.015 1n 0.015 1.1n 0)
XFE vin inp inn frontend
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn outp outn
* 150 ns: 20 ns to settle, one 127-bit PRBS7 period, and 3 ns for the delay
tran 5p 150n 0 10p
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata eye.dat vod vid
.endc
.end

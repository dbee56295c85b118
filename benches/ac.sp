postamp ac: gain at 50 MHz, -3 dB bandwidth, flatness from 1 to 300 MHz, low-frequency corner of the offset servo, gain and phase curves
.include ../circuit/postamp.spice
.include lane.spice
.param code=6
.param undriven=0

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSIG vid 0 dc 0 ac 1
XFE vid inp inn frontend
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL drive0 drive1 drive2 drive3 drive4 drive5 dvdd 0 selector code={code}
* undriven = 1 opens cell 1's select pins, which leaves them to the cell's own pull-downs
* ngspice refuses a braced parameter in .if, so the pins are opened by 1 Pohm in the bench.
RSEL0 drive0 sel_n0 {undriven == 1 ? 1e15 : 1}
RSEL1 drive1 sel_n1 {undriven == 1 ? 1e15 : 1}
RSEL2 drive2 sel_n2 {undriven == 1 ? 1e15 : 1}
RSEL3 drive3 sel_n3 {undriven == 1 ? 1e15 : 1}
RSEL4 drive4 sel_n4 {undriven == 1 ? 1e15 : 1}
RSEL5 drive5 sel_n5 {undriven == 1 ? 1e15 : 1}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter

.control
set num_threads=1
save outp outn
op
ac dec 40 100 10e9
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=50e6
let edge = gain_db - 3
meas ac bw_hz when gain=edge fall=last
meas ac hp_hz when gain=edge rise=1
meas ac top max gain from=1e6 to=300e6
meas ac bottom min gain from=1e6 to=300e6
let bw_mhz = bw_hz / 1e6
let hp_khz = hp_hz / 1e3
let flatness_db = max(abs(top - gain_db), abs(gain_db - bottom))
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "flatness_db = $&flatness_db"
echo "hp_khz = $&hp_khz"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
let phase = 180 / pi * cph(v(outp) - v(outn))
wrdata ac.dat gain phase
.endc
.end

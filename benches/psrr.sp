postamp psrr: supply to differential output at 10 MHz, output-referred, and its sweep from 10 kHz to 1 GHz
.include ../circuit/postamp.spice
.include lane.spice
.param code=6

VDD vdd 0 dc {vdd} ac 1
VEN en 0 {vdd}
VSIG vid 0 dc 0
XFE vid inp inn frontend
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter

.control
set num_threads=1
save outp outn
ac lin 1 10e6 10e6
let psrr_db = -db(v(outp) - v(outn))
echo "psrr_db = $&psrr_db"

* sweep for the datasheet, apart from the figure's single point
ac dec 10 10e3 1e9
set wr_singlescale
set wr_vecnames
let psrr = -db(v(outp) - v(outn))
wrdata psrr.dat psrr
.endc
.end

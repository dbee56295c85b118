postamp psrr: supply to differential output at 10 MHz, output-referred, and its sweep from 10 kHz to 1 GHz
.include ../circuit/postamp.spice
.include lane.spice

VDD vdd 0 dc {vdd} ac 1
VEN en 0 {vdd}
VSIG vid 0 dc 0
XFE vid inp inn frontend
XDUT inp inn outp outn en vdd 0 postamp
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

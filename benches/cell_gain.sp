postamp_cell gain: one cell from the front-end source into cell 2's input, at 50 MHz
.include ../circuit/postamp_cell.spice
.include ../circuit/postamp_bias.spice
.include lane.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSIG vid 0 dc 0 ac 1
XFE vid inp inn frontend
XDUT inp inn midp midn ib1 0 0 0 0 0 0 vdd 0 postamp_cell
XBIAS en ib1 ib2 ib3 vdd 0 postamp_bias

* cell 2 as the load, with the limiting stage after it; no servo, so its output may sit off centre
* Both cells have their select pins on vss, which is full gain.
XNEXT midp midn outp outn ib2 0 0 0 0 0 0 vdd 0 postamp_cell
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter
* the servo's sink, unused here, loaded by a diode like the cells'
XSD3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VIB3 d3 ib3 0

.control
set num_threads=1
save midp midn
op
ac lin 1 50e6 50e6
let cell_gain_db = db(v(midp) - v(midn))
echo "cell_gain_db = $&cell_gain_db"
.endc
.end

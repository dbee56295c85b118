* postamp: two unit cells, the bias reference and the offset servo

.include postamp_cell.spice
.include postamp_bias.spice
.include postamp_servo.spice

.subckt postamp inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd vss

xcell1 inp inn midp midn ib1 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd vss postamp_cell
* cell 2 at full gain
xcell2 midp midn outp outn ib2 vss vss vss vss vss vss vdd vss postamp_cell
xbias en ib1 ib2 ib3 vdd vss postamp_bias
xservo outp outn midp midn ib3 vdd vss postamp_servo

* wire estimates between the cells and on the bias lines
CWMP midp vss 15f $ estimate, 60 um between cells
CWMN midn vss 15f $ estimate
CWB1 ib1 vss 20f $ estimate, bias line to cell 1
CWB2 ib2 vss 20f $ estimate, bias line to cell 2
CWB3 ib3 vss 20f $ estimate, bias line to the servo

.ends postamp

postamp model fit: the transistors' response, pin admittances and HD3 in the lane's source and load
.include ../circuit/postamp.spice
.include lane.spice
.param code=6

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSIG vid 0 dc 0 ac 1 sin(0 0.02 100e6)
XFE vid fep fen frontend
VINP fep inp 0
VINN fen inn 0
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VLDP outp ldp 0
VLDN outn ldn 0
VDDL vddl 0 {vdd}
XLOAD ldp ldn vddl limiter

* differential test current into the output pins, off until the second ac run
IOUTP 0 outp dc 0 ac 0
IOUTN 0 outn dc 0 ac 0 180

.save inp inn outp outn vinp#branch vinn#branch vldp#branch vldn#branch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vocm = (v(outp) + v(outn)) / 2
echo "fit_vocm = $&vocm"

* response from the source, the currents into the input pins and the load, and the
* tone for 300 mVppd at the output
ac dec 20 100 10e9
let vod = v(outp) - v(outn)
let vpin = v(inp) - v(inn)
let iin = (i(vinp) - i(vinn)) / 2
let iload = (i(vldp) - i(vldn)) / 2
wrdata model_ac.dat vod vpin iin iload
let gain = abs(vod)
meas ac gain100 find gain at=100e6
let amplitude = 0.15 / gain100
alter @vsig[sin] = [ 0 $&amplitude 100e6 ]

* output admittance: test current in, source quiet
alter @vsig[acmag] = 0
alter @ioutp[acmag] = 1
alter @ioutn[acmag] = 1
ac dec 20 1e6 10e9
let vod = v(outp) - v(outn)
let iload = (i(vldp) - i(vldn)) / 2
wrdata model_zout.dat vod iload

* 300 mVppd at the output, 120 ns: 20 ns to settle and 10 periods
tran 10p 120n 0 10p
let vod = v(outp) - v(outn)
wrdata model_tran.dat vod

* the other gain codes, response from the source and the load current
foreach other 5 4 3 2 1 0
  alterparam code = $other
  reset
  alter @vsig[acmag] = 1
  alter @ioutp[acmag] = 0
  alter @ioutn[acmag] = 0
  ac dec 20 100 10e9
  let vod = v(outp) - v(outn)
  let vpin = v(inp) - v(inn)
  let iload = (i(vldp) - i(vldn)) / 2
  wrdata model_ac_code{$other}.dat vod vpin iload
end
.endc
.end

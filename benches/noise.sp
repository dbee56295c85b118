postamp noise: input-referred noise of the amplifier alone at 10 MHz, its spectrum, and the contributors at 10 MHz
.include ../circuit/postamp.spice
.include lane.spice
.param code=6

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSIG vid 0 dc 0 ac 1
* source resistors noiseless, so that only the amplifier's noise is counted
XFE vid inp inn frontend noisy=0
XDUT inp inn outp outn en sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 postamp
VDVDD dvdd 0 {vdd}
XSEL sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 dvdd 0 selector code={code}
VDDL vddl 0 {vdd}
XLOAD outp outn vddl limiter

.control
set num_threads=1
noise v(outp, outn) vsig lin 1 10e6 10e6
setplot noise1
let input_nv = 1e9 * inoise_spectrum
echo "input_nv = $&input_nv"

* output noise of every device at 10 MHz, for the table of contributors
* print, not wrdata all, whose second frequency column would read as the imaginary part of the first
noise v(outp, outn) vsig lin 1 10e6 10e6 1
print all > noise_contributors.txt

* spectrum for the datasheet
noise v(outp, outn) vsig dec 20 1e6 1e9
setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum

* input-referred noise at 10 MHz at every gain code
foreach code_number 0 1 2 3 4 5 6
  alterparam code = $code_number
  reset
  noise v(outp, outn) vsig lin 1 10e6 10e6
  let code_nv = 1e9 * inoise_spectrum
  echo "input_nv_code$code_number = $&code_nv"
end
.endc
.end

baylinkpostamp datasheet
========================

baylinkpostamp is a differential, open-loop post-amplifier for the receive
lane of an optical link on SKY130. It takes the front end's output (1.2 V
common mode, 100 Ω differential source) and gives 18 dB of flat, linear gain
to the input of the limiting stage, from a single 1.8 V supply. Two identical
unit cells of about 9 dB are placed in cascade. Each cell is a flipped voltage
follower whose signal current, set by a degeneration resistor Rs with a
peaking capacitor Cs, is mirrored 1:2 into a common-source stage with a
centre-tapped load RL and continuous-time common-mode feedback, so the gain is
a ratio of like resistors. A constant-gm reference with a start-up path
biases both cells, and a slow offset servo senses the outputs and trims cell
1's outputs.

::

    inp ---> [ cell 1 ] --midp/midn--+--> [ cell 2 ] --+--> outp --> limiting stage
    inn ---> [  9 dB  ] -------------+--> [  9 dB  ] --+--> outn
                  ^ ib1              ^         ^ ib2    |
                  |                  +-- [ offset servo ]<+
                  |                  |         ^ ib3
    en ----> [ bias: constant-gm reference, start-up, sinks ]

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input, 1.2 V common mode from the front end, 35 kΩ per side to the cell's common-mode node
   * - outp, outn
     - output
     - differential output to the limiting stage, about 1.19 V common mode
   * - en
     - input
     - 1.8 V CMOS level; high runs the amplifier, low takes every current to zero
   * - sel_n0 to sel_n5
     - input
     - 1.8 V CMOS select lines of the gain code, active low; a weak pull-down on each, so an open pin reads low (18 dB)
   * - vdd
     - supply
     - 1.71 to 1.89 V
   * - vss
     - supply
     - ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - junction temperature
     - -40
     - 27
     - 85
     - °C
   * - input common mode
     -
     - 1.2
     -
     - V
   * - source impedance, differential
     -
     - 100
     -
     - Ω
   * - load: limiting-stage input (nfet CML pair 8/0.15 per side, 50 fF of routing per side)
     -
     -
     -
     -

The process corners are tt, ss and ff with the matching resistor and capacitor
corners: ss_cold (1.71 V, -40 °C) and ss_hot (1.71 V, 85 °C) with high
resistance and capacitance, ff_cold (1.89 V, -40 °C) and ff_hot (1.89 V,
85 °C) with low resistance and capacitance.

Electrical characteristics
--------------------------

Every figure below comes from one CI run, that of commit RUNCOMMIT on
2026-12-20 (``.ci/run`` on a clean clone, RUNTIME on 8 cores), in which
the cell's configuration ended in SIGNOFF PASS and the amplifier's in SIGNOFF
OPEN, with only the control logic's rows, not built yet, open. The table was written by
``make datasheet`` from that run's ``values.csv``.

The source column says which netlist a figure comes from. "extracted" means
both positions of the unit cell are the drawn cell's extraction (signoff's
extraction with its fingers folded back into devices), with the bias block
and the offset servo as schematic. "model" means the Verilog-A model fitted to
those transistors at the same corner. The typical value is the one at tt and
1.8 V, 27 °C, or the median of the tt samples for rows taken under mismatch.

.. begin generated table

.. list-table::
   :header-rows: 1

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions
     - Source
   * - gain
     - differential gain at 50 MHz, input pins to output pins, extracted cell
     - 17.72
     - 17.96
     - 18.11
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - bandwidth
     - -3 dB bandwidth, extracted cell
     - 541.1
     - 602.2
     - 665.8
     - MHz
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - flatness
     - largest deviation of the gain from its 50 MHz value between 1 and 300 MHz, extracted cell
     - 0.06685
     - 0.1184
     - 0.2121
     - dB
     - tt, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - hd3
     - third harmonic at 300 mVppd differential output and 100 MHz
     - -62.33
     - -59.41
     - -53.63
     - dBc
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - psrr
     - supply to differential output rejection at 10 MHz, output-referred, every sample of fixed-seed mismatch
     - 44.95
     - 57.88
     - 72.97
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, 20 mismatch samples at each
     - extracted
   * - power
     - supply power, taken from a settled transient
     - 8.984
     - 11.72
     - 14
     - mW
     - tt, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - model
     - gain of the Verilog-A model less that of the extracted transistors, at 100 MHz
     - -0.0464
     - -0.0208
     - -0.0037
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - eye
     - vertical eye opening for a 30 mVppd, 1 Gb/s PRBS7 from the 100 ohm source
     - 236
     - 236
     - 236
     - mV
     - tt, 1.8 V, 27 °C
     - extracted
   * - pattern_gain
     - transient gain on the settled bits of the 1 Gb/s PRBS7
     - 17.52
     - 17.95
     - 18.12
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - fvf_pm
     - phase margin of the flipped-voltage-follower loops, differential and common mode, both cells
     - 68.62
     - 70.79
     - 73.06
     - deg
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - cmfb_pm
     - phase margin of the common-mode feedback loops of both cells
     - 76.86
     - 94.25
     - 95.61
     - deg
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - startup
     - gain after a supply ramp from 0 V with every node at 0 V, and again after en is cycled
     - 17.51
     - 17.96
     - 18.19
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - noise
     - input-referred noise of the amplifier alone at 10 MHz, from .noise (stretch)
     - 9.374
     - 9.374
     - 9.374
     - nV/rtHz
     - tt, 1.8 V, 27 °C
     - extracted
   * - model_gain
     - differential gain of the fitted model at 50 MHz in the lane's source and load
     - 17.72
     - 17.96
     - 18.11
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_hd3
     - third harmonic of the fitted model at 300 mVppd differential output and 100 MHz
     - -62.61
     - -59.76
     - -53.98
     - dBc
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - dc_headroom
     - least VDS - VDSAT of the signal-path devices of both cells at the operating point
     - 226.9
     - 272.1
     - 294.3
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - follower_headroom
     - least VDS - VDSAT of cell 2's M1 to M4 at the operating point
     - 226.9
     - 272.1
     - 294.3
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - cmfb_headroom
     - least VDS - VDSAT of the CMFB pair and tail in both cells
     - 179
     - 241.2
     - 287.1
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - mirror_vds
     - largest VDS7 - VDS3 (and VDS8 - VDS4) in both cells
     - 3.82
     - 4.44
     - 4.8
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - common_mode
     - largest output common mode less input common mode of a cell
     - 2.24
     - 4.76
     - 8.95
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - sink_headroom
     - least VDS - VDSAT of the cascodes of the two cell sinks, whose pins sit a regular-VT diode below vdd
     - 233.6
     - 324.9
     - 419.9
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - psrr_nominal
     - supply to differential output rejection at 10 MHz without mismatch, so that a systematic path shows apart from offset
     - 66.19
     - 87.24
     - 87.24
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - gain_range
     - differential gain at 50 MHz at both ends of the supply and temperature range, at every corner
     - 17.26
     -
     - 18.22
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - dc_headroom_low_supply
     - least VDS - VDSAT of the signal-path devices of both cells at the operating point, at 1.71 V
     - 225.9
     -
     - 290.9
     - mV
     - ff_cold, ff_hot, 1.71 V, -40 to 85 °C
     - extracted
   * - signal_headroom_low_supply
     - least VDS - VDSAT of the signal-path devices over 10 settled periods at 300 mVppd, at 1.71 V
     - 164.2
     -
     - 237
     - mV
     - ff_cold, ff_hot, 1.71 V, -40 to 85 °C
     - extracted
   * - signal_headroom
     - least VDS - VDSAT of the signal-path devices over 10 settled periods at 300 mVppd
     - 171.1
     - 217.3
     - 240.6
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - hd3_swing
     - output swing of the hd3 bench, which the HD3 row is taken at
     - 299.5
     - 299.7
     - 299.8
     - mVppd
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - iref_settled
     - reference current after each start-up event against its value at the end of the run
     - 0
     - 0.01578
     - 0.1076
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - injector_off
     - start-up path current once running, as a share of the reference current
     - 1.373e-09
     - 6.216e-07
     - 1.823e-05
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - enable_off
     - supply current with en low
     - 0.01338
     - 0.01819
     - 0.03014
     - uA
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - sink_match
     - the two cell sinks against each other
     - -4.897e-12
     - -2.845e-12
     - 7.211e-12
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - schematic
   * - sink_line
     - sink current change from 1.71 to 1.89 V
     - 0.2925
     - 0.3871
     - 0.6687
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - schematic
   * - sink_compliance
     - sink current change over 0.5 to 1.4 V on its pin
     - 0.2218
     - 0.2496
     - 0.3665
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - schematic
   * - servo_pm
     - phase margin of the offset servo loop, broken at the gates of its sense pair
     - 76.18
     - 81.01
     - 84.26
     - deg
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - servo_corner
     - low-frequency -3 dB corner of the gain that the offset servo sets
     - 11.27
     - 19.45
     - 32.76
     - kHz
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - servo_tail
     - VDS - VDSAT of the servo's tail sink at the operating point
     - 161
     - 360
     - 504.6
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - servo_range
     - how far the servo's trim pair is switched, (I1 - I2) / (I1 + I2), every sample of fixed-seed mismatch
     - 0.003
     - 0.088
     - 0.346
     -
     - tt, ss_cold, 1.71 to 1.8 V, -40 to 27 °C, 20 mismatch samples at each
     - extracted
   * - settling
     - differential output offset 60 us after a 1 us supply ramp from 0 V and 60 us after en returns from 40 us low, every sample of fixed-seed mismatch
     - 0.001635
     - 0.5534
     - 1.691
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, 20 mismatch samples at each
     - extracted
   * - offset
     - differential output offset, every sample of fixed-seed mismatch
     - 0
     - 0.55
     - 0.92
     - mV
     - tt, 1.8 V, 27 °C, 20 mismatch samples
     - extracted
   * - eye_about_zero
     - vertical eye opening about 0 V, every sample of fixed-seed mismatch
     - 227.3
     - 234.6
     - 238.2
     - mV
     - tt, 1.8 V, 27 °C, 20 mismatch samples
     - extracted
   * - hd3_mismatch
     - third harmonic at 300 mVppd and 100 MHz, every sample of fixed-seed mismatch
     - -63.7
     - -59.36
     - -54.85
     - dBc
     - tt, 1.8 V, 27 °C, 20 mismatch samples
     - extracted

.. end generated table

Gain code
---------

Cell 1 takes the gain step, 3 × code dB for a code from 0 to 6, set by six
select lines in a thermometer code: line k is high for codes up to 5 - k, so
each step of the code changes one line. Codes 6 to 2 lengthen Rs from 5 to
20 units and switch Cs sections with it. Codes 1 and 0 steer 3 of 21 and then
6 of 24 cascode fingers of each mirror to the opposite output. Cell 2 always
runs at full gain.

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal gain
     - sel_n0 to sel_n5
   * - 6
     - 18 dB
     - 000000
   * - 5
     - 15 dB
     - 100000
   * - 4
     - 12 dB
     - 110000
   * - 3
     - 9 dB
     - 111000
   * - 2
     - 6 dB
     - 111100
   * - 1
     - 3 dB
     - 111110
   * - 0
     - 0 dB
     - 111111

The figures at each code come from the same CI run as the table above
(``make datasheet``). Bandwidth and HD3 are the worst of the five corners,
gain and noise are at tt. Flatness at codes 0, 2 and 6 is the worst of tt over
3 V × 3 T, as its rows hold it; at the inner codes CI runs tt at 1.8 V and
27 °C only, and the whole grid is recorded by ``make flatness-codes`` in
``doc/flatness_codes.txt``. HD3 is run at codes 0, 2 and 6 only.

.. include:: datasheet/gain_codes.rst

Gain against frequency at every code, at tt.

.. image:: datasheet/codes.png

Curves
------

All curves come from the same CI run and were drawn by ``make datasheet``
(doc/curves.py) from its outputs.

Gain against frequency at the five corners, extracted cell.

.. image:: datasheet/gain.png

Flatness: the gain less its value at 50 MHz at tt, over 1.71, 1.8 and 1.89 V
and -40, 27 and 85 °C. The specification holds it within ±0.5 dB from 1 to
300 MHz.

.. image:: datasheet/flatness.png

HD3 against output swing at 100 MHz. The lines are the model fitted at each
corner, and the markers are the transistors at 300 mVppd, the point that the
model's third-order term is fitted to. Beyond that point the curve is the
fitted cubic, which has not been checked against the transistors.

.. image:: datasheet/hd3.png

The eye at the limiting-stage input for a 1 Gb/s PRBS7 of 30 mVppd from the
100 Ω source, at tt.

.. image:: datasheet/eye.png

Supply rejection against frequency, output-referred, without mismatch. The
specification holds it at 10 MHz, where a null of the supply path sits at
every corner; over 0.2 to 1 MHz it falls to about 35 dB.

.. image:: datasheet/psrr.png

Input-referred noise of the amplifier alone (the source resistors are
noiseless), at tt. The stretch row of 6 nV/√Hz at 10 MHz is not met.

.. image:: datasheet/noise.png

.. include:: datasheet/noise_contributors.rst

Start-up and servo settling: the differential output after a 1 µs supply
ramp from 0 V and after an en cycle, at the five corners.

.. image:: datasheet/settling.png

The settling row reads the output offset 60 µs after the ramp and 60 µs
after en returns. In the CI run it was at most 1.39 mV over 20 samples at
each corner (ss_hot, sample 20), against 5 mV. On the design before the gain
step and the bias redesign, the slowest sample settled to within 1 mV of its
final offset in 54.8 µs after the ramp (ss_hot) and 21.9 µs after en
(ss_cold), in reruns of the sign-off's settling decks with 200 µs holds
(design notes, Servo settling). Those reruns were not repeated on this
design.

Layout
------

The unit cell is 102.4 µm by 149.8 µm (15,351 µm² by signoff's figure). The picture was made by
``make picture`` from the GDS that the layout script draws.

.. image:: layout.png

Behavioural model
-----------------

model/postamp.va is a Verilog-A model for OpenVAF, built by ``make model``.
Its parameters are fitted at each corner to the extracted transistors by the
model bench (benches/model_bench.py), which then runs the model in the same
source and load. The gain from the input pins is

.. math::

   H(s) = A \, \frac{s \tau_{hp}}{1 + s \tau_{hp}}
          \left[ \frac{1 + s/\omega_z}{1 + s/(q \omega_0) + s^2/\omega_0^2} \right]^2
          \frac{1 - sT/2 + (sT)^2/12}{1 + sT/2 + (sT)^2/12}

with one pole pair and Cs zero for each cell, the servo's corner
f_hp = 1/(2π τ_hp), and a second-order all-pass for the excess delay T of the
poles beyond the band. The output is vd - k3·vd³ through rout and cout on
each side about vocm, and each input has Rcm to a floating common-mode node
and cin to ground.

.. include:: datasheet/model_cards.rst

The agreement with the transistors at 100 MHz, and the model's own gain and
HD3, are rows of the electrical characteristics. Records too long for CI
(HD3 from 50 to 600 mVppd at every corner, and an eye over one whole PRBS15
period) are made on this model by ``make model-records`` and kept, with the
commit that made them, in the "Model records" document beside this one. Over
one PRBS15 period the model's eye opened 219.5 mV (ss_hot) to 233.2 mV
(ff_cold). Those records were made on the model of the design before the
gain step and have not been remade since.

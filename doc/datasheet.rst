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
     - differential input, 1.2 V common mode from the front end, with 35 kΩ per side to the cell's common-mode node and 35 kΩ per side to the CMFB reference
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
   * - input common mode, from the front end (every row is met at 1.2 V, and no other value has been run)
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

Every figure below comes from one CI run, that of commit 26f502c on
2026-12-21 (``.ci/run`` on a clean clone, 61 min 10 s on 8 cores), in which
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
     - 17.26
     - 17.58
     - 17.79
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - bandwidth
     - -3 dB bandwidth, extracted cell
     - 537.7
     - 583.5
     - 636
     - MHz
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - flatness
     - largest deviation of the gain from its 50 MHz value between 1 and 300 MHz, extracted cell
     - 0.07157
     - 0.1276
     - 0.2556
     - dB
     - tt, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - hd3
     - third harmonic at 300 mVppd differential output and 100 MHz
     - -63.07
     - -60.57
     - -54.78
     - dBc
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - psrr
     - supply to differential output rejection at 10 MHz, output-referred, every sample of fixed-seed mismatch
     - 46.35
     - 59.11
     - 115.9
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, 20 mismatch samples at each
     - extracted
   * - power
     - supply power, taken from a settled transient
     - 9.538
     - 12.51
     - 15.21
     - mW
     - tt, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - model
     - gain of the Verilog-A model less that of the extracted transistors, at 100 MHz
     - -0.0508
     - -0.021
     - -0.0026
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - eye
     - vertical eye opening for a 30 mVppd, 1 Gb/s PRBS7 from the 100 ohm source
     - 225.2
     - 225.2
     - 225.2
     - mV
     - tt, 1.8 V, 27 °C
     - extracted
   * - pattern_gain
     - transient gain on the settled bits of the 1 Gb/s PRBS7
     - 17.06
     - 17.57
     - 17.82
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - fvf_pm
     - phase margin of the flipped-voltage-follower loops, differential and common mode, both cells
     - 69.22
     - 71.43
     - 73.73
     - deg
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - cmfb_pm
     - phase margin of the common-mode feedback loops of both cells
     - 65.15
     - 69.41
     - 73.89
     - deg
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - startup
     - gain after a supply ramp from 0 V with every node at 0 V, and again after en is cycled
     - 17.02
     - 17.6
     - 17.89
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - noise
     - input-referred noise of the amplifier alone at 10 MHz, from .noise (stretch)
     - 9.609
     - 9.609
     - 9.609
     - nV/rtHz
     - tt, 1.8 V, 27 °C
     - extracted
   * - logic_bench
     - failed checks of the control logic's self-checking testbench
     -
     -
     -
     - count
     - no figure in this run
     -
   * - logic_reset
     - outputs of the control logic left unknown (X or Z) after reset
     -
     -
     -
     - count
     - no figure in this run
     -
   * - flow_routing
     - detailed-routing and antenna violations of the control logic routed by the kit's stock OpenROAD flow
     -
     -
     -
     - count
     - no figure in this run
     -
   * - flow_setup
     - worst setup slack of the routed control logic over the slow and fast Liberty corners, with a 5 % derate
     -
     -
     -
     - ns
     - no figure in this run
     -
   * - flow_hold
     - worst hold slack of the routed control logic over the slow and fast Liberty corners, with a 5 % derate
     -
     -
     -
     - ns
     - no figure in this run
     -
   * - model_gain
     - differential gain of the fitted model at 50 MHz in the lane's source and load
     - 17.25
     - 17.58
     - 17.79
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_hd3
     - third harmonic of the fitted model at 300 mVppd differential output and 100 MHz
     - -63.34
     - -60.99
     - -55.19
     - dBc
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - gain_step
     - the step between neighbouring gain codes that lies furthest from 3 dB, codes 0 to 6
     - 2.712
     - 3.26
     - 3.267
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - code_gain
     - gain at 50 MHz less 3 x code dB, at the code where it is largest, codes 0 to 6
     - -0.7421
     - -0.4156
     - 0.4046
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - code_gain_range
     - gain at 50 MHz less 3 x code dB at both ends of the supply and temperature range, at every corner, codes 0 to 6
     - -1.292
     -
     - 0.4642
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - undriven_gain
     - differential gain at 50 MHz with every select pin of cell 1 open, left to the cell's own pull-downs
     - 17.58
     -
     - 17.58
     - dB
     - tt, 1.8 V, 27 °C, undriven 1
     - extracted
   * - dc_headroom
     - least VDS - VDSAT of the signal-path devices of both cells at the operating point
     - 187.6
     - 244.5
     - 274.3
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - follower_headroom
     - least VDS - VDSAT of cell 2's M1 to M4 at the operating point
     - 198.5
     - 252.8
     - 280.6
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - cmfb_headroom
     - least VDS - VDSAT of the CMFB pair and tail in both cells
     - 160.1
     - 229.6
     - 278.5
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - mirror_vds
     - largest VDS7 - VDS3 (and VDS8 - VDS4) in both cells
     - 6.26
     - 8.23
     - 10.81
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - common_mode
     - largest output common mode less input common mode of a cell
     - 2.8
     - 4.95
     - 9.01
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - sink_headroom
     - least VDS - VDSAT of the cascodes of the two cell sinks, whose pins sit a regular-VT diode below vdd
     - 222.2
     - 317.6
     - 409.9
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - psrr_nominal
     - supply to differential output rejection at 10 MHz without mismatch, so that a systematic path shows apart from offset
     - 64.61
     - 74.58
     - 78.54
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - bandwidth_mismatch
     - -3 dB bandwidth, extracted cell, every sample of fixed-seed mismatch
     - 531.7
     -
     - 546.9
     - MHz
     - ss_hot, 1.71 V, 85 °C, 20 mismatch samples
     - extracted
   * - gain_range
     - differential gain at 50 MHz at both ends of the supply and temperature range, at every corner
     - 16.71
     -
     - 17.92
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - dc_headroom_low_supply
     - least VDS - VDSAT of the signal-path devices of both cells at the operating point, at 1.71 V
     - 185.9
     -
     - 268.6
     - mV
     - ff_cold, ff_hot, 1.71 V, -40 to 85 °C
     - extracted
   * - signal_headroom_low_supply
     - least VDS - VDSAT of the signal-path devices over 10 settled periods at 300 mVppd, at 1.71 V
     - 138.4
     -
     - 221
     - mV
     - ff_cold, ff_hot, 1.71 V, -40 to 85 °C
     - extracted
   * - signal_headroom
     - least VDS - VDSAT of the signal-path devices over 10 settled periods at 300 mVppd
     - 142.1
     - 197.6
     - 226.6
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - hd3_swing
     - output swing of the hd3 bench, which the HD3 row is taken at
     - 299.5
     - 299.8
     - 299.9
     - mVppd
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - iref_settled
     - reference current after each start-up event against its value at the end of the run
     - 0.0001943
     - 0.1243
     - 1.601
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - injector_off
     - start-up path current once running, as a share of the reference current
     - 3.227e-09
     - 1.308e-06
     - 3.84e-05
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - enable_off
     - supply current with en low
     - 0.01891
     - 0.02552
     - 0.04215
     - uA
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - sink_match
     - magnitude of the difference between the two cell sinks, every sample of fixed-seed mismatch
     - 8.539e-05
     - 0.1531
     - 0.7032
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, 20 mismatch samples at each
     - schematic
   * - sink_line
     - sink current change from 1.71 to 1.89 V
     - 0.08005
     - 0.1095
     - 0.1542
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - schematic
   * - sink_compliance
     - sink current change over 0.5 to 1.4 V on its pin
     - 0.1557
     - 0.1637
     - 0.2579
     - %
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - schematic
   * - servo_pm
     - phase margin of the offset servo loop, broken at the gates of its sense pair
     - 76.4
     - 80.84
     - 83.85
     - deg
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - servo_corner
     - low-frequency -3 dB corner of the gain that the offset servo sets
     - 12.11
     - 19.82
     - 32.28
     - kHz
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - servo_tail
     - VDS - VDSAT of the servo's tail sink at the operating point
     - 148.1
     - 334.4
     - 457.5
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - extracted
   * - servo_range
     - how far the servo's trim pair is switched, (I1 - I2) / (I1 + I2), every sample of fixed-seed mismatch
     - 0.002
     - 0.0425
     - 0.427
     -
     - tt, ss_cold, 1.71 to 1.8 V, -40 to 27 °C, 20 mismatch samples at each
     - extracted
   * - settling
     - differential output offset 60 us after a 1 us supply ramp from 0 V and 60 us after en returns from 40 us low, every sample of fixed-seed mismatch
     - 0.005327
     - 0.4345
     - 1.454
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, 20 mismatch samples at each
     - extracted
   * - offset
     - differential output offset, every sample of fixed-seed mismatch
     - 0.05
     - 0.43
     - 1.23
     - mV
     - tt, 1.8 V, 27 °C, 20 mismatch samples
     - extracted
   * - eye_about_zero
     - vertical eye opening about 0 V, every sample of fixed-seed mismatch
     - 222
     - 224.8
     - 227.1
     - mV
     - tt, 1.8 V, 27 °C, 20 mismatch samples
     - extracted
   * - hd3_mismatch
     - third harmonic at 300 mVppd and 100 MHz, every sample of fixed-seed mismatch
     - -61.56
     - -60.66
     - -60.13
     - dBc
     - tt, 1.8 V, 27 °C, 20 mismatch samples
     - extracted
   * - bandwidth_codes
     - -3 dB bandwidth at gain codes 0 to 5, extracted cell
     - 541.1
     -
     - 782.8
     - MHz
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, code 0, 1, 2, 3, 4, 5
     - extracted
   * - bandwidth_mismatch_code0
     - -3 dB bandwidth at gain code 0, every sample of fixed-seed mismatch
     - 603.6
     -
     - 620.2
     - MHz
     - ss_hot, 1.71 V, 85 °C, code 0, 20 mismatch samples
     - extracted
   * - flatness_codes
     - largest deviation of the gain from its 50 MHz value between 1 and 300 MHz at gain codes 0 and 2, extracted cell
     - 0.1937
     -
     - 0.3945
     - dB
     - tt, 1.71 to 1.89 V, -40 to 85 °C, code 0, 2
     - extracted
   * - hd3_codes
     - third harmonic at 300 mVppd differential output and 100 MHz at gain codes 0 and 2, where the input swing is largest
     - -60.83
     -
     - -52.87
     - dBc
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, code 0, 2
     - extracted
   * - signal_headroom_codes
     - least VDS - VDSAT of the signal-path devices over 10 settled periods at 300 mVppd output, at gain codes 0 and 2
     - 99.86
     -
     - 226.4
     - mV
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, code 0, 2
     - extracted
   * - hd3_swing_codes
     - output swing of the hd3 bench at gain codes 0 and 2
     - 299.6
     -
     - 301.4
     - mVppd
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, code 0, 2
     - extracted
   * - psrr_code0
     - supply to differential output rejection at 10 MHz at gain code 0, every sample of fixed-seed mismatch
     - 54.9
     -
     - 66.33
     - dB
     - tt, 1.8 V, 27 °C, code 0, 20 mismatch samples
     - extracted
   * - psrr_nominal_code0
     - supply to differential output rejection at 10 MHz at gain code 0, without mismatch
     - 70.16
     -
     - 70.16
     - dB
     - tt, 1.8 V, 27 °C, code 0
     - extracted
   * - offset_code0
     - differential output offset at gain code 0, every sample of fixed-seed mismatch
     - 0.06
     -
     - 1.26
     - mV
     - tt, 1.8 V, 27 °C, code 0, 20 mismatch samples
     - extracted
   * - fvf_pm_codes
     - phase margin of the flipped-voltage-follower loops at gain codes 0 and 2, where Rs is the whole ladder
     - 69.19
     -
     - 73.7
     - deg
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, code 0, 2
     - extracted
   * - cmfb_pm_codes
     - phase margin of the common-mode feedback loops of both cells at gain codes 0 and 2, broken at the sense device's gate
     - 65.15
     -
     - 74.38
     - deg
     - every corner, 1.71 to 1.89 V, -40 to 85 °C, code 0, 2
     - extracted
   * - model_code0
     - gain of the Verilog-A model less that of the extracted transistors at 100 MHz, at gain code 0
     - -0.0436
     - -0.0286
     - -0.0153
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_gain_code0
     - differential gain of the fitted model at 50 MHz at gain code 0
     - -0.419
     - -0.177
     - -0.054
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_code1
     - gain of the Verilog-A model less that of the extracted transistors at 100 MHz, at gain code 1
     - -0.0444
     - -0.0291
     - -0.0152
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_gain_code1
     - differential gain of the fitted model at 50 MHz at gain code 1
     - 2.833
     - 3.083
     - 3.213
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_code2
     - gain of the Verilog-A model less that of the extracted transistors at 100 MHz, at gain code 2
     - -0.0447
     - -0.0291
     - -0.0146
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_gain_code2
     - differential gain of the fitted model at 50 MHz at gain code 2
     - 6.042
     - 6.299
     - 6.431
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_code3
     - gain of the Verilog-A model less that of the extracted transistors at 100 MHz, at gain code 3
     - -0.0306
     - -0.0174
     - -0.0059
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_gain_code3
     - differential gain of the fitted model at 50 MHz at gain code 3
     - 8.797
     - 9.096
     - 9.27
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_code4
     - gain of the Verilog-A model less that of the extracted transistors at 100 MHz, at gain code 4
     - -0.0209
     - -0.01
     - -0.0003
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_gain_code4
     - differential gain of the fitted model at 50 MHz at gain code 4
     - 11.53
     - 11.84
     - 12.04
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_code5
     - gain of the Verilog-A model less that of the extracted transistors at 100 MHz, at gain code 5
     - -0.0212
     - -0.0085
     - 0.0016
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model
   * - model_gain_code5
     - differential gain of the fitted model at 50 MHz at gain code 5
     - 14.46
     - 14.79
     - 14.99
     - dB
     - every corner, 1.71 to 1.89 V, -40 to 85 °C
     - model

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
every corner. Near 400 kHz it falls to 34.9 dB (ff_hot) to 38.4 dB (ss_cold),
and near 400 MHz to 31.8 to 32.7 dB.

.. image:: datasheet/psrr.png

Input-referred noise of the amplifier alone (the source resistors are
noiseless), at tt. The stretch row of 6 nV/√Hz at 10 MHz is not met.

.. image:: datasheet/noise.png

.. include:: datasheet/noise_contributors.rst

Start-up and servo settling: the differential output after a 1 µs supply
ramp from 0 V and after an en cycle, at the five corners.

.. image:: datasheet/settling.png

The settling row reads the output offset 60 µs after the ramp and 60 µs
after en returns. In the CI run it was at most 1.45 mV over 20 samples at
each corner (ss_cold, sample 18), against 5 mV. On the design before the gain
step and the bias redesign, the slowest sample settled to within 1 mV of its
final offset in 54.8 µs after the ramp (ss_hot) and 21.9 µs after en
(ss_cold), in reruns of the sign-off's settling decks with 200 µs holds
(design notes, Servo settling). Those reruns were not repeated on this
design.

Layout
------

The unit cell is 102.4 µm by 150.5 µm (15,423 µm² by signoff's figure). The picture was made by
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

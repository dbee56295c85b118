Design review
=============

The plan of the post-amplifier was reviewed before any design work by
reviewers who had no part in it, and a second time later by reading the plan
and the specification. The table keeps every case that held, with the fix now
in the design and the check that covers it. Rows are named as in
``signoff/postamp.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Gain budget without the output conductance, the M3/M7 drain-voltage
       difference and the loading of Rcm: about 14.8 dB at tt and a 3 dB
       spread over corners.
     - high
     - NMOS cascodes on M7/M8 whose gates take the input common mode, so
       their sources sit at VY; M11/M12 share the followers' isolated wells.
       Loads at gm/ID 8 and gm/gds near 40, with VDSAT near 0.21 V so their
       ro holds at 1.71 V. Rcm of 35 kΩ of
       0.35 µm poly per side. Resistor ratio (RL of 8 units, Rs of 5) set
       from the effective load.
     - ``gain`` at five corners; op bench prints gds of M7 to M10;
       ``mirror_vds``
   * - 2
     - HD3 budgeted at the typical current and at DC headroom only; at
       ss_cold the current falls and at ff_hot the followers lose margin at
       the signal peak.
     - high
     - Cascoded, VDS-matched mirror; cell 2's M1 to M4 aim for 100 mV at DC;
       headroom judged over the settled periods of the hd3 transient.
     - ``hd3`` at five corners and under mismatch (``hd3_mismatch``);
       ``signal_headroom``; ``follower_headroom``
   * - 3
     - PSRR margin near zero: supply reaches the FVF and the loads in common
       mode and mismatch converts it.
     - medium
     - Self-cascoded Ib sources, load gates and CMFB output referred to vdd,
       an RC filter on the bias sinks' gates, loads kept off the triode edge,
       and the offset servo (case O1), since the conversion followed each
       sample's DC offset.
     - ``psrr`` with 20 samples at five corners; the run with mismatch on
       the mirror array alone is in the design notes
   * - 4
     - Start-up judged by gain only, and en fighting the start-up path.
     - medium
     - en gates the injectors and pulls the reference gates to their rails;
       a 100 µs ramp that couples too little charge to start the reference.
     - ``startup`` at five corners: ``iref_settled``, ``injector_off``,
       ``enable_off``
   * - 5
     - Loop probe placed in the shared cell, acting in both cells at once;
       moving every gate on the CMFB net opens its diode.
     - medium
     - The loop benches write a renamed, probed copy of the cell, used in one
       position per run; only MOSFET gates on the broken net move, and
       diode-connected devices stay. The CMFB loop breaks at its sense gate,
       because the Miller capacitor straddled a break at vcmfb.
     - ``fvf_pm``, ``cmfb_pm`` and ``cmfb_pm_codes``; tests/test_measure_probe.py
       and tests/test_measure_bench.py (analytic 60° and 90° loops, and a
       Miller capacitor across the old break)
   * - 6
     - The model's agreement row cannot see a circuit slip that moves model
       and transistors together.
     - medium
     - The model bench prints the fitted model's own gain at 50 MHz and HD3
       at 300 mVppd, held by own rows at the specification's limits; the
       second circuit fault (M3/M4 with four fingers) aims at the gain row.
     - ``model_gain``, ``model_hd3``; the fault tests/faults/fvf_fingers.patch
       fails ``model_gain`` while ``model`` passes
   * - 7
     - CPU budget counted runs, not their lengths.
     - medium
     - Every transient has a stated length (eye 150 ns, hd3 120 ns, startup
       48 µs and 104 µs, power 2 µs, op 400 µs for the offset servo).
     - run times in the design notes, under Run times
   * - 8
     - A PMOS CMFB pair has no room at a 1.2 V input.
     - medium
     - NMOS pair and tail, low-VT PMOS diode loads scaled from the output
       loads.
     - ``cmfb_headroom``; ``common_mode``
   * - 9
     - Headroom judged at DC only.
     - medium
     - Least VDS - VDSAT over the settled hd3 periods.
     - ``signal_headroom``
   * - 10
     - Rcm in RL's unit filled the area and loaded cell 1.
     - medium
     - Rcm is narrow high-resistance poly (0.35 µm by 34 µm per side).
     - ``bandwidth``; the cell's area comes with the layout
   * - 11
     - gm of the K = 4 reference stated as 2/Rb.
     - low
     - Text corrected to 1/Rb.
     - none needed

Second review: corners, layout and the extracted cell
-----------------------------------------------------

After the first circuit, the plan was read again for its corners, its layout
and the extracted cell, by hand calculation and from the first circuit's
sign-off records. Cases 16 and 17 were found by the crossed-corner runs
rather than by the reader.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - One device per finger in the extracted cell: the startup bench at
       ff_hot took 11 min 32 s on a finger-split copy of the schematic
       against 2 min 25 s.
     - high
     - The sign-off simulates the project's own netlist, signoff's
       extraction with each device's fingers folded back into one
       multi-finger device and every capacitor kept
       (``layout/fold.py``, built by ``make layout``).
     - tests/test_layout_fold.py; the run times in the design notes
   * - 13
     - Gain margin taken at the five corners only: 16.90 dB at tt, 85 °C,
       1.71 V and 16.35 dB at ff, 85 °C, 1.71 V, because the loads and the
       upper Ib sources sat near the triode edge at 1.71 V.
     - medium
     - RL and Rs at half the impedance and the same ratio, a lower X node
       (wider, shorter mirror), wider followers, and Ib sources whose upper
       half is regular-VT with a wide low-VT lower half. The gain now spans
       about 1 dB over every crossing (design notes, Crossed corners).
     - ``gain_range`` (1.71 and 1.89 V, -40 and 85 °C at every corner);
       ``make crossed-study``
   * - 14
     - The followers' p-well to deep n-well junction on Y, about 116 fF a
       side with M1 and M11 in one island, pulls the Cs zero down and adds
       about 0.4 dB at 300 MHz.
     - medium
     - M11/M12 in islands of their own tied to dp/dn (C D A B B A D C), so
       Y carries only the followers' islands; Cs tuned on the extracted
       cell.
     - one-off run with the kit's junction on yp and yn, flatness in the
       design notes
   * - 15
     - A B B A groups mirrored about the axis let the outp bus cross the N
       half, 10 to 15 fF more on outp than on outn.
     - low
     - Matched groups are common-centroid with mirrored trunks and buses cut
       to their own straps.
     - ``lvs``; outp and outn from the extraction within 5 % (design notes)
   * - 16
     - fs, 1.89 V, 85 °C, res and cap low: cell 2's M3/M4 kept 50 mV at DC
       and 2.75 mV under signal, the CMFB tail 4 mV.
     - medium
     - Wider followers lift Y, a wider and shorter mirror lowers X, and a
       low-VT CMFB pair lifts the tail.
     - rerun at that crossing, figures in the design notes; ``gain_range``,
       ``dc_headroom_low_supply``
   * - 17
     - ff, 1.71 V, 85 °C: cell 2's M5B/M6B kept 56 mV at DC and 28.5 mV
       under signal.
     - medium
     - Lower X node and the regular-VT upper half of the Ib sources, which
       sits well in saturation over a triode lower half.
     - ``signal_headroom_low_supply`` and ``dc_headroom_low_supply`` (1.71 V
       at the fast corners)

Found while designing
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - DC offset from mirror mismatch: a 60 µA error in cell 1 gives about
       135 mV at the output, against ±119 mV of signal at 30 mVppd in, and
       no row sees it.
     - high
     - Offset servo around both cells (an architecture change, reviewed
       below); output-offset budget of 5 mV in every mismatch sample. Source
       resistors in the ratio N:1 under the mirror stay.
     - ``offset``, ``eye_about_zero``, ``hd3_mismatch``, each with 20
       samples at tt


Offset servo
------------

The servo was reviewed by a reviewer who had no part in its design, with the
specification, the plan and the netlists. Each case was shown with numbers
from ngspice runs on the project's decks.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - At ss_cold the servo's cascoded tail sink kept 44 mV against 110 mV
       of VDSAT, because Gm2's gates follow a vdd-referred node; the sink
       passed supply ripple that Gm2 split by its trim, and sample 6
       rejected 33.6 dB.
     - high
     - Wider, lower-VGS Gm2 pair and an uncascoded servo sink.
     - ``psrr`` (20 samples at five corners); ``servo_tail``
   * - S2
     - The servo settles in up to 141 µs after power-up or en (sample 6 at
       ss_hot), and no row judges it; a servo that never settled again after
       en would pass every row.
     - medium
     - A settling bench reads the offset 60 µs after the supply ramp and
       after en returns; with the doubled trim stage the slowest sample
       settles in 54.8 µs after the ramp and 21.9 µs after en.
     - ``settling`` (20 samples at five corners)
   * - S3
     - The trim range at ss_cold covers about 65 mV of open-loop offset, so
       sample 6 used 68 % of it, and no row sees the margin.
     - low
     - Row on how far the trim pair is switched, at most 0.7 in every
       sample at tt and ss_cold.
     - ``servo_range``

Corner fix
----------

The changes for the crossed corners (lower-impedance RL and Rs, a wider
mirror and followers, self-cascoded Ib sources with a regular-VT upper half,
a low-VT CMFB pair, keepers on X, en-low pull-ups on the sink pins and a
doubled servo trim stage) were reviewed by a reviewer who had no part in
them, with the specification, the plan, the earlier review and the diff of
the netlists. Each case was shown with ngspice runs on the project's benches
(schematic, fixed seeds) on the reviewed commit, 9d28745.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Supply rejection in the worst of 20 samples fell from 39.1 dB to
       36.7 dB (ss_cold, sample 14), and to 41.2 dB at tt without mismatch.
       The servo's integrator output and its diode node differ by 7.9 mV per
       volt of supply at 10 MHz, and the doubled trim pair passed that into
       midp and midn.
     - medium
     - Matched RC filters (500 kΩ of narrow poly into the gate capacitance)
       on the trim pair's gates. In the reviewer's trial: 62.8 dB at tt
       without mismatch, 44.1 dB in the worst of 100 samples, servo margin
       76.2°.
     - ``psrr`` (20 samples, five corners); new row ``psrr_nominal``
       (without mismatch, at least 50 dB); ``servo_pm``
   * - C2
     - The cell's wire-load estimates were removed before the drawn cell was
       simulated: 17 MHz of bandwidth and 0.07 dB of flatness unaccounted
       for at that commit.
     - low
     - The drawn cell and its folded extraction landed with the same
       configuration, so every row is now judged with the extracted wiring.
     - ``bandwidth``, ``flatness`` on the extracted cell
   * - C3
     - The bias bench loaded the sinks with a low-VT diode and swept from
       0.5 V, while the sink pins now sit a regular-VT composite diode below
       vdd: 0.52 V at ss_cold and 0.45 V at the coldest, slowest crossing.
     - low
     - The bench now loads the cell sinks with a copy of the cell's reference
       diode. The sweep stays at 0.5 to 1.4 V, because a start at 0.4 V also
       binds at ff_hot, where the pin sits far higher; the sink's cascode at
       its real pin voltage is judged by its own row.
     - ``sink_line``, ``sink_compliance``; ``sink_headroom`` (op, five
       corners); sink margin in the crossed-corner study
   * - C4
     - The gain is not centred: 17.28 to 18.28 dB over the crossings, a
       centre of 17.78 dB, 0.02 dB under the plan's 18 ± 0.7 dB.
     - low
     - None. The limits keep 0.78 dB on each side, and with like units the
       next ratio that raises the gain by about 0.2 dB needs some 40 strips
       or a higher impedance level, which brings back the loads' share.
     - ``gain_range``; ``make crossed-study``
   * - C5
     - The power bench averaged 1 to 2 µs after its ramp, before the
       reference settles at -40 °C (5.37 mW read, 8.97 mW settled); not
       caused by the change, and the worst case at 85 °C did settle.
     - low
     - The bench runs 10 µs and averages the last microsecond.
     - ``power``

The reviewer also found sound: DC headroom at every corner and crossing,
phase margins, HD3 (-54.5 dBc worst, about 10 dB worse than before because
the signal current doubled against Ib), start-up at five corners and six
crossings, the servo's recovery after an en cycle, the keepers' effect on
start-up and offset, and the netlists' junction areas.

Third review: gain step and control logic
-----------------------------------------

Before the gain step was designed, its plan and the control logic's were read
by two reviewers who had no part in them, one hunting faults in ordinary
operation and against the budgets, the other at limits, errors and mode
changes, by hand calculation from the netlists and the kit's model files. No
simulation was run for the review. Findings 24 and 25 belong to the control
logic, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - A 40-unit Rs ladder cannot stay flat: at code 0 Rs of 4 kΩ allows
       about 74 fF across Rs, while the Y nodes, the string and the open
       outer switch put about 100 fF there, so the zero falls to about
       400 MHz and the flatness reaches 0.7 to 1 dB.
     - high
     - The ladder ends at 20 units (codes 6 to 2). Codes 1 and 0 steer 3 of
       21 and then 6 of 24 cascode fingers of each side to the opposite
       output, which hangs nothing across Rs and keeps each output's 24
       fingers of drain. Cs is split into a fixed part and four switched
       sections. A capacitance budget at every code is in the design notes.
     - ``flatness``, ``flatness_codes``, ``bandwidth``, ``bandwidth_codes``
   * - 19
     - The switch on-resistance was budgeted at ss_cold and in one cell,
       while it is highest at ss_hot and cell 2 has a closed switch too:
       the 18 dB gain would fall by about 0.58 dB.
     - medium
     - The series switch is sized at ss_hot and 1.71 V, both cells are
       counted against the gain rows, and the switches sit in isolated
       p-wells tied to the string's centre.
     - ``gain``, ``gain_range`` at code 6; the gain rows at every code
   * - 20
     - Odd unit counts cannot sit symmetrically about the centre: a closed
       switch off the centre passes its gate capacitance's supply current
       differentially, and psrr_nominal falls from 66 to about 47 dB.
     - medium
     - Half units (four strips in parallel) put every tap pair symmetric
       about the centre.
     - ``psrr_nominal``, ``psrr_nominal_code0``
   * - 21
     - Added area over budget: 35 more units and poly holding resistors
       would take 24 to 68 % of the cell.
     - medium
     - The shorter ladder of finding 18 and MOS holding devices of finding
       22.
     - the drawn cell's area in signoff's figures
   * - 22
     - No poly resistor can hold an open Cs section: 100 kΩ shunts Rs in the
       band, 1 MΩ hangs about 75 fF at each end.
     - medium
     - Each inner node is held by a minimum NMOS held off, about 1 GΩ of
       leakage and 1 fF, to the string's centre.
     - ``flatness_codes``; the ac sweep from 100 Hz
   * - 23
     - An undriven select bus gives 0 dB.
     - low
     - The lines are active low at the cell, each through an inverter on
       vdd with a weak pull-down at its input, so an open pin gives 18 dB.
     - ``gain_undriven``
   * - 24
     - A write of 7 steps to a dead code or never settles, and 6 − 7 wraps.
     - low
     - Not built yet: the control logic clamps 7 to 6 at the write.
     - the logic testbench, not built yet
   * - 25
     - Reset in operation bypasses the soft step: an 18 dB step and about
       15 mV of offset from code 0.
     - low
     - Not built yet: rst_n is a power-on reset, and a running lane writes 6.
     - the reset test and the offset-after-step row, not built yet
   * - 26
     - The CPU budget left out most new runs, so CI would take 29 to 42
       minutes.
     - medium
     - The per-code gains come from one run through every code (steps
       bench, one point at 50 MHz a code) and from one ac run a code inside
       the model bench, the noise at every code from the noise bench's own
       run, the flatness at the inner codes is left to ``make
       flatness-codes``, and the hd3 and model transients take a 10 ps step.
     - CI time and the slowest run, in the README's results

Cases of the gain step's work
-----------------------------

These came from one-off runs on the cell before the gain step and from the
extraction of the drawn gain step, outside the review.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - At ss_hot 3 of 20 mismatch samples fell under 500 MHz (484.7 MHz
       worst), because the constant-gm reference held only 86 to 107 mV
       across its resistor and its pair's threshold mismatch moved every
       current.
     - high
     - Reference at K = 16 with a long pair and PMOS mirror, 148 mV across
       Rb at tt, larger sinks, and 10 % more current for the gain step.
     - ``bandwidth_mismatch``, ``bandwidth_mismatch_code0``
   * - G2
     - ``sink_match`` ran without mismatch, so its two identical sinks could
       not disagree.
     - medium
     - The row takes 20 samples at every corner.
     - ``sink_match``
   * - G3
     - The first drawn gain step lost its bandwidth and flatness on the
       extraction: 457 MHz at ss_hot and 0.88 dB of droop at tt at code 6.
     - high
     - Cs retuned on the extraction (design notes, Gain step), with the open
       sections' load on Y kept small at the low codes.
     - ``bandwidth``, ``bandwidth_codes``, ``flatness``, ``flatness_codes``
   * - G4
     - Each of cell 1's outputs carries about 15 fF more than before the gain
       step, against the plan's 10 fF, and Rs·C at codes 2 to 0 is 1.17 times
       code 6's, against 1.10.
     - low
     - None yet: the bandwidth and flatness rows hold with them; both stand
       in ``signoff/pending`` as budgets missed.
     - the extracted capacitance tables in the design notes

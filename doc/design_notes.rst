Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures name the run that gave them. "Dev run" means a one-off ngspice run
outside the sign-off, on the models of the named corner, and "signoff sim"
means ``signoff sim signoff/postamp.toml BENCH --corner CORNER``.

FVF headroom window
-------------------

The plan expected the follower bound (M1 saturated, ``VGS3 + Vd + VTH1 >=
1.2 V``) to bind at ff_hot and wanted source resistors under M3 and M7 to open
the window. The gm/ID tables (``sizing/cell.py``) show the opposite. The kit's
NMOS threshold with 0.4 V of source bias is 0.7 to 0.8 V, so M1 keeps 0.3 to
0.4 V of margin at every corner without any drop, and the bound that binds is
the one on M3, ``VY - Vd >= VDSAT3`` with ``VY = 1.2 V - VGS1``. With M1 on the
substrate, VY sat near 0.38 V at tt and M3 kept 0.16 to 0.2 V.

Fix: M1 and M2 sit in an isolated p-well (deep n-well in layout) with the body
tied to their own Y node, which lowers VGS1 by about 80 mV and lifts VY to
0.455 V at tt. The source resistors are kept, at 0.1 V, for matching rather
than headroom (see Offset below). ``sizing/cell.py`` prints the window at the
five corners; the least M3 margin in the tables is 93 mV at ff_hot.

Follower gain lost to the body effect
-------------------------------------

The first cell gave 7.7 dB instead of 9 dB (dev run, tt, one cell into the
limiting-stage load). Y followed the input by only 0.80. The cause was the
body effect of M1, a source follower with its body at vss, whose gain is
``gm / (gm + gmb)`` ≈ 0.82. A longer M1 (0.15 to 0.35 µm, for gm/gds near 50)
only moved it to 0.82. The isolated p-well above fixed it: Y now follows by
0.965 and one cell gives 9.1 dB. The cascodes M11 and M12 share the well of
M1 and M2 on their side, so they keep the same VGS as the followers and VDS7
stays within 5 mV of VDS3.

CMFB pair without headroom on regular-VT loads
----------------------------------------------

The CMFB amplifier's diode load is scaled from the output loads, so its output
sits at their gate voltage. With pfet_01v8 loads (a threshold of about -1.0 V, -1.3 V
at ss_cold) that node falls to 0.3 to 0.45 V at ss_cold, below the drain voltage
that the NMOS pair needs with its gates at 1.2 V. The loads and the CMFB diodes
are pfet_01v8_lvt, which puts the diode node near 1.0 V. (The Ib sources were
low-VT too; their upper half is now regular-VT, see Crossed corners.)

Longer loads cost bandwidth
---------------------------

To cut the supply current that reaches the outputs through gds of M9 and M10,
the loads were tried at L = 2 µm (W = 720 µm). PSRR improved by only 2 dB
(34.9 dB worst of 20 samples at tt, signoff sim psrr) while the bandwidth fell
to 628 MHz and flatness to 1.6 dB (signoff sim ac, tt), so the loads went back
to L = 1 µm.

Supply rejection limited by offset
----------------------------------

The first cut gave 32.7 dB in the worst of 20 samples at tt (signoff sim psrr),
against the 35 dB of the specification. Dev runs that kept mismatch on one
group of devices at a time (the others made mismatch-free through the kit's
``mult`` mismatch parameter) showed that the loss follows the DC output offset
of each sample, not one device: a sample with 44 mV of offset rejects 31 dB,
one with 3 mV rejects 54 dB. The offset unbalances the two halves, and the
supply current that the PMOS sources pass in common mode (130 µA/V per side at
10 MHz) then reaches the outputs differentially.

Source resistors (0.1 V) under M3/M4 and M7/M8 in the ratio N:1 were added to
cut the mirror's share of the offset by ``1 + gm Rd``. As single 200 Ω units
they made it worse (30.8 dB): a lone unit of res_high_po mismatches by about
1 % (head and body terms of the kit's mismatch model), which at 0.1 V adds more
offset than it removes. As 2 x 2 arrays of units they give 31.4 dB worst and
cut the offset sigma from 22.7 mV to 17.6 mV (dev runs on the 20 sign-off
seeds). A 1 pF capacitor from the PMOS bias line to vdd did not help (30.6 dB)
and was removed.

Two causes were then found in dev runs with ammeters in the cells (tt, no
mismatch, 10 MHz):

* The bias block's sinks passed 18 µA per volt of supply ripple, 36 % of their
  current, because the sink gates followed the reference core's supply
  coupling. Every cell current moved with it, 213 µA/V in each Ib source. An
  RC filter (100 kΩ of narrow poly, 2 pF of gate capacitance, pole near
  0.8 MHz) on the sink gates cuts the ripple to 1.7 µA/V and the Ib source's
  share to 71 µA/V. The worst sample barely moved, so this was not what
  converts the ripple.
* With mismatch kept on the loads alone, ss_hot reached 31.7 dB. At 1.71 V and
  85 °C the loads had only 0.2 V above VDSAT, where their gds rises steeply with
  VSD, so an output offset unbalances the two gds and turns common-mode supply
  current into a differential one. The loads now run at gm/ID 8 (720 µm by
  1 µm, VDSAT near 0.21 V). With that, tt meets 35 dB (35.5 dB worst of 20)
  and ss_hot improves from 26.7 dB to 30.9 dB (signoff sim psrr at each). Cs went to 300 fF and the CMFB
  Miller capacitor to 410 fF to restore flatness (0.23 dB worst at tt, signoff
  sim ac) and the CMFB margin (64.5° at ff_cold, signoff sim cmfb_loop).

With mismatch on the mirror array (M3, M4, M7, M8) alone, the worst of the 20
samples at tt rejects 46.3 dB (``make mirror-study``, before the offset servo),
so the mirror's share is not what limits the row. The offset servo below took
the row to 33.6 dB in its one failing sample, and the servo fix after it to a
pass at every corner (see signoff/pending and the README for the last run).

Offset servo
------------

The DC-coupled path kept up to 44 mV of output offset (worst of 20 samples at
tt), which closed the eye about zero to 138 mV and, through the loads, cost
supply rejection. A slow servo now senses outp and outn through 500 kΩ of poly
into a long NMOS pair (Gm1, 85 nA) with a stacked PMOS mirror, integrates on
4.5 pF between the mirror output and its diode node, and a second pair (Gm2,
fed by a third 50 µA sink) trims cell 1's outputs. It brought the worst offset
to 1.04 mV and the eye about zero to 224 mV (full sign-off run in the servo's
own work tree). Failures met while designing it, in dev runs and sign-off runs
of that tree:

* PMOS mirrors sourcing 1.5 times the trim into midp cost 13 MHz of bandwidth
  and cut the range at ss_cold to 57 mV. Gm2 now sinks through 2 µm cascodes.
* With Gm2 referenced to the diode node of weakly inverted loads, its input
  level spread from 0.96 to 1.63 V over corners and no cascode bias served
  both ff_hot and ss_cold. Stacked, more strongly inverted loads and a cascode
  bias that follows the tail node fixed it.
* With the integrating capacitor to ground, the integrator node started at
  0 V, the output swung to +90 mV for about 40 µs at power-up, and the mirror
  pole near crossover peaked the gain by 1 to 2 dB. The capacitor now sits
  between the integrator node and the diode node.
* A 2 MHz input pole lifted the gain at 1 MHz by 0.16 dB. A second pole near
  250 kHz (the sense resistors into 1.3 pF of gate) and a crossover of 15 kHz
  or less keep it under 0.05 dB.
* The servo's own offset was set by its mirror loads (1.5 mV sigma); stacking
  them to L = 40 µm brought the worst sample to about 1 mV.
* The taps' share of ib drifted when 0.42 µm taps faced 4 µm devices, and
  nfet_01v8_lvt fingers of 0.42 µm fail model binning under the sign-off's
  ngspice settings. Taps and Gm2 fingers now match.
* nfet_01v8 at W = 0.42 µm and L of 19 or 20 µm stops ngspice at the ss
  corners ("Pclm is not positive"); such devices are 0.5 µm wide.
* The trim sink lowered cell 1's output common mode by 5 to 6 mV and failed
  two headroom rows at ff_hot; a cascoded common-mode return gives back what
  Gm2 sinks.
* The eye bench's PRBS started at -15 mV, which the servo trimmed out as
  offset in the operating point. The bench now starts its input at 0 V.
* A review of the servo found that at ss_cold its cascoded tail sink was left
  with 44 mV across it against 110 mV of VDSAT, because Gm2's gates follow a
  vdd-referred node. The sink then passed 33.5 µA/V of supply ripple, Gm2
  split it by its trim, and sample 6 rejected only 33.6 dB. Gm2 is now 40 by
  0.5 µm (its VGS 0.1 V lower) and the servo's sink has no cascode; the tail
  keeps 163 mV above VDSAT at ss_cold (op bench, no mismatch), and psrr in the
  worst of 20 samples went to 40.0 dB at ss_cold and 39.4 dB at ss_hot
  (signoff sim psrr).

With the servo in place, the FVF loop bench failed at ff_hot: broken at cell
2's X nodes, the loop gain at 1 kHz was -3.8 - 686j, because the servo closes a
slow loop through cell 2's follower that swamps the FVF's own gain below about
100 kHz. The FVF and CMFB loops are now swept from 1 MHz, where the servo's
share is negligible; the servo's own loop is measured by its own bench.

The review also measured the settling of the servo in sample 6 (dev runs from
every node at 0 V, 1 µs ramp): 72 µs to within 1 mV at tt, 133 µs at ss_cold,
141 µs at ss_hot, 46 µs at ff_hot, and 132 µs after an en cycle at ss_cold.
Until then the output carries its open-loop offset. No row judges this time
yet; see signoff/pending.

Eye bench stalled on a stimulus corner
--------------------------------------

The first eye run stopped with "timestep too small" at 53.94 ns, on a corner
of the PRBS source whose ramps were 125 ps long and so ended on half
picoseconds. Neither gear integration nor a 10 kΩ gate resistor in the load
cured it. The ramps are now 100 ps long (80 ps from 10 to 90 %), so every
corner falls on a whole picosecond, and the run is clean.

HD3 bench amplitude
-------------------

The first hd3 runs stopped on "indexing a scalar": a one-point .ac sweep gives
a scalar, so ``gain[0]`` failed, the ``alter`` that sets the input for 300 mVppd
never ran, and the transient ran at the deck's default amplitude. The deck now
divides by the scalar itself, and the own row hd3_swing holds the output at
285 to 315 mVppd, so a wrong amplitude fails instead of passing quietly.

Planted fault
-------------

After Cs changed, the fault patch no longer applied (its three lines of context
held the old Cs line), and the fault check reported an error. The patch now
carries one line of context on each side of the mirror devices.

Start-up bench
--------------

``meas ... pp v(outp, outn)`` is not accepted by ngspice's measure; the bench
now measures named difference vectors. The supply current 4 to 5 µs after en
falls was still 1.29 µA at tt while the load gates discharged through leakage
(the static value is 5 nA in a dev .op with en low). en is now held low for
16 µs and the current is read over its last microsecond.

Bias reference
--------------

These were met while designing ``postamp_bias``, in dev runs at the five
corners.

* At ss_cold on the 100 µs ramp the first detector, which sensed ``vn`` alone
  with its pull-up gated by ``vnc``, switched the pull-up off while the core
  was still at picoamperes, because ``vnc`` rose early from the injected
  ``vp``. Cascoding the branch that sets ``vnc`` fixed it.
* After an en cycle at ss_cold the injector, then between ``vp`` and ``vn``,
  lost its gate drive when ``vn`` floated to 1.0 V, and the reference stayed
  off. The detector's pull-down is now a copy of XM1 and XM1C (scaled to a
  quarter of XM1, see Bandwidth under mismatch), so it trips only on real
  current, and two injectors pull ``vp`` and ``vpc`` to vss.
* With L = 0.5 µm cascodes at the edge of saturation the line regulation was
  0.6 %; L = 1 µm cascodes with 0.27 V across the mirror bring it to 0.2 %.
* XM4C left saturation at ff_hot, where the low-VT wide-swing diode has only
  about 0.27 V of threshold to spend; wider cascodes and the mirror's VSD
  fixed it.
* A regular-VT PMOS mirror, tried for more room in that diode, would not run
  at ss_cold and was dropped.

Bandwidth under mismatch
------------------------

The first reference (K = 4, a 2.5 by 1 µm unit, an 8 by 1 µm PMOS mirror)
held only about 86 mV across Rb at tt (``sizing/bias.py`` on commit 3e427be). The threshold mismatch of its pair (XM1
against the four XM2 units) and of the mirror (XM3/XM4) then moved the
reference current, the sinks copied it into both cells, and every gm moved
with it. At ss_hot 3 of 20 samples had less than 500 MHz of bandwidth
(484.7 MHz in sample 19 against 541.1 MHz without mismatch, signoff sim ac
--corner ss_hot --samples 20 on commit 3e427be). The gain, a ratio of
resistors, hardly moved. The bias bench on the same commit put the spread
(sigma) of a sink at 9.5 % of its current at ss_hot, and the two cell sinks
differed by up to 2.8 %, although sink_match passed because it ran without
mismatch.

A first-order model shows where the spread comes from. A threshold step d in
the pair moves the reference by d / D, with D = VRb + 1/(gm/ID)2 -
1/(gm/ID)1, which was only about 50 mV. An error e in the PMOS mirror moves
the current in XM1, and so in the sinks, by e (VRb + 1/(gm/ID)2) / D, which
was about 3e. On top of that come the sinks against XM1, (gm/ID) times their
threshold difference. ``sizing/bias.py`` prints these terms.

The fix works on all three:

* K = 16 puts 148 mV across Rb at tt (113 mV at ss_cold) and raises D to
  about 90 mV.
* The unit is 12 by 6 µm at gm/ID 9.4 (72 µm²), and XM2 is 16 such units. At
  a fixed gm/ID the current error of a mirror falls as 1/L, so the length,
  not the inversion level, buys the match.
* The PMOS mirror is 30 by 8 µm at gm/ID 6 (240 µm², a 0.6 % mirror error).
  XMPC at l = 1.5 µm keeps 0.35 V across it.
* The sinks are 5 and 10 units (360 and 720 µm²), and their gates form the
  supply filter's capacitor behind 10 kΩ. XCFN is gone.
* XMSTART and XMSTARTC are 0.42 by 2 µm (half the former length), and XMPD is a quarter
  of XM1, so the injectors stay on up to about 4 µA.

The sink current keeps its value at tt and its temperature behaviour (bias
bench, no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sink before (commit 3e427be)
     - Sink after (commit 5671c10)
   * - tt
     - 49.95 µA
     - 49.88 µA
   * - ss_cold
     - 34.92 µA
     - 34.77 µA
   * - ss_hot
     - 46.51 µA
     - 47.57 µA
   * - ff_cold
     - 51.65 µA
     - 51.23 µA
   * - ff_hot
     - 71.10 µA
     - 71.65 µA

Tries that failed on the way, all in signoff sim runs on the work tree
before commit 5671c10:

* A 10 by 4 µm unit with the same mirror and K gave 548.6 MHz in the worst of
  the 20 samples at ss_hot, but the two sinks then differed by up to 1.07 %
  at ss_cold (bias --samples 20), over the 1 % of sink_match. The 12 by 6 µm
  unit fixed it.
* With the larger unit, 1440 µm² of sink gates behind a 28 kΩ filter
  slowed the reference so much that the bias bench's pin
  ramp, which starts 3 µs after the supply, read 4.1 % for sink_compliance at
  ss_hot. The 10 kΩ filter resistor brought it to 0.7 %, but the startup
  bench then read 7.7 % for the reference 2.1 µs after an en cycle at ss_hot
  (iref_settled, limit 5 %). The stronger injectors and the smaller detector
  copy fixed that.
* A 15 by 4 µm mirror, tried for a faster start, hardly changed the settling
  and widened the sink spread at ss_hot to 1.7 % (1.1 % with the final
  mirror).
* XM2 as eight 12 by 3 µm units settled faster, but the shorter length
  moved the current at ff_hot by 3.5 % against tt, so XM2 stays at the unit's
  length.

The checks on commit 5671c10 (signoff sim on the work tree, extracted cell,
the bias block and the servo schematic):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Run
   * - bandwidth_mismatch
     - at least 500 MHz
     - 543.2 MHz (sample 19, sigma 4.3 MHz)
     - ac --corner ss_hot --samples 20
   * - bandwidth, without mismatch
     - at least 500 MHz
     - 549.5 MHz (ss_hot) to 662.3 MHz (ff_cold)
     - ac at the five corners
   * - gain
     - 16.5 to 19.5 dB
     - 17.72 to 18.11 dB
     - ac at the five corners
   * - gain_range
     - 16.5 to 19.5 dB
     - 17.26 dB (ff, 85 °C, 1.71 V) to 18.23 dB
     - ac at the five corners
   * - flatness at tt
     - at most 0.5 dB
     - 0.204 dB (-40 °C, 1.89 V)
     - ac at the five corners
   * - sink_match
     - at most 1 %
     - 0.72 % (ss_cold, sample 8)
     - bias --samples 20 at the five corners
   * - sink_line, sink_compliance
     - at most 2 %, 1 %
     - 0.16 %, 0.26 %
     - bias at the five corners
   * - iref_settled, injector_off
     - at most 5 %, 1 %
     - 1.69 % (ss_hot), 4.2e-5 %
     - startup at the five corners
   * - enable_off
     - at most 1 µA
     - 0.027 µA (ff_hot)
     - startup at the five corners
   * - startup (gain)
     - 16.5 to 19.5 dB
     - 17.44 to 18.20 dB
     - startup at the five corners
   * - psrr
     - at least 35 dB
     - 46.8 dB (ff_hot, sample 19)
     - psrr --corner tt,ff_hot --samples 20
   * - psrr_nominal
     - at least 50 dB
     - 72.3 dB (ff_hot)
     - psrr --corner tt,ff_hot
   * - power at tt
     - at most 18 mW
     - 14.22 mW (85 °C, 1.89 V)
     - power --corner tt
   * - headroom rows
     - as the rows
     - dc 224.9 mV, follower 224.9 mV, CMFB 177.2 mV, sink 249.4 mV, servo tail 157.5 mV, 1.71 V dc 223.4 mV
     - op --corner ss_cold,ff_hot
   * - servo_pm
     - at least 60°
     - 81.5°
     - servo_loop --corner tt

Crossed corners
---------------

The locked corners pair slow with 1.71 V and fast with 1.89 V. Runs at the
crossings that the specification's ranges also allow (``study/crossed_corners.toml``,
24 crossings of process, supply, temperature and the res/cap corners,
schematic, no mismatch) found these failures on the first circuit (commit
d995db6):

* Gain 16.35 dB at ff, 1.71 V, 85 °C with res/cap low, and 15.99 dB at fs
  (slow NMOS, fast PMOS) at the same supply and temperature.
* Cell 2's M5B/M6B out of saturation at fs, 1.71 V, 85 °C (-33 mV at DC,
  -63 mV under signal), and 28.5 mV under signal at ff, 1.71 V, 85 °C.
* Cell 2's M3/M4 with 50 mV at DC and 2.75 mV under signal, and the CMFB tail
  MC5 with 4 mV, at fs, 1.89 V, 85 °C; at ss, 1.71 V, 85 °C with res/cap low
  the tail kept 2 mV and the common mode moved 25 mV.
* 3.14 µA from the supply with en low at fs, 1.89 V, 85 °C (limit 1 µA).

Every one of them sits at 85 °C, where the constant-gm reference runs 1.4 to
1.5 times its typical current. Over all crossings the cell current spans
345 to 750 µA (dev runs with signoff's ngspice settings), so every VDSAT and
the Rd drop grow by that much at the hot corners.

Gain against supply and temperature
    Dev runs that split each cell's gain into the follower (Y over the
    input) and the core (output over Y) showed three terms of similar size:
    the loads' gds against RL/2, the upper Ib sources' output conductance at
    X, and M1's gds times the X swing. The last two grow as M5B nears the
    triode edge at 1.71 V. Halving RL and Rs at the same ratio alone did not
    help (spread 1.54 dB before, 1.59 dB after, over 13 crossings), because
    the X swing doubled with the signal current. It helped once X was lowered
    and the sources had room, and the spread came down to about 1 dB.
    Three other tries were dropped: the cascode gates driven from the inputs
    lowered the gain by 0.1 to 0.2 dB, M1 at 0.5 µm cut the spread by only
    0.02 dB for 16 % of a cell's bandwidth, and M3/M7 at 0.5 µm and 1.5 times
    the width left 680 MHz at ss_hot.

Headroom at the hot corners
    M1 to M4 share a budget of about VT3 - VDSAT1 between them, set by where
    Y sits. Wider followers (162 µm) lift Y, and a 1.5 times wider mirror at
    0.35 µm lowers X. The CMFB pair is low-VT, which lifts its tail node by
    about 150 mV; with its larger gm the CMFB loop fell to 36° at ff_cold,
    and the Miller capacitor went from 410 to 600 fF.

Supply current with en low
    Wider low-VT Ib sources raised the en-low current at ff_hot to 1.53 µA
    (locked-corner run). Pull-ups on the sink pins in the bias block did not
    help, because the sources leak at VSG = 0. The leakage lifts X through
    M1, and the mirror then draws the loads' leakage too. Keepers on X (a
    weak NMOS from X to vss with its gate on the input common mode) stop
    that second part, which brought ff_hot to 0.48 µA but left fs, 1.89 V,
    85 °C at 1.65 µA from the sources alone. The fix that held is a
    regular-VT upper half in the self-cascoded sources, which blocks the
    low-VT lower half's leakage. Two variants of it failed first:

    * A regular-VT lower half under a low-VT upper half inverts the
      self-cascode (the upper half goes into triode), and the ib pin fell to
      0.27 V, below the bias sink's compliance.
    * A regular-VT upper half of the old width dropped the ib pin to 0.5 V
      and left the sink's cascode 55 mV out of saturation at ss, 1.71 V,
      85 °C with res/cap low. At 0.18 µm it kept the sink but cost 0.7 dB of
      gain at the hot corners.

    The lower half is now 300 µm of low-VT device in triode and the upper
    half 315 µm of regular VT, which keeps the sink's cascode 50 mV above
    VDSAT at the worst crossing and the en-low current at 30 nA at ff_hot
    (CI run of e7f8711).
    Keepers of 0.5 by 20 µm and 1 by 20 µm stopped ngspice at the ff corners
    on the models' parameter checks (Pclm and Eta0 not positive), so they
    were drawn at 1 by 10 µm (4 µA at tt). Once the regular-VT upper half
    blocked the leakage at its cause, the keepers were no longer needed:
    without them the en-low current is 0.027 µA at ff_hot and 0.043 µA at
    fs, 1.89 V, 85 °C (startup bench on the schematic, commit 7a6b724 less
    the keepers), so they were taken out of the schematic and the drawing,
    which also takes their capacitance off X. The en-low pull-ups on the
    sink pins stay: without them the current at ff_hot is 0.36 µA, because
    a floating ib lets the regular-VT half conduct.

Servo trim range
    With RL halved, the trim current moves cell 1's outputs half as far.
    The first full run of the corner fix (``signoff run`` on the work tree)
    missed ``servo_range`` with 0.917 at ss_cold, sample 16. The servo's
    Gm2 stage, its taps, cascodes and common-mode return were doubled with
    its sink (100 µA), which keeps every ratio in the servo.

Supply rejection through the doubled trim stage
    The full run on the drawn cell (commit 5173806) kept 37.2 dB in its
    worst sample (ff_cold, sample 7), and the review of the change traced
    the loss to the servo: its integrator output and diode node differ by a
    few millivolts per volt of supply at 10 MHz, and the doubled trim pair
    passed that into midp and midn. Matched 500 kΩ filters on the trim
    pair's gates took supply rejection without mismatch from about 41 dB to
    96 dB at tt (signoff sim psrr, extracted cell, commit df5c394).

Power bench before the reference settles
    The power bench averaged 1 to 2 µs after a 0.5 µs ramp, and at -40 °C
    the reference was still settling (5.37 mW read against 8.97 mW
    settled). It now runs 10 µs and averages the last microsecond.

Dev runs without signoff's settings
    The first dev runs of this work had no ``.spiceinit``, so ngspice ran
    without ``ngbehavior=hsa``. The ff crossings then stopped on a model
    check of the servo's cascodes that signoff's runs pass. The dev runs
    were repeated with signoff's settings; every figure below is from
    signoff.

After the fix (``make crossed-study`` on commit 5173806, schematic with
the cell's final sizes):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the 24 crossings
   * - gain at 50 MHz
     - 16.5 to 19.5 dB
     - 17.29 dB (ff, 1.71 V, 85 °C, res/cap low) to 18.31 dB
   * - bandwidth
     - at least 500 MHz
     - 751 MHz (sf, 1.71 V, 85 °C, res/cap high)
   * - DC headroom, follower headroom, CMFB headroom
     - 50, 100, 50 mV
     - 156, 161, 103 mV
   * - common mode
     - at most 20 mV
     - 13.4 mV (ss, 1.71 V, 85 °C, res/cap low)
   * - FVF, CMFB and servo phase margins
     - 45, 45, 60°
     - 64.0°, 87.3°, 78.9°
   * - servo tail headroom
     - 50 mV
     - 90 mV (sf, 1.71 V, -40 °C, res/cap low)

Flatness is held at the typical process and passives only. At the tt
crossings with res/cap high or low the schematic peaks by up to 1.8 dB,
because Cs is tuned for the extracted cell and the Cs zero and the output
pole part at the res/cap corners. The study prints that row as a stretch row.

The fs crossing cannot be a sixth locked corner, so it was rerun once after
the fix (commit 5173806, schematic, ``signoff sim study/crossed_corners.toml``
with ``make crossed-study`` for ac and op, and hd3 and startup by name):

.. list-table::
   :header-rows: 1

   * - Figure
     - fs, 1.89 V, 85 °C, res/cap low
     - fs, 1.71 V, 85 °C, res/cap low
     - First circuit, 1.89 V
   * - gain at 50 MHz
     - 18.05 dB
     - 17.44 dB
     - 17.83 dB
   * - cell 2's M1 to M4, least VDS - VDSAT at DC
     - 169 mV
     - 168 mV
     - 50 mV
   * - CMFB pair and tail, least VDS - VDSAT
     - 113 mV
     - 108 mV
     - 4.1 mV
   * - least VDS - VDSAT under signal
     - 113 mV
     - 110 mV
     - 2.75 mV
   * - HD3 at 300 mVppd
     - -63.2 dBc
     - -61.4 dBc
     - -54.7 dBc
   * - gain after start-up and en cycle
     - 17.94 to 18.06 dB
     - 17.31 to 17.41 dB
     - 17.86 to 17.92 dB
   * - supply current with en low
     - 0.030 µA
     - 0.029 µA
     - 3.14 µA

The other crossings (slow and cold at 1.89 V, the res/cap corners against
each process, sf and fs at both ends of supply and temperature) met every row
on the first circuit except ss, 1.71 V, 85 °C with res/cap low (CMFB tail
2.1 mV, common mode 25 mV, 10.4 mV under signal) and the flatness at the tt
res/cap corners, which the specification does not hold. After the fix every
crossing meets every binding row that ``make crossed-study`` runs; ss, 1.71 V, 85 °C
with res/cap low now keeps 103 mV in the CMFB and 13.4 mV of common-mode
shift.

Drawn cell
----------

``layout/postamp_cell.py`` draws the cell (102.4 µm by 122.5 µm, 12,544 µm²
by the script's outline), and ``make layout`` extracts it with ``signoff
extract`` and folds the fingers back into devices (``layout/fold.py``: 339
fingers into 31 devices, every one of the 358 extracted capacitors kept;
commit dd51a6b).

Wiring capacitance on the bandwidth
    The first clean drawing gave 309 fF on outp and 670 MHz for one cell at
    ss_hot (the drawing's own dev bench). Each finger's contact column ran
    the full row height, so drain and source straps coupled over the whole
    row. Columns cut to their own strap and narrower signal buses brought
    outp to about 190 fF. The final drawing (commit dd51a6b, ``make layout``)
    has, in fF of every capacitor on the net:

    .. list-table::
       :header-rows: 1

       * - Net
         - P
         - N
         - P against N
       * - outp, outn
         - 179.2
         - 175.6
         - +2.0 %
       * - yp, yn
         - 129.7
         - 125.7
         - +3.2 %
       * - xp, xn
         - 106.0
         - 102.5
         - +3.4 %
       * - dp, dn
         - 144.8
         - 144.6
         - +0.1 %

    With these parasitics Cs of 2 × 16 by 8 µm peaked the extracted cell by
    0.45 dB at tt, -40 °C, 1.89 V, close to the limit before the well
    junction below is counted. Cs is 2 × 15 by 8 µm, which gives 0.07 to
    0.19 dB over the 3 × 3 grid at tt and 534 MHz at ss_hot (signoff sim ac
    on commit 7907918, extracted cell).

Follower well junction on Y
    Magic extracts only part of the p-well to deep n-well junction (36 fF
    on yp) and no well diode. A one-off run added the kit's
    ``diode_pw2dn`` on yp and yn with the area and edge of the two follower
    islands of each side (258.6 µm², 99.4 µm, from the GDS), on top of the
    folded extraction, at tt over 1.71/1.8/1.89 V and -40/27/85 °C (dev
    ngspice runs with signoff's settings, commit 7907918). Flatness went
    from 0.07 to 0.19 dB without the diodes to 0.13 to 0.29 dB with them
    (worst at 27 °C, 1.89 V). The cascodes sit in islands of their own, so
    their larger wells load dp and dn instead.

Device lookup on the extracted cell
    The fold keeps the first finger's drain, so a folded device can come
    out turned (M4 folds as drain s4, source yn). ngspice then reports vds
    with the other sign, which would have made ``mirror_vds`` read about
    400 mV. The op and hd3 runner flips vds of turned devices and refuses
    quantities whose meaning changes on a turned device.

Behavioural model
-----------------

These were met while building the model and its bench, in signoff sim runs of
the model bench at tt on the working tree (extracted cell).

Two real poles and a zero could not follow the transistors
    The first model had a gain, two real poles and one zero ahead of the
    output stage. Fitted from 100 Hz to the -20 dB point, it left 0.3 to 0.6 dB
    of error at 100 MHz and 4 dB at 500 MHz, with its poles collapsing onto one
    frequency. The response is two cascaded cells with a complex pole pair
    each, flat to 300 MHz and falling about 22 dB an octave above 600 MHz, with
    some 220 ps of excess phase from the poles beyond the band. The model now
    has one pole pair (f_0, q) and the Cs zero per cell, applied twice, and a
    second-order all-pass for the delay. Fitted over 1 MHz to 1 GHz, the error
    is 0.025 dB rms and -0.014 dB at 100 MHz.

The servo's low-frequency shape pulled the gain
    Below 1 MHz the response rises 1.1 dB above its mid-band value near
    100 kHz before the servo's corner (a doublet of the servo loop), which a
    first-order high-pass cannot follow. With those points in the fit the gain
    came out 0.3 dB high. The corner is now taken apart, where the gain comes
    within 3 dB of its 1 MHz value, as the ac bench does, and the band fit
    starts at 1 MHz. The model leaves the bump out.

Input and output pins
    The real part of the input admittance is 1/36.7 kΩ per side up to 1 MHz
    (Rcm of 35 kΩ and the follower's gate) and turns negative above 200 MHz,
    where the follower drives its capacitive source. rcm is fitted from 1 kHz
    to 10 MHz, cin (155 fF) over the same band. rout (375 Ω) and cout (486 fF)
    come from a differential test current into the output pins, less the
    current that the limiter input takes, from 10 to 300 MHz.

A failed amplitude made the model's transient crawl
    ``meas ac ... find vm(outp, outn)`` does not parse, so the amplitude of the
    model's tone was never set and ``alter`` gave the source an amplitude of
    10^8 V. The cubic term then drove the time step to femtoseconds. The bench
    now measures a named vector, and ngspice's error lines fail the run.

The PRBS15 record's eye closed to 119 mV
    The first long-pattern run of the model at tt read 118.8 mV against 236 mV
    for PRBS7 on the transistors. The operating point took the first bit's
    level as DC, so the servo state nulled it and left an offset of that level
    times the gain, which decays over the servo's 8 µs time constant through
    the whole run. The records now start the input at zero, the pattern's mean,
    for the first nanosecond, as the eye bench does, and the eye reads
    231.9 mV.

Records fitted at one corner only
    ``signoff sim`` keeps the last of several ``--corner`` options, so the
    first ``make model-records`` fitted ff_hot alone and then stopped on the
    missing tt card. The corners are now one comma-separated list.

The second circuit fault
    A Rs of six units, an extra unit in place of the array's end dummy, and
    M3/M4 at twelve fingers both left the drawn cell unextractable: the layout
    script places the chain's ends and the mirror array for the counts that it
    was written for, and LVS found a shorted unit or stray devices. A slip in
    the wire estimate between the cells (15 pF for 15 fF) moved the model's
    gain, but through a pole at 26 MHz that the model cannot follow, so the
    agreement row failed by 8.9 dB as well and the fault showed nothing about
    the model's own row. The fault kept is M3/M4 drawn with four fingers where
    six are needed: the mirror ratio rises towards 3, and at tt the model's
    own gain reads 19.80 dB (over 19.5) while the agreement row reads
    -0.020 dB (signoff sim of model at tt on a patched copy).

The mirror fault's build
    With the model loaded through ``[spice] osdi``, a fault copy built with
    ``make layout`` alone has no compiled model, and every bench of the copy
    stops before it simulates. Both circuit faults now build with
    ``make layout model``, so that they are caught by their rows and not by a
    missing file.

Servo settling
--------------

The first circuit's servo took up to 141 µs to settle after power-up (sample 6
at ss_hot, see Offset servo above), and no row judged it. The settling bench
now starts from every node at 0 V with a 1 µs supply ramp and no signal, holds
60 µs, takes en low for 40 µs, and holds 60 µs again; the row reads the
output offset at the end of each hold against 5 mV, over 20 samples at every
corner. A run takes 5 to 7 s on one core (about 14 s in the CI run of 60ede3b,
with other jobs on the machine).

With the doubled trim stage of the corner fixes the servo settles faster.
Reruns of the sign-off's settling decks with 200 µs holds (ngspice with
signoff's settings, 20 samples at each corner, the servo as committed) gave
these worst times to within 1 mV of the final offset:

.. list-table::
   :header-rows: 1

   * - Corner
     - After the ramp (µs)
     - After en (µs)
   * - tt
     - 31.4
     - 14.8
   * - ss_cold
     - 51.4
     - 21.9
   * - ss_hot
     - 54.8
     - 17.9
   * - ff_cold
     - 17.7
     - 11.2
   * - ff_hot
     - 19.1
     - 13.8

Sample 11 is the slowest at most corners, as it has the largest open-loop
offset. Against the row's 5 mV the slowest sample is inside the limit from
36.0 µs after the ramp and 7.9 µs after en, so the stated 60 µs leaves 24 µs
of margin; at 60 µs it reads 1.69 mV.

Integrator coupling to vdd
    After a ramp from 0 V, int starts 10 to 19 mV below d1, because only d1
    is held to vdd by the load mirror's gates, and the servo must integrate
    that away on top of the real offset. A 120 µm² low-VT PMOS capacitor from
    int to vdd centred the two and cut the slowest settling after the ramp
    from 54.8 to 48.7 µs (after en, 21.9 to 23.0 µs). The same capacitor
    carries supply ripple into int, and the CI run of efe904b read 55.2 dB
    of supply rejection at 10 MHz without mismatch (66.2 dB before) and
    43.7 dB in the worst sample (44.95 dB before). Six microseconds were not
    worth 11 dB of rejection, so the capacitor was taken out again. A
    second try put 500 kΩ of res_high_po between int and the capacitor, to
    keep it off int at 10 MHz. In signoff sim runs on a copy of the tree it
    settled in at most 50.0 µs after the ramp (ss_hot), with the servo's
    phase margin at 77.6° and its corner at 30.8 kHz, and supply rejection
    at 10 MHz of 65.4 dB without mismatch (ff_cold) and 47.0 dB at worst over
    3 samples at each corner. Those runs ended after the last CI run of this
    work, so the RC-isolated capacitor is not in the circuit; it is the next
    step for the settling time.

Mismatch samples at one corner only
    The first settling row gave samples = 20 without a corners list, and
    signoff then draws the samples at the typical corner alone, so the CI run
    of efe904b judged tt only. The row now names all five corners.

Run times
---------

The CPU budget of the plan asked for the longest run on the extracted cell
and the time of CI. In the CI run of commit e7f8711 (``.ci/run`` on a clean
clone, 8 cores) the whole of CI took 15 min 51 s, of which the spec check of
``signoff/postamp.toml`` took 807 s of wall time and about 6,000
CPU-seconds (hd3 2,328, op 1,238, eye 1,126, startup 809), against 2,930 on
the first circuit. The slowest single run was startup at ss_hot, 169 s, and
the startup runs at the other corners took 161 to 166 s; each is under the
5-minute limit. Run times come from the run folders' file times.

With the model and settling benches, the CI run of commit 60ede3b took
23 min 16 s, of which the spec check of ``signoff/postamp.toml`` took 1,146 s
of wall time and about 8,900 CPU-seconds (hd3 2,280, eye 1,490, settling
1,445, op 1,314, startup 1,030, model 394). ``make model-records`` ran on
three cores beside it for most of that time, so these figures are high. The
slowest single run was startup at ss_hot, 215 s; a model bench run took
about 80 s and a settling run about 14 s.

Gain step
---------

The gain step is taken in cell 1 alone. Codes 6 to 2 switch the Rs ladder
(5, 7, 10, 14 and 20 units) and its Cs sections, and codes 1 and 0 steer 3 of
21 and then 6 of 24 cascode fingers to the opposite output. The figures here
are on the schematic at the sizes now committed, unless a run says otherwise.
"Dev run" decks take the corner header of a signoff sim run and the circuit
of the work tree.

Ladder switches over their budget at ss_hot
    The first sizes (XSW6 at 120 µm) gave 11.8 Ω for XSW6 at ss_hot and 15.8,
    23.6 and 31.6 Ω for XSW5 to XSW3 (dev run, .op at each switch's code, 1/gds
    of the switch that is in series). The gate sees only 1.20 V, because Y sits
    at 0.51 V at ss_hot and 1.71 V. The widths were scaled to 150, 105, 75 and
    60 µm (15 µm fingers), which gave 9.5, 13.5, 18.9 and 23.6 Ω at ss_hot and
    5.2, 7.5, 10.5 and 13.1 Ω at ss_cold, against 10, 14, 20 and 28 Ω. Cell
    2's XSW6 reads 9.3 Ω in the same run.

Mirror VDS at codes 2 to 6
    With 18 of the 24 cascode fingers carrying the whole mirror current, the
    cascode's VGS rose and VDS7 - VDS3 read -13 mV at tt and -16.3 mV at ff_hot
    in both cells (dev runs, .op at the five corners), against the row's 20 mV.
    Cell 2 sits there at every code, because its steering fingers are never on.
    At code 0 all 24 fingers conduct and the skew is +4.8 mV. Widening the
    cascode would have added drain area on cell 1's outputs, so the followers
    were narrowed instead, from 162 to 148.5 µm in the same 12 fingers. Their
    current density now lies between the cascode's at codes 2 to 6 and at code
    0, and the skew reads -10.0 mV (codes 2 to 6) and +11.1 mV (code 0) at
    ff_hot, the worst corner. Cell 2's M3 keeps 221 mV of VDS - VDSAT at ff_hot.

Cs over-peaked at the low codes
    With the first sizes the flatness at tt was 0.53 dB at code 6 and 1.49 dB
    at codes 2 to 0, all of it peaking (dev runs). At 20 units Rs is four times
    as sensitive to capacitance as at 5, and the string and the open sections
    alone already give about 80 fF across Rs there. The fixed part was cut to
    two 1.95 µm squares (18 fF), and each section was then sized in turn, from
    code 3 to code 6, for the same peaking at tt (0.204 to 0.216 dB at 1.8 V
    and 27 °C), which puts the worst flatness over 3 V × 3 T at 0.31 to 0.34 dB
    at codes 0, 2 and 6.

Cs switches and the level of the inner plates
    In the simulator the inner plates of a section sit at 0 V, held by the
    junctions' gmin, while on silicon the held-off device's leakage from rsc
    pulls them up toward 0.5 V. With the plates at rsc the on-resistance of
    the first XCW sizes doubled (183 Ω for XCW6 at ss_hot), which would put the
    section's pole at 5 GHz. The switches were sized for plates at rsc (dev run
    with 1 MΩ from each plate to rsc): 82, 113, 129 and 139 Ω at ss_hot, which
    with the sections at the high capacitance corner (166, 126, 95 and 85 fF)
    puts the poles at 11.8, 11.2, 13.0 and 13.5 GHz. The larger switches added
    about 24 fF across Rs at code 2 when open, so the fixed part was retuned
    from 3 µm to 1.95 µm squares.

Step sizes
    The steps of the ladder come out 0.1 to 0.3 dB short of the resistor
    ratios, because the FVF's own Y impedance adds to Rs, and the steering
    steps come out 0.15 to 0.3 dB long. Every step stays within 3.0 ± 0.5 dB
    (see the results below).

Select pins left open in the ac bench
    ngspice refuses a braced parameter in .if, and signoff refuses a parameter
    that the deck never uses in braces. The ac bench therefore opens cell 1's
    select pins through a 1 PΩ resistor each when undriven is 1.

Circuit faults shorted cmi to vdd in the drawn cell
    With the gain step drawn, both circuit faults (the mirror drawn 1:1, and
    M3/M4 with four fingers) stopped at their build: the patched cell's
    extraction no longer matched its schematic, because cmi had merged with
    vdd (first sign-off run of the drawn cell, commit e277cab, faults 1 of 3).
    The source resistors' columns, the CMFB devices and the right-hand cmi
    riser were placed from the mirror array's width, so a narrower patched
    mirror moved them about 1 µm left, where the riser met a vdd shape of the
    select block. The source resistors' inner edge is now held at the drawn
    cell's value, with a check that the mirror's tap ring stays clear of it,
    so the drawn cell is unchanged and a patched mirror leaves everything to
    its right in place. Both patched cells then extracted, and the CI run of
    394ea9e caught all three faults.

Capacitance across Rs
~~~~~~~~~~~~~~~~~~~~~

The network between the Y nodes (the ladder, its switches, Cs, the sections,
the Cs switches and the holding devices) was simulated alone at tt, with the
lines set by the code, both Y nodes at 0.47 V and a differential drive at
100 MHz; R and C are the real and imaginary parts of its admittance. Parts
were taken out one at a time to split C. Codes 1 and 0 have the network of
code 2.

.. list-table::
   :header-rows: 1

   * - Code
     - R (Ω)
     - Cs and sections (fF)
     - String and switches (fF)
     - Y nodes (fF)
     - Whole (fF)
     - Rs·C (ps)
     - Against code 6
   * - 6
     - 499.5
     - 439.4
     - 2.4
     - 16
     - 458
     - 228.7
     - 1.000
   * - 5
     - 699.5
     - 300.5
     - 7.7
     - 16
     - 324
     - 226.8
     - 0.992
   * - 4
     - 999.0
     - 193.6
     - 20.7
     - 16
     - 230
     - 230.1
     - 1.006
   * - 3
     - 1396.2
     - 111.9
     - 38.4
     - 16
     - 166
     - 232.2
     - 1.015
   * - 2, 1, 0
     - 1969.6
     - 39.8
     - 60.1
     - 16
     - 116
     - 228.3
     - 0.998

"Cs and sections" holds the fixed part (17.6 fF) and every section, on or
open. The Y nodes' share is the value at which the five codes, whose peaking
is the same at tt, give the same Rs·C. A device estimate of M1 and M3 at
their operating point (inp moving with Y, xp held) gives 95 fF a node, 48 fF
across Rs, and would put code 2 at 1.19 of code 6. That estimate leaves out
the current that M1's gate-source capacitance (about 300 fF) carries from the
input into Y, which works against the Y node's own capacitance, so we take the
fitted value.

On cell 1's outputs, the steering fingers replace main fingers, so each output
keeps the drain area of 24 fingers. The cascode drain capacitance (the devices
on one output at their operating point, AC at 100 MHz with every other
terminal held) is 184.0 fF at codes 2 to 6 and 184.1 fF at codes 1 and 0,
against 181.7 fF for the old 24-finger cascode at tt, and 197.9 to 198.1 fF
against 195.0 fF at ss_hot. That is 2.3 to 3.1 fF more, within the 10 fF
budget. Nothing else of the gain step loads the outputs.

Cs retuned on the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn cell, with the Cs sizes above, missed badly on its
extraction: 457 MHz at ss_hot and 486 MHz at tt at code 6, with the gain
drooping 0.88 dB by 300 MHz at tt, while codes 0 and 2 peaked 0.33 dB at tt
and 0.71 dB at ss_hot (signoff sim ac at tt, ss_hot and ff_cold, codes 0, 2
and 6, commit 611253b). Two things had been left out of the schematic. The
drawn Y nodes carry about 19 fF more wiring than the old cell's and the
outputs about 13 fF more, so code 6 needs more Rs·C than the schematic gave.
And an open section is not free: its MIM's bottom plate and its switch's
junction sit on the inner node, and Y sees them through the section's MIM.
In the FVF every current that leaves Y is mirrored to the output, so that
load acts like more Cs, and most of all at codes 2 to 0, where Rs is largest.
Every section that grows for code 6 therefore lifts the peaking at code 0.

We tuned on the extraction itself, scaling the section MIMs and the Cs
switches in the folded netlist and the schematic alike (dev runs with signoff
sim on a copy of the tree, commit 1f5be5e), and then drew the chosen sizes.
Figures at 1.8 V and 27 °C unless named:

.. list-table::
   :header-rows: 1

   * - Try
     - Code 0, tt
     - Code 6, tt
     - Code 6, ss_hot
   * - First drawing
     - 0.33 dB
     - 0.88 dB, 486 MHz
     - 457 MHz
   * - Sections 6 and 5 × 1.2, 4 × 1.1
     - not run
     - 0.35 dB, 546 MHz
     - 508 MHz
   * - Section 6 × 1.5
     - 0.69 dB
     - 0.18 dB, 564 MHz
     - 521 MHz
   * - and no fixed part, Cs switches at half width
     - 0.28 dB
     - 0.28 dB, 550 MHz
     - 507 MHz
   * - and 10 % more bias current
     - 0.73 dB (switches at full width)
     - 0.10 dB, 589 MHz
     - 544 MHz
   * - First choice: section 6 × 1.5, 5 × 1.05, no fixed part, XCW5 to XCW3 at half width, 10 % more current
     - 0.35 dB
     - 0.23 dB, 572 MHz
     - 530 MHz

The half-width switches of sections 5 to 3 take their junctions off Y at the
low codes, while XCW6 keeps its width, because its on-resistance in series
with the largest section would cost code 6 its peaking. The fixed part (two
1.95 µm squares) alone lifted code 0 by 0.3 dB, so it was taken out. The
bias current went up by shortening Rb from 63 to 60 µm, for 55 µA sinks at
tt.

The first choice was drawn, and a sign-off run of it (signoff run on
commit e277cab, 22 min 55 s on 8 cores) met every
built row, with 0.33 dB at codes 0 and 2 and 0.37 dB at code 6 over 3 V × 3 T,
but ``make flatness-codes`` then gave 0.494 dB at code 5 (85 °C, 1.71 V),
6 mdB inside the limit. Section 5 went to 1.15 of its schematic share, which
in dev runs on the drawn cell (commit d03c48a) gave 0.381 dB at code 0, 0.376
dB at code 2, 0.372 dB at code 5 and 0.264 dB at code 6 at the worst corners
of the grid, and 537 MHz at ss_hot at code 6. ``make flatness-codes`` on that
commit gave 0.386 dB at worst over the inner codes.

The capacitance across Rs, measured on the extraction of commit d03c48a as in
the schematic table above (the devices and wiring of the ladder, the switches, the
sections and their nets, every other net at AC ground, tt, 100 MHz), is:

.. list-table::
   :header-rows: 1

   * - Code
     - R (Ω)
     - C (fF)
     - Rs·C (ps)
     - Against code 6
   * - 6
     - 499.2
     - 598.5
     - 298.8
     - 1.000
   * - 5
     - 699.1
     - 398.3
     - 278.5
     - 0.932
   * - 4
     - 998.5
     - 290.3
     - 289.8
     - 0.970
   * - 3
     - 1395.0
     - 228.6
     - 318.9
     - 1.067
   * - 2, 1, 0
     - 1965.6
     - 178.3
     - 350.5
     - 1.173

This C includes each net's wiring to ground, which the schematic table
leaves to its fitted Y-node share. Codes 2 to 0 lie 17 % above code 6, past
the 10 % that the budget allows, because the open sections' bottom plates and
the string's own wiring cannot be tuned away there. The flatness rows hold
all the same.

Cell 1's outputs carry 192.4 and 187.8 fF of extracted wiring and junction
capacitance, against 179.2 and 175.6 fF on the cell before the gain step
(sums of the extracted capacitors on each net), 13.2 and 12.2 fF more. With
the 2.3 fF more of cascode drain, that is about 15 fF, over the 10 fF budget.
By partner net, outp couples 8.9 fF more to dn, 2.8 fF more to outn and 2.9 fF
to ge and gf than before (extraction of commit 6fbaaaa against that of
d1436a3), so most of it is the steering fingers' own wiring in the cascode
islands. The bandwidth rows hold with it.

Results at the committed sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure comes from ``signoff sim signoff/postamp.toml BENCH --schematic -j 2``
with the corners and parameters named. They are schematic figures. The
extraction will add capacitance at Y and on the outputs, and Cs is retuned
on it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Gain, codes 6 to 0, five corners
     - 17.39 to 17.91, 6.11 to 6.50 (code 2), -0.33 to 0.03 (code 0) dB
     - steps, all corners
   * - Worst step
     - 3.225 to 3.278 dB (ff_hot, code 0 to 1)
     - steps, all corners
   * - Gain less 3 × code
     - -0.61 to +0.50 dB
     - steps, all corners
   * - Bandwidth, codes 0, 2 and 6
     - 677 MHz at worst (ss_hot, code 6), 753 (code 0)
     - ac, all corners, code 0, 2, 6
   * - Flatness, tt over 3 V × 3 T
     - 0.337 (code 0), 0.335 (code 2), 0.307 (code 6) dB
     - ac, tt, code 0, 2, 6
   * - HD3 at 300 mVppd, codes 0 and 2
     - -53.65 dBc (ss_cold, code 0), signal headroom 121 mV
     - hd3, ss_cold and ff_hot, code 0, 2
   * - FVF phase margin, codes 0, 2 and 6
     - 67.1° (ss_cold, code 2)
     - fvf_loop, tt and ss_cold
   * - Supply rejection at 10 MHz, code 0, no mismatch
     - 63.5 dB
     - psrr, tt, code 0, samples 0
   * - Mirror VDS skew, code 0
     - 9.6 mV
     - op, tt, code 0, samples 0
   * - Gain with every select pin open
     - 17.39 to 17.91 dB
     - ac, all corners, undriven 1

CMFB loop margin
----------------

The CMFB loop bench once broke the loop at vcmfb and moved only the loads'
gates. The Miller capacitor XCC (vcmfb to cmo) and the CMFB amplifier's output
stayed on the driven side, so a loop closed inside the break, and the bench
read 72.8° at worst. The bench now breaks the loop at the gate of the sense
device XMC1, which every path of the loop passes: 37.96° at tt on the
extracted cell of commit da14e29 and 35.89° on its schematic (``signoff sim
cmfb_loop --corner tt``, with and without ``--schematic``). The loop gain at
tt on the schematic was flat to 3 MHz but had already lost 98° of phase by
10 MHz, where a hand estimate of the Miller splitting put one pole near 2 MHz
and the other past the crossover.

The cause lay in the amplifier's reference. XMC2 took its gate from cmi,
which also drives the cascodes M11 and M12. Their gate capacitance carries
the output common mode into cmi, and through XMC2 and the loads that closes
a positive loop inside the CMFB loop. Tries on the schematic (``signoff sim
cmfb_loop --schematic``, tt and ff_cold, code 6):

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ff_cold
   * - none
     - 35.9°
     - 29.3°
   * - XCC doubled to 1.2 pF
     - 59.4°
     - 52.0°
   * - CMFB current halved, diodes and tail scaled with it
     - 48.5°
     - 41.5°
   * - reference through 200 kΩ and 2 pF from cmi (ideal parts)
     - 72.2°
     - 68.5°
   * - reference on a pair of its own, 35 kΩ from each input
     - 69.4°
     - 64.9°
   * - 1.8 pF MIM from cmi to ground
     - 72.9°
     - 69.2°

Without XCC the loop gain's phase rose from 19° at 1 MHz, the mark of a
right-half-plane pole from the inner positive loop, and the bench printed a
margin of 352°. Cell 1 of da14e29 at code 0 (ff_cold, schematic) read 388°
the same way. The loop measurement now refuses a margin over 180°.

Fix: the reference has a pair of its own (XRCR1 and XRCR2, 35 kΩ each, as
Rcm), so only XMC2's gate sits on cmr. It costs two 0.35 by 34 µm strips at
the lower left of the cell and a gate bus, and the cell grew 0.7 µm in
height. XCC and the CMFB amplifier keep their sizes. The pair loads the
stage that drives the cell with another 35 kΩ per side. On cell 1's outputs
that takes about 0.1 dB off the gain (17.36 to 17.26 dB at ss_hot, CI runs of
commits 394ea9e and 26f502c), and each input carries 3.5 to 4.0 fF more
extracted wiring. On the extracted cell the worst margin is 65.1° at ff_cold
(``signoff sim cmfb_loop`` at the five corners, codes 0, 2 and 6, on the
circuit and layout of commit 2b74dba), and the CI run of commit 26f502c gave
the same. A common-mode step of 20 µA into each of cell 1's outputs (dev run
on that extraction, tt and ff_cold, 0.2 ns edges) lifts their common mode by
15.0 and 14.1 mV at the peak, and it then dips below its settled value by
1.7 % and 3.8 % of that peak.

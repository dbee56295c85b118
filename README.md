# baylinkpostamp

baylinkpostamp is a differential open-loop post-amplifier for the receive lane
of a SKY130 optical-link chip. It takes the front end's output (1.2 V common
mode, 100 Ω differential source) and gives 18 dB of flat, linear gain to the
input of the limiting stage, from one 1.8 V supply.

Two identical unit cells of about 9 dB are placed in cascade. Each cell is a
flipped voltage follower (FVF) whose signal current, set by a degeneration
resistor Rs with a peaking capacitor Cs, is mirrored 1:2 into a common-source
stage with a centre-tapped load RL and continuous-time common-mode feedback
(CMFB), as in the baseband amplifier of "64-QAM 60-GHz CMOS Transceivers for
IEEE 802.11ad/ay" (Section III-C). The gain is set by a ratio of like
resistors, and RL and Rs are low enough (400 Ω a half and 500 Ω) that the
loads' output resistance hardly moves it. The Ib sources are self-cascoded,
a wide low-VT lower half in triode under a regular-VT upper half, so that
the X nodes keep their room at 1.71 V and 85 °C and the sources do not leak
with en low. A self-biased constant-gm reference with a start-up path feeds
both cells, so gain and bandwidth hold over temperature and supply. Because
the path is DC-coupled, a slow offset servo senses the final outputs and trims
cell 1's outputs, which takes the mirrors' offset out of the eye. Cell 1
also sets a programmable gain of 0 to 18 dB in 3 dB steps from six select
lines (see Gain code below), while cell 2 always runs at full gain.

```
                  sel_n0..sel_n5
                        |
 inp ---------> [ cell 1 ] --midp/midn--+--> [ cell 2 ] --+--> outp --> limiting stage
 inn ---------> [-9..9 dB] -------------+--> [  9 dB  ] --+--> outn
                     ^ ib1              ^         ^ ib2    |
                     |                  +-- [ offset servo ]<+
                     |                  |         ^ ib3
 en -----------> [ bias: constant-gm reference, start-up, sinks ]
```

## Results

The figures are those of the CI run of commit 26f502c on 2026-12-21
(`.ci/run` on a clean clone, 61 min 10 s on 8 cores). Both positions of the
unit cell are the drawn cell's extraction (signoff's extraction with its
fingers folded back into devices), and the bias block and the offset servo
are schematic. signoff prints every row as "met on the schematic", because two
of the three blocks are not drawn. `signoff/postamp_cell.toml` ended in
SIGNOFF PASS and `signoff/postamp.toml` in SIGNOFF OPEN: every built row was
met and every planted fault caught, and the five locked rows of the control
logic, which is not built yet, stand in `signoff/pending`. The datasheet
(`doc/datasheet.rst`) has every row of the sign-off with its minimum, typical
and maximum, the figures at each gain code, and the curves.

| Row of the specification | Limit | Worst | Unit | Where | Netlist |
|---|---|---|---|---|---|
| differential gain at 50 MHz | 16.5 to 19.5 | 17.26 (up to 17.79) | dB | ss_hot | extracted cell |
| -3 dB bandwidth | at least 500 | 537.7 | MHz | ss_hot | extracted cell |
| flatness from 1 to 300 MHz, tt over 3 supplies and 3 temperatures | at most 0.5 | 0.256 | dB | tt, 85 °C, 1.71 V | extracted cell |
| HD3 at 300 mVppd and 100 MHz | at most -40 | -54.78 | dBc | ss_cold | extracted cell |
| supply rejection at 10 MHz, 20 mismatch samples at each corner | at least 35 | 46.35 | dB | ff_hot sample 20 | extracted cell |
| supply power, tt over 3 supplies and 3 temperatures | at most 18 | 15.21 | mW | tt, 85 °C, 1.89 V | extracted cell |
| model gain less transistor gain at 100 MHz | -0.5 to 0.5 | -0.051 | dB | ss_hot | model against extracted cell |
| eye of a 30 mVppd 1 Gb/s PRBS7 (main function, tt) | at least 150 | 225.2 | mV | tt | extracted cell |
| gain on the settled PRBS7 bits | 16.5 to 19.5 | 17.06 | dB | ss_hot | extracted cell |
| FVF loop phase margin | at least 45 | 69.2 | deg | ss_cold | extracted cell |
| CMFB loop phase margin, broken at the sense device's gate | at least 45 | 65.1 | deg | ff_cold | extracted cell |
| gain after start-up and after an en cycle | 16.5 to 19.5 | 17.02 | dB | ff_hot | extracted cell |
| input-referred noise at 10 MHz (stretch) | at most 6 | 9.61 | nV/√Hz | tt | extracted cell, missed, gates nothing |
| control logic: testbench, reset test, routing, setup and hold slack | locked rows | not built | | | open in `signoff/pending` |

The gain step's own rows, all at code 6 unless named, on the extracted cell:

| Own row | Limit | Worst | Where |
|---|---|---|---|
| gain less 3 × code, codes 0 to 6, five corners | ±1.5 dB | -0.74 dB | ss_hot |
| the same at 1.71 and 1.89 V, -40 and 85 °C | ±1.5 dB | -1.29 dB | ff_cold, 85 °C, 1.71 V |
| each 3 dB step, five corners | 2.5 to 3.5 dB | 2.71 dB (up to 3.27) | ff_hot |
| bandwidth at codes 0 to 5, five corners | at least 500 MHz | 541.1 MHz | ss_hot, code 5 |
| bandwidth, 20 mismatch samples at ss_hot | at least 500 MHz | 531.7 MHz (code 6), 603.6 MHz (code 0) | sample 10 |
| flatness at codes 0 and 2, tt over 3 V × 3 T | at most 0.5 dB | 0.395 dB | code 0, -40 °C, 1.89 V |
| HD3 at 300 mVppd, codes 0 and 2, five corners | at most -40 dBc | -52.87 dBc, headroom 99.9 mV | ff_hot, code 0 |
| supply rejection at code 0, 20 samples at tt | at least 35 dB | 54.90 dB (70.16 dB without mismatch) | sample 4 |
| offset at code 0, 20 samples at tt | at most 5 mV | 1.26 mV | sample 18 |
| FVF phase margin at codes 0 and 2 | at least 45° | 69.2° | ss_cold, code 2 |
| CMFB phase margin at codes 0 and 2 | at least 45° | 65.1° | ff_cold, code 2 |
| gain with every select pin undriven, tt | 16.5 to 19.5 dB | 17.58 dB | |
| model less transistors at 100 MHz, codes 0 to 5 | ±0.5 dB | -0.045 dB | ss_hot, code 2 |

The other own rows held too, among them the bandwidth under mismatch at
code 6 that the constant-gm reference's redesign (K = 16, a long pair and
larger sinks) was made for, the sinks' match over 20 samples at every corner
(0.70 % at worst), the model's own gain at every code, the headroom rows, the
servo's margin (76.4°), corner (32.3 kHz) and settling (1.45 mV at worst), and
the offset (1.23 mV at code 6). The drawn cell had zero DRC errors in KLayout's
and Magic's decks and an LVS match, and the cell row read 8.56 to 8.82 dB. The
flatness at the inner codes, which CI leaves out, is 0.399 dB at worst over
tt, 3 V × 3 T (code 1, -40 °C, 1.89 V; `make flatness-codes` on commit 6a57fb3,
`doc/flatness_codes.txt`).
The slowest run was startup at ss_hot, 438 s, and the runs of the amplifier's
sign-off took about 23,800 CPU-seconds in all, from the run folders' file times.
Run side by side on this machine beside the CI run and stopped after about
nine minutes, the tt startup deck had simulated 84.6 µs on the cell before the
CMFB change and 80.9 µs on the present one, so most of the growth over
earlier CI runs is the machine's.

Two budgets of the gain step are missed, and stand in `signoff/pending`
although no row fails on them: each of cell 1's outputs carries about 15 fF
more than before the gain step, against 10 fF, most of it the steering
fingers' wiring, and Rs·C at codes 2 to 0 is 1.17 times code 6's on the
extracted network, against 1.10 (design notes, Gain step).

## Layout

![unit cell](doc/layout.png)

The unit cell is 102.4 µm by 150.5 µm (15,423 µm² by signoff's figure). `layout/postamp_cell.py` draws it with gdstk, and
`layout/picture.py` made the picture from that GDS (`make picture`). From bottom
to top it holds the mirror array and its source resistors, with the Rcm pair
and the CMFB reference's pair at the lower left and the select inputs at the
lower right, and then the followers and cascodes in isolated
p-wells of one deep n-well, where each cascode island also holds three steering
fingers. The ladder switches sit at the centre in an isolated p-well on rsc,
stacked on that deep n-well, each switch in two halves that mirror each other
about the axis. The Rs ladder and RL fill a field of resistor strips round them,
the Cs switches run up the axis above the ladder switches, and each side of the
field carries a column of Cs capacitors. The PMOS sources, loads and CMFB diodes
sit under the vdd rail, with the CMFB Miller capacitor over the loads' sources.

Every size comes from the tables at the top of the script. The switches can grow
to about 240 µm for XSW6 and the Cs sections to about 1.2 times their present
area before the floorplan needs a change.

## Commands

The main job installs the Python packages it imports, builds the gm/ID tables
and the drawn cell's folded extraction, and runs every bench at the typical
corner, printing its figures:

    make typical

The tests are what CI runs: the same set-up, the measurement-code tests, the
whole sign-off on each configuration in `signoff/`, and the list of open
items:

    make check

Four more targets make what is committed from outside CI. `make datasheet
RUN=DIR` draws the datasheet's curves and rewrites its table of
characteristics from the outputs of one sign-off run (`DIR` is that run's
`build/signoff/postamp`); `make model-records` fits the model at each corner
and records its HD3 up to 600 mVppd and an eye over one PRBS15 period in
`doc/model_records.rst`; `make flatness-codes` records the flatness at the
inner gain codes over 3 V × 3 T at tt in `doc/flatness_codes.txt`; `make
picture` draws `doc/layout.png`.

The project needs the sign-off command `signoff` on the PATH, ngspice 45,
OpenVAF (which compiles the behavioural model), Magic, netgen and KLayout
(which the sign-off runs), the SKY130 PDK under `$PDK_ROOT`, and Python 3;
both commands install numpy, scipy, gdstk and matplotlib with pip, and
`patch` where it is missing.
`signoff` judges every row of the specification on the benches of this
project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. `make check` prints `signoff/pending` and fails on any
other verdict. `signoff/postamp.toml` ends in `SIGNOFF OPEN`, so the
post-amplifier is not signed off, until the control logic is built, because
the five locked rows of the control logic stand in `signoff/pending`;
`signoff/postamp_cell.toml` ends in `SIGNOFF PASS`.

## Ports

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | 1.2 V common mode from the front end, 100 Ω differential source |
| outp, outn | out | 1.2 V common mode, drives the limiting-stage input |
| en | in | 1.8 V CMOS level, high runs the amplifier, low takes every current to zero |
| sel_n0 to sel_n5 | in | 1.8 V CMOS select lines of the gain code, active low; each has a weak pull-down, so an undriven pin counts as low |
| vdd, vss | supply | 1.71 to 1.89 V, ground |

## Gain code

The gain is set in cell 1 by a code from 0 to 6, which gives 3 × code dB.
Cell 2 always runs at full gain. The select lines form a thermometer code, so
each step of the code changes exactly one line and the gain moves
monotonically. A low line leaves its element in the full-gain state, so all
lines low, or undriven, give 18 dB.

| Code | Gain | sel_n0 | sel_n1 | sel_n2 | sel_n3 | sel_n4 | sel_n5 | Cell 1 |
|---|---|---|---|---|---|---|---|---|
| 6 | 18 dB | 0 | 0 | 0 | 0 | 0 | 0 | Rs of 5 units |
| 5 | 15 dB | 1 | 0 | 0 | 0 | 0 | 0 | Rs of 7 units |
| 4 | 12 dB | 1 | 1 | 0 | 0 | 0 | 0 | Rs of 10 units |
| 3 | 9 dB | 1 | 1 | 1 | 0 | 0 | 0 | Rs of 14 units |
| 2 | 6 dB | 1 | 1 | 1 | 1 | 0 | 0 | Rs of 20 units |
| 1 | 3 dB | 1 | 1 | 1 | 1 | 1 | 0 | Rs of 20 units, 3 of 21 cascode fingers steered to the other output |
| 0 | 0 dB | 1 | 1 | 1 | 1 | 1 | 1 | Rs of 20 units, 6 of 24 cascode fingers steered |

Codes 6 to 2 lengthen Rs, a string of 20 like units about its centre, in
steps of √2: a closed switch shorts the span between two taps placed
symmetrically about the centre, so its two ends sit at the differential
virtual ground, and only the outermost closed switch is in series with Rs.
Cs shrinks with it in switched sections, so that the peaking zero stays in
place. Codes 1 and 0 leave Rs alone and steer a share of each mirror's
current to the opposite output through cascode fingers that are otherwise
off, so each output keeps its DC current and its drain capacitance.

Measured at each code in the CI run of commit 26f502c, extracted cell. The
flatness at codes 0, 2 and 6 is the worst of tt over 3 V × 3 T; at the inner
codes CI runs tt alone, and the whole grid is in `doc/flatness_codes.txt`.
HD3 runs at codes 0, 2 and 6 only.

| Code | Gain at tt (dB) | Step from the code below (dB) | Bandwidth, worst corner (MHz) | Flatness (dB) | HD3 at 300 mVppd, worst corner (dBc) | Noise at 10 MHz, tt (nV/√Hz) |
|---|---|---|---|---|---|---|
| 6 | 17.58 | 2.79 | 538 | 0.256 | -54.8 | 9.6 |
| 5 | 14.79 | 2.95 | 541 | 0.236 (tt only) | not run | 12.3 |
| 4 | 11.84 | 2.76 | 560 | 0.152 (tt only) | not run | 16.3 |
| 3 | 9.08 | 2.81 | 584 | 0.098 (tt only) | not run | 21.7 |
| 2 | 6.27 | 3.22 | 602 | 0.389 | -55.0 | 29.4 |
| 1 | 3.05 | 3.26 | 608 | 0.300 (tt only) | not run | 42.1 |
| 0 | -0.21 | - | 611 | 0.395 | -52.9 | 60.4 |

## Files

| Path | Contents |
|---|---|
| `circuit/` | the netlists: `postamp.spice` (top level), `postamp_cell.spice`, `postamp_cmfb.spice`, `postamp_select.spice` (a select-line input), `postamp_bias.spice`, `postamp_servo.spice` |
| `benches/` | ngspice decks, their post-processing, the front-end source, limiting-stage load and select-line drivers (`lane.spice`), the loop-gain command bench, the gain-step bench (`steps.py`), and the runner of the op and hd3 decks on the extracted cell |
| `measure/` | measurement code: wave files, eye, harmonics, loop gain, netlist probe, device lookup by terminal nets |
| `layout/` | the drawing library (`draw.py`), the unit cell's layout script, the fold of its extraction, and the picture script |
| `sizing/` | gm/ID tables built from ngspice sweeps (into `build/sizing`), and the sizing of each block |
| `signoff/` | the sign-off configurations (`postamp.toml` for every row, `postamp_cell.toml` for the drawn cell), the locked limits and the open items |
| `study/` | configurations for studies that CI does not run (`make mirror-study`, `make crossed-study` for 24 crossed corners, `make flatness-codes` for the flatness at the inner gain codes) |
| `tests/` | tests of the measurement code and the fold, their cases, and the planted faults |
| `model/` | the Verilog-A model (`postamp.va`), compiled by `make model` |
| `doc/` | the datasheet and its curves (`make datasheet`), the model records (`make model-records`), design notes, the design review and the layout picture |

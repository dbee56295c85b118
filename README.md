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
cell 1's outputs, which takes the mirrors' offset out of the eye.

```
 inp ---------> [ cell 1 ] --midp/midn--+--> [ cell 2 ] --+--> outp --> limiting stage
 inn ---------> [  9 dB  ] -------------+--> [  9 dB  ] --+--> outn
                     ^ ib1              ^         ^ ib2    |
                     |                  +-- [ offset servo ]<+
                     |                  |         ^ ib3
 en -----------> [ bias: constant-gm reference, start-up, sinks ]
```

## Results

The table is the specification table of the CI run of commit e7f8711 on
2026-12-20 (`.ci/run` on a clean clone, 15 min 51 s on 8 cores). Both
positions of the unit cell are the drawn cell's extraction (signoff's
extraction with its fingers folded back into devices), and the bias block and
the offset servo are schematic. signoff prints these rows as "met on the
schematic", because two of the three blocks are not drawn; the Netlist column
says which netlist each figure comes from. For a row with two bounds the
figure is the worst one against the bound that binds. The verdict of
`signoff/postamp.toml` is SIGNOFF OPEN, because the model row has no figure
yet, and that of `signoff/postamp_cell.toml` is SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| differential gain at 50 MHz, input pins to output pins | at least 16.5 (17.72 to 18.11) | 17.72 | dB | ff_hot | extracted cell | met |
| -3 dB bandwidth | at least 500 | 541.1 | MHz | ss_hot | extracted cell | met |
| largest deviation of the gain from its 50 MHz value between 1 and 300 MHz, tt over 3 supplies and 3 temperatures | at most 0.5 | 0.212 | dB | tt, -40 °C, 1.89 V | extracted cell | met |
| third harmonic at 300 mVppd differential output and 100 MHz | at most -40 | -53.63 | dBc | ss_cold | extracted cell | met |
| supply to differential output rejection at 10 MHz, every sample of fixed-seed mismatch | at least 35 | 44.95 | dB | ff_hot sample 4 | extracted cell | met |
| supply power, tt over 3 supplies and 3 temperatures | at most 18 | 14.00 | mW | tt, 85 °C, 1.89 V | extracted cell | met |
| gain of the Verilog-A model less that of the extracted transistors, at 100 MHz | -0.5 to 0.5 | | dB | | | not measured (no model yet) |
| vertical eye opening, 30 mVppd 1 Gb/s PRBS7 from the 100 Ω source | at least 150 | 236.0 | mV | tt | extracted cell | met |
| transient gain on the settled bits of the PRBS7 | at least 16.5 (17.52 to 18.12) | 17.52 | dB | ss_hot | extracted cell | met |
| phase margin of the FVF loops, differential and common mode, both cells | at least 45 | 68.6 | deg | ss_cold | extracted cell | met |
| phase margin of the CMFB loops of both cells | at least 45 | 76.9 | deg | ff_hot | extracted cell | met |
| gain after a supply ramp from 0 V and after an en cycle | at least 16.5 (17.51 to 18.19) | 17.51 | dB | ff_hot | extracted cell | met |
| input-referred noise of the amplifier alone at 10 MHz (stretch) | at most 6 | 9.37 | nV/√Hz | tt | extracted cell | missed (stretch, gates nothing) |
| least VDS - VDSAT of the signal-path devices at the operating point | at least 50 | 226.9 | mV | ff_hot | extracted cell | met |
| least VDS - VDSAT of cell 2's M1 to M4 | at least 100 | 226.9 | mV | ff_hot | extracted cell | met |
| least VDS - VDSAT of the CMFB pair and tail | at least 50 | 179.0 | mV | ff_hot | extracted cell | met |
| largest VDS7 - VDS3 (and VDS8 - VDS4) | at most 20 | 4.80 | mV | ff_hot | extracted cell | met |
| largest output common mode less input common mode of a cell | at most 20 | 8.95 | mV | ss_cold | extracted cell | met |
| least VDS - VDSAT of the cell sinks' cascodes | at least 50 | 233.6 | mV | ss_hot | extracted cell | met |
| supply rejection at 10 MHz without mismatch | at least 50 | 66.2 | dB | ff_cold | extracted cell | met |
| gain at 1.71 and 1.89 V and -40 and 85 °C at every corner | at least 16.5 (17.26 to 18.22) | 17.26 | dB | ff_cold, 85 °C, 1.71 V | extracted cell | met |
| least VDS - VDSAT of the signal path at 1.71 V, fast corners | at least 50 | 225.9 | mV | ff_hot, 1.71 V | extracted cell | met |
| least VDS - VDSAT of the signal path under signal at 1.71 V, fast corners | at least 50 | 164.2 | mV | ff_hot, 1.71 V | extracted cell | met |
| least VDS - VDSAT of the signal path over 10 periods at 300 mVppd | at least 50 | 171.1 | mV | ff_hot | extracted cell | met |
| output swing of the hd3 bench | 285 to 315 | 299.5 | mVppd | ss_hot | extracted cell | met |
| reference current after each start-up event against its final value | at most 5 | 0.108 | % | ss_cold | extracted cell | met |
| start-up path current once running, share of the reference | at most 1 | 1.8e-05 | % | ff_hot | extracted cell | met |
| supply current with en low | at most 1 | 0.0301 | µA | ff_hot | extracted cell | met |
| the two cell sinks against each other | at most 1 | 7e-12 | % | ss_hot | schematic (bias block) | met |
| sink current change from 1.71 to 1.89 V | at most 2 | 0.669 | % | ss_cold | schematic (bias block) | met |
| sink current change over 0.5 to 1.4 V on its pin | at most 1 | 0.367 | % | ff_cold | schematic (bias block) | met |
| phase margin of the offset servo loop | at least 60 | 76.2 | deg | ff_cold | extracted cell | met |
| low-frequency -3 dB corner set by the offset servo | at most 50 | 32.8 | kHz | ff_cold | extracted cell | met |
| VDS - VDSAT of the servo's tail sink | at least 50 | 161 | mV | ss_cold | extracted cell | met |
| how far the servo's trim pair is switched, every mismatch sample | at most 0.7 | 0.346 | | ss_cold sample 2 | extracted cell | met |
| differential output offset, every mismatch sample | at most 5 | 0.92 | mV | tt sample 11 | extracted cell | met |
| vertical eye opening about 0 V, every mismatch sample | at least 150 | 227.3 | mV | tt sample 3 | extracted cell | met |
| third harmonic at 300 mVppd, every mismatch sample | at most -40 | -54.85 | dBc | tt sample 3 | extracted cell | met |
| gain of one cell at 50 MHz into cell 2's input (`signoff/postamp_cell.toml`, tt, ss_hot, ff_cold) | 8.25 to 9.75 | 8.84 | dB | ss_hot | extracted cell, schematic bias | met |

The same run found zero DRC errors in KLayout's and Magic's decks and an LVS
match for the drawn cell, and caught both planted faults (the mirror slip
by the gain row, the layout slip by LVS). `signoff/pending` lists what is
still open.

## Layout

![unit cell](doc/layout.png)

The unit cell is 102.4 µm by 122.5 µm (12,556 µm² by signoff's figure). `layout/postamp_cell.py`
draws it with gdstk, and `layout/picture.py` made the picture from that GDS
(`make picture`). From bottom to top: the mirror array and its source
resistors, the followers and cascodes in isolated p-wells of one deep
n-well, the RL/Rs array under the two Cs halves and the CMFB Miller
capacitor, and the PMOS sources, loads and CMFB diodes under the vdd rail.

## Commands

The main job installs the Python packages it imports, builds the gm/ID tables
and the drawn cell's folded extraction, and runs every bench at the typical
corner, printing its figures:

    make typical

The tests are what CI runs: the same set-up, the measurement-code tests, the
whole sign-off on each configuration in `signoff/`, and the list of open
items:

    make check

Three more targets make what is committed from outside CI. `make datasheet
RUN=DIR` draws the datasheet's curves and rewrites its table of
characteristics from the outputs of one sign-off run (`DIR` is that run's
`build/signoff/postamp`); `make model-records` fits the model at each corner
and records its HD3 up to 600 mVppd and an eye over one PRBS15 period in
`doc/model_records.rst`; `make picture` draws `doc/layout.png`.

The project needs the sign-off command `signoff` on the PATH, ngspice 45,
OpenVAF (which compiles the behavioural model), Magic, netgen and KLayout
(which the sign-off runs), the SKY130 PDK under `$PDK_ROOT`, and Python 3;
both commands install numpy, scipy, gdstk and matplotlib with pip, and
`patch` where it is missing.
`signoff` judges every row of the specification on the benches of this
project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make check` prints.

## Ports

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | 1.2 V common mode from the front end, 100 Ω differential source |
| outp, outn | out | 1.2 V common mode, drives the limiting-stage input |
| en | in | 1.8 V CMOS level, high runs the amplifier, low takes every current to zero |
| vdd, vss | supply | 1.71 to 1.89 V, ground |

## Files

| Path | Contents |
|---|---|
| `circuit/` | the netlists: `postamp.spice` (top level), `postamp_cell.spice`, `postamp_cmfb.spice`, `postamp_bias.spice`, `postamp_servo.spice` |
| `benches/` | ngspice decks, their post-processing, the front-end source and limiting-stage load (`lane.spice`), the loop-gain command bench, and the runner of the op and hd3 decks on the extracted cell |
| `measure/` | measurement code: wave files, eye, harmonics, loop gain, netlist probe, device lookup by terminal nets |
| `layout/` | the drawing library (`draw.py`), the unit cell's layout script, the fold of its extraction, and the picture script |
| `sizing/` | gm/ID tables built from ngspice sweeps (into `build/sizing`), and the sizing of each block |
| `signoff/` | the sign-off configurations (`postamp.toml` for every row, `postamp_cell.toml` for the drawn cell), the locked limits and the open items |
| `study/` | configurations for studies that CI does not run (`make mirror-study`, `make crossed-study` for 24 crossed corners) |
| `tests/` | tests of the measurement code and the fold, their cases, and the planted faults |
| `model/` | the Verilog-A model (`postamp.va`), compiled by `make model` |
| `doc/` | the datasheet and its curves (`make datasheet`), the model records (`make model-records`), design notes, the design review and the layout picture |

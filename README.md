# moltia

moltia is a capacitive-feedback transimpedance readout for CMOS-MEMS plate
resonators on IHP SG13G2, built from sg13_hv devices at 3.3 V for a resonant
gas-sensor chip. The input current of the resonator flows through a small
feedback capacitor C1 into node X, where C2 (26 times C1) to ground forms a
capacitive current divider. The input device M1 therefore carries 27 times
the input current, and its replica M1r copies that current into the
diode-connected PMOS load M4. The transimpedance is set by C2/C1 and 1/gm4,
so the sense-node parasitic Cp moves only the loop gain of the first stage
and not the gain. A PMOS source follower with a triode NMOS in shunt-shunt
feedback sets the gain from the static pin VCTRL, and an inverting
resistor-loaded stage drives the 2 pF drive electrode.

```
                       Cp to VSS                          VCTRL
                           |                                |
resonator ---[0 V]---------+-- IN --> moltia_front --D--> moltia_follower --S2--> moltia_drive --> OUT --> drive electrode
(Rm, Lm, Cm                          C1 C2 M1 M1r M4      Cc M5 M6 M7             Cc3 M8 RL              (2 pF)
 with C0 across)                           ^                     ^                      ^
                                           +------------- moltia_bias <-- IREF ---------+
```

## Results

Every figure below comes from `signoff run signoff/moltia.toml` over the
corners tt, ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V,
-20 C) and ff_hot (3.6 V, 85 C). The first stage moltia_front is simulated
from its extracted layout (capacitance only), and the bias, follower and
drive blocks from their schematics, so the view of every channel row is
"extracted first stage, schematic rest". The drive row simulates the drive
stage alone, from its schematic. Worst is the worst corner, and typical is
tt. The highest gain setting is VCTRL = 1.5 V.

| row | limit | typical | worst | worst at | view |
|---|---|---|---|---|---|
| transimpedance at 1 MHz, Cp 100 fF (dBOhm) | at least 110 | 128.1 | 126.6 | ff_hot | extracted first stage |
| transimpedance, 12 mismatch samples at tt (dBOhm) | at least 110 | | 127.4 | sample 7 | extracted first stage |
| transimpedance, stretch (dBOhm) | at least 118 at tt | 128.1 | | | extracted first stage |
| -3 dB bandwidth (MHz) | at least 5 | 6.94 | 6.10 | ss_hot | extracted first stage |
| Zt change, Cp 20 to 200 fF (dB) | at most 1 | 0.075 | 0.098 | ss_hot | extracted first stage |
| input noise at 2 MHz (fA/rtHz) | at most 350 | 204 | 218 | ff_hot | extracted first stage |
| gain span over VCTRL (dB) | at least 6 | 9.20 | 8.91 | ss_hot | extracted first stage |
| drive stage gain (dB) | at least 18 | 23.1 | 21.0 | ff_hot | schematic |
| phase margin, Cp 20 and 200 fF (deg) | at least 55 | 87.4 | 87.2 | ff_cold, Cp 20 fF | extracted first stage |
| power (mW) | at most 2.5 at tt | 2.09 | | | extracted first stage |
| readout, 1.147 MHz, Q 2100 (dBOhm) | at least 110 at tt | 128.1 | | | extracted first stage |
| readout, 3.789 MHz, Q 210 (dBOhm) | at least 110 | 127.1 | 125.6 | ff_hot | extracted first stage |
| start-up settling (ms) | at most 20 | 1.35 | 1.94 | ss_cold | extracted first stage |
| model against transistors at VCTRL 1.5 V (dB) | at most 1 | 0.004 | 0.006 | ss_hot | model |
| model transimpedance (dBOhm) | at least 110, own row | 128.1 | 126.6 | ff_hot | model |
| model oscillator swing at OUT, stretch (V) | at least 0.1 | 3.11 | 2.80 | ss_hot | model |

The same run prints figures that no row judges. At tt the first-stage
crossover is 11.1 MHz with Cp 20 fF and 6.1 MHz with Cp 200 fF
(`pm.fu_mhz`), and the follower loop stays below unity gain with a peak of
-2.8 dB (`pm.follower_peak_db`). The low-frequency -3 dB point is 6.9 kHz
(`zt.lf_khz`). At the lowest gain (VCTRL = 3.3 V) the input noise rises to
855 fA/rtHz (`noise.in_low_fa`), because the transimpedance falls by 9 dB
while the noise of the follower and the drive stage stays.

### The drawn first stage

`layout/moltia_front.tcl` draws moltia_front in Magic with the kit's device
generators, and `signoff run signoff/moltia_front.toml` signs it off on its
own: zero errors in the kit's KLayout DRC deck, an LVS match against the
schematic, and one row of the project's own on the extracted block. C1 sits
at the centre of a 3 by 9 array of unit cap_cmim cells, with the 26 C2
units around it and a ring of 28 dummy units, both plates on VSS. M1 and
M1r, and the cascodes M2 and M2r, are interdigitated with dummies at the
ends, and the pseudo-resistor pair sits beside its replica. The block is
17,315 um2, and its extracted wiring adds 413 fF in all.

![moltia_front layout](doc/moltia_front_layout.png)

The row `front_crossover` asks for a first-stage loop crossover of at least
4.3 MHz at Cp 200 fF and the highest gain, with the stage biased by
moltia_bias and loaded by moltia_follower and moltia_drive. The 5 MHz
channel bandwidth at Cp 100 fF needs about 5.6 MHz of crossover there,
which is 4.3 MHz at Cp 200 fF.

| corner | crossover, extracted (MHz) | phase margin (deg) |
|---|---|---|
| tt | 6.09 | 88.6 |
| ss_hot | 5.34 | 88.7 |
| ff_cold | 6.83 | 88.5 |

### The model

`model/moltia.va` is a Verilog-A model of the channel for OpenVAF, written
as the equations of the design: gm1 into X with C1 from IN and C2 to ground
around the real Cp, the replica into 1/gm4, the follower with its gain, its
output resistance and the conductance of M7 against VCTRL, the drive stage
into the 2 pF electrode, the pseudo-resistor corners, and the limits of X
and OUT. It has no fixed parameter set. The `model` bench
(`model/agreement.tcl`) takes every parameter from AC runs and two short
transients of the blocks at its corner (`model/extract.tcl`), and compares
the model with the transistor channel at 1 MHz at both ends of the gain
pin. The model stays within 0.006 dB of the transistors at VCTRL = 1.5 V
and within 0.018 dB at 3.3 V, at every corner. The `oscillator` bench
(`model/oscillator.tcl`) extracts the model in the same way, closes the
loop with resonator 1 and measures its swing, frequency and start-up from
`model/envelope.tcl`. The loop oscillates at every corner, near 1.1466 MHz,
and settles within 2.1 to 4.6 ms with OUT clipped by the drive stage.

`doc/datasheet.rst` is the user guide, with the pins, the gain law, the
results and the main curves.

The corner crossings, the operating-point margins of every transistor and
the 30-sample mismatch runs of span, drive and cp are in `doc/corners.rst`.

## Pins

| pin | range | note |
|---|---|---|
| VDD | 3.0 to 3.6 V | one supply |
| VSS | 0 V | |
| IREF | 10 uA into the pin | reference current into a stacked NMOS diode pair |
| IN | about VDD - 0.8 V DC | sense electrode, held at virtual ground |
| OUT | about VDD - 1.2 V DC | drive electrode, 2 pF |
| VCTRL | 1.5 to 3.3 V | gain pin, gate only; highest gain at 1.5 V |

## Files

| path | contents |
|---|---|
| xschem/ | the leaf cells moltia_bias, moltia_front, moltia_follower and moltia_drive, with symbols |
| spice/moltia.spice | the channel, and moltia_loops, the channel with its two loop junctions brought out |
| layout/ | moltia_front.tcl, the Magic script that draws the first stage, and plot.py for its picture |
| model/ | moltia.va, the Verilog-A model, and the Tcl of its parameter extraction, the model and oscillator benches and the envelope measurement |
| benches/ | one ngspice deck per bench, the resonator and supply fixture, and the configurations crossings.toml, mismatch.toml and datasheet.toml that run outside CI |
| scripts/ | Tcl measurements on waveforms (Fourier fit of the readout, start-up settling) and the crossing and operating-point reports |
| tests/ | tcltest cases, their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations moltia.toml (the channel) and moltia_front.toml (the drawn first stage), and the pending list |
| doc/ | the datasheet with its plots and their gnuplot scripts in doc/plots/, the plan review table, the design failure notes, the corner, crossing and operating-point pages, and the layout picture |

## Build and test

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice, OpenVAF,
Magic, Netgen, KLayout, Tcl with tcltest 2.5, and `signoff`, the project's
sign-off command. `make datasheet` also needs gnuplot, which it installs
from the `gnuplot-nox` package when it is missing. `signoff` is a tool this project needs and does not ship. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is on the pending list.

`make` writes the netlists from the schematics, draws the first stage and
runs the zt and readout_q210 benches at the typical corner, printing their
figures. `make model` compiles the Verilog-A model into
`build/model/moltia.osdi`. `make sim BENCH=pm CORNER=ss_hot` runs one bench
at one corner.
`make layout` writes `build/layout/moltia_front.gds`, and `make layout-png`
redraws `doc/moltia_front_layout.png` from it with KLayout.

The test command is:

```
make check
```

It runs the tcltest cases of the scripts, prints `signoff/pending`, and runs
`signoff run` whole on `signoff/moltia.toml` and then on
`signoff/moltia_front.toml`, failing if either ends in FAIL or ERROR. CI
calls it from `.ci/run`, which also installs what is missing. On 8 cores the
whole CI run took 163 s of wall time in a fresh clone, with CI=true and an
empty HOME, and both `moltia.toml` and `moltia_front.toml` ended in
SIGNOFF PASS.

These targets run outside CI, and their results are recorded in
`doc/corners.rst`:

| target | what it runs | wall time on 8 cores |
|---|---|---|
| `make crossings` | the shortest bench of each block at the four crossings, written to `doc/crossings.rst` | 191 s |
| `make op-margins` | the operating point of every transistor at nine corners, written to `doc/op_margins.rst` | 16 s |
| `make op CORNER=name` | the same report for one corner, printed | a few seconds |
| `make mismatch` | span, drive and cp over 30 fixed-seed samples at tt | 157 s |
| `make datasheet` | the datasheet benches of `benches/datasheet.toml` and the oscillator at tt, and the plots of `doc/datasheet.rst` from the gnuplot scripts in `doc/plots/` | 135 s |

## Open items

`signoff/pending` lists what is not built or not met yet, and every CI run
prints it. It is empty, because every row, cell and fault of the
specification is built and met.

Four faults are planted, each a patch in `tests/faults/` that signoff
applies to a copy. The drive load RL entered 4 um wide in place of 2 um
costs the drive stage 6 dB, and the `drive_gain` row of `moltia.toml`
catches it. The follower coupling capacitor CC entered 3.15 um square in
place of 31.5 um moves the model's parameter `cc` from 1.5 pF to 15 fF and
its transimpedance to about 101.5 dBOhm, and the `model_gain` row on
`model.zt_db` catches it. In `moltia_front.toml`, C2 entered as one unit in
place of 26 and a TopMetal1 strip that leaves one C2 unit floating are both
caught by LVS.

moltia has no logic. Its gain is set by the static pin VCTRL and nothing
switches during a run, so it has no logic bench, no reset test, no logic
fault and no OpenROAD flow.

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

Every figure below comes from `signoff run signoff/moltia.toml` in the CI
run recorded under Build and test, over the corners tt, ss_cold (3.0 V,
-20 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -20 C) and ff_hot (3.6 V,
85 C). All four blocks are simulated from their extracted layouts
(capacitance only), so the view of every transistor row is "extracted", and
signoff's table labels every row met with no schematic view. The drive row
simulates the drive stage alone, fed from a 450 Ohm source with its bias
from bench sources. Worst is the worst corner, and typical is tt. The
highest gain setting is VCTRL = 1.5 V.

| row | limit | typical | worst | worst at | view |
|---|---|---|---|---|---|
| transimpedance at 1 MHz, Cp 100 fF (dBOhm) | at least 110 | 128.3 | 126.8 | ff_hot | extracted |
| transimpedance, 12 mismatch samples at tt (dBOhm) | at least 110 | | 127.7 | sample 12 | extracted |
| transimpedance, stretch (dBOhm) | at least 118 at tt | 128.3 | | | extracted |
| -3 dB bandwidth (MHz) | at least 5 | 6.88 | 6.05 | ss_hot | extracted |
| Zt change, Cp 20 to 200 fF (dB) | at most 1 | 0.077 | 0.100 | ss_hot | extracted |
| input noise at 2 MHz, highest gain (fA/rtHz) | at most 350 | 182 | 193 | ff_hot | extracted |
| input noise at 2 MHz, lowest gain, VCTRL 3.3 V (fA/rtHz) | at most 350 | 311 | 329 | ff_hot | extracted |
| input noise at 2 MHz, worst over VCTRL in 0.1 V steps (fA/rtHz) | at most 350, own row | 311 | 329 | ff_hot, 3.3 V | extracted |
| input noise at 2 MHz, highest gain, held (fA/rtHz) | at most 214, own row | 182 | 193 | ff_hot | extracted |
| gain span over VCTRL (dB) | at least 6 | 9.19 | 8.87 | ss_hot | extracted |
| drive stage gain (dB) | at least 18 | 23.1 | 21.0 | ff_hot | extracted |
| phase margin, Cp 20 and 200 fF (deg) | at least 55 | 87.6 | 87.5 | ff_cold, Cp 20 fF | extracted |
| power at the operating point, readout (mW) | at most 2.5 at tt | 2.10 | | | extracted |
| readout, 1.147 MHz, Q 2100 (dBOhm) | at least 110 at tt | 128.2 | | | extracted |
| readout, 3.789 MHz, Q 210 (dBOhm) | at least 110 | 127.3 | 125.8 | ff_hot | extracted |
| start-up settling (ms) | at most 20 | 1.30 | 1.88 | ss_cold | extracted |
| model against transistors at VCTRL 1.5 V (dB) | at most 1 | 0.0026 | 0.0046 | ff_cold | model |
| model transimpedance (dBOhm) | at least 110, own row | 128.3 | 126.8 | ff_hot | model |
| model oscillator swing at OUT, stretch (V) | at least 0.1 | 3.09 | 2.78 | ss_hot | model |

The same run prints figures that no row judges. At tt the first-stage
crossover is 10.9 MHz with Cp 20 fF and 6.0 MHz with Cp 200 fF
(`pm.fu_mhz`), and the follower loop stays below unity gain with a peak of
-2.6 dB (`pm.follower_peak_db`). The low-frequency -3 dB point is 6.8 kHz
(`zt.lf_khz`). The noise bench steps the gain pin by 0.1 V from 1.5 to
3.3 V and prints the input noise at every step (`noise.in_pin_NN_fa`). It
rises once M7 conducts, from about 2.3 V at tt, and is highest at 3.3 V.

### Noise breakdown

`make noise-breakdown` runs `benches/noise_breakdown.sp` at tt on the
extracted blocks and writes `doc/noise_breakdown.rst`, the output noise at
2 MHz by device, summed under each device's schematic name. Its five
largest contributors at each end of the gain pin, from the run on the
extracted blocks of commit 3e52057 that wrote the committed page, are:

| rank | VCTRL 1.5 V (182.3 fA/rtHz) | share | VCTRL 3.3 V (311.0 fA/rtHz) | share |
|---|---|---|---|---|
| 1 | moltia_front M1R | 31.3 % | moltia_follower M5 | 33.9 % |
| 2 | moltia_front M1 | 29.7 % | moltia_follower M6 | 11.3 % |
| 3 | moltia_front MN1 | 15.8 % | moltia_front M1R | 10.8 % |
| 4 | moltia_front M4 | 11.1 % | moltia_front M1 | 10.2 % |
| 5 | moltia_front MNF | 4.7 % | moltia_front MN1 | 5.4 % |

Before the follower's reference was filtered, the same run gave 841 fA/rtHz
at 3.3 V, with 36 % of the noise power in the follower's mirror reference
MP0 and 27 % and 23 % in the bias devices MN0 and MN4 that feed it. M6
multiplies that chain by 15 into S2, and M7 carries it into D once it
conducts. The gates of M6 and MPR now take PB through the MOS resistor MF
(about 80 MOhm) and CF, and the mirror units are 2 um long for a lower
gm/Id. moltia_bias itself is not filtered (`doc/failures.rst`, "Bias
reference filters").

### The drawn blocks

Every block is drawn by a short Magic Tcl script in `layout/`, which places
the kit's device generators and wires them through the shared wrappers of
`layout/draw.tcl`. Each block is signed off on its own by `signoff run
signoff/BLOCK.toml`: zero errors in the kit's KLayout DRC deck, an LVS match
against its schematic, and one row of the project's own on the extracted
block, at tt, ss_hot and ff_cold. Its bench loads the block with its real
neighbours, which come into the deck as their schematic subcircuits. Every
port ends on the block's edge, labelled on metal in the top cell. The ports
of neighbouring blocks do not line up, though. D and S2 each change metal
and position from one block to the next, the bias outputs leave moltia_bias in
the reverse order of the follower's inputs, and VSS is on a different metal
in different blocks. Joining the blocks therefore needs a routed top, which
the moltia architecture plans as later work (section "Assembly of the
tops"). The wire loads between blocks in `spice/moltia.spice` are estimates
for that routing. The size in the table is the bounding box of the top cell
that `make layout` prints.

| block | size (um) | area (um2) | wiring (fF) | row | limit | tt | worst |
|---|---|---|---|---|---|---|---|
| moltia_bias | 42.5 x 42.9 | 1,838 | 170 | current from IBN_F into the first stage (uA) | 7.1 to 21 | 10.11 | 10.06 (ss_hot) |
| moltia_front | 125.3 x 111.5 | 13,971 | 420 | first-stage crossover at Cp 200 fF (MHz) | at least 4.3 | 6.04 | 5.29 (ss_hot) |
| moltia_follower | 151.5 x 63.7 | 9,655 | 493 | gain from D to S2 at 1 MHz, M7 off | at least 0.6 | 0.803 | 0.800 (ff_cold) |
| moltia_drive | 88.4 x 46.2 | 4,080 | 204 | gain from S2 to OUT at 1 MHz in the channel (dB) | at least 18 | 23.0 | 22.8 (ss_hot) |

The limits follow from the channel. Below 7.1 uA from IBN_F the first-stage
crossover at ss_hot falls under 4.3 MHz, and above 21 uA the power at tt
passes 2.5 mW. A first-stage crossover of 4.3 MHz at Cp 200 fF is about
5.6 MHz at Cp 100 fF, which the 5 MHz channel bandwidth needs. The oscillator
loop with resonator 1 needs 124.6 dBOhm at every corner, which leaves the
follower at least -4.5 dB (0.6). The drive row takes the specification's
18 dB.

![moltia_bias layout](doc/moltia_bias_layout.png)

moltia_bias places its NMOS mirror units in one row about the reference MN0
(E MN4 MN2 MN0 MN1 MN3 E, E a dummy) with the cascodes in the row above in
the same order. Each NMOS output is a single unit one or two places from
MN0, so these outputs are not common-centroid. Each 8 um PMOS mirror device
is split in two halves, placed E 4a 3a 2a 0a 0b 2b 3b 4b E, so that every
output is centred on MP0. The NMOS groups sit in a p+ ring on VSS and the
PMOS groups in one n-well with its n+ ring on VDD. All outputs end on the
right-hand edge.

![moltia_front layout](doc/moltia_front_layout.png)

moltia_front places C1 at the centre of a 3 by 9 array of unit cap_cmim
cells with the 26 units of C2 around it. M1 and M1r, and the cascodes M2
and M2r in two common-centroid rows, are interdigitated with dummies at the
ends. The sink diode MND sits in the fourth of eight places of its row
(E MN1 MN1 MND MN1 MN1 MN1 E), as the cascode diode MNC does in the row
below. With five MN1 units and one MND a row cannot be symmetric, so the
centroid of the MN1 units lies 0.6 of a pitch (2.0 um) from MND. p+ rings on
VSS surround M1's well and the pseudo-resistor group with M4. IN and FB end
side by side on the top edge, with D, IPR, IBP, VDD and VSS, and IBN leaves
on the left edge.

The array has no ring of dummy capacitors. The kit's model draws the
mismatch of a cap_cmim as 1 % over the square root of its area in um2,
which is 0.12 % for an 8.11 um unit. That puts one sigma of the gain factor
1 + C2/C1 at 0.12 %, or 0.011 dB, against 16.8 dB of margin on the
transimpedance row at its worst corner. A dummy ring guards only against
the edge effects of the MIM etch, which the kit does not model. Even 1 % on
each of the 20 edge units of C2 would move the gain by under 0.07 dB. The
28 dummies are gone, so the VSS sheet under the array shrinks from 137 by
65 um to 113 by 41 um, and with the trunks drawn closer the block is
13,971 um2 in place of 17,290 um2.

![moltia_follower layout](doc/moltia_follower_layout.png)

moltia_follower places M6 and its cascode M6C as 30 matched columns in two
rows, with the reference MP0 and the replica MPR among them (common
centroid, dummies at the ends), in one n-well on VDD. The 2 um gates of the
upper row make it 151.5 um long. The two MP0 gates keep their own PB pads,
and the M6 and MPR gates between them are joined on a PBF strap along the
top of the row, across the upper row from the S2 bus. The filter resistor MF and
its replica MFR sit side by side in a third row of the same well, between
the MP0 columns. CF lies over the east end of the mirror, with its VDD
bottom plate between the PBF top plate and the wiring below. MNS stands
west of CG in a ring of its own, and PG runs from it to the filter row in
Metal5. M5 is one 27-finger device in its own n-well, with its body ring on
S2. The replicas M5R and M4R sit beside M5, the pseudo-resistor pair MRA and
MRB beside MRR, and CC and CG next to G2. CC is drawn as four 15.75 um units
in parallel, because the kit's generator stops at 30 um, and RC as one 72 um
strip along the top edge. The extracted wiring puts 178 fF on S2, 82 fF on
G2 and 86 fF on PBF, against the 20 fF and 10 fF that the schematic
estimated for S2 and G2 before the block was drawn.

![moltia_drive layout](doc/moltia_drive_layout.png)

moltia_drive places M8 in two halves with its mirror unit M0 between them,
and the cascode M9 and M0C in the row above in the same order, in a p+ ring
on VSS. C3 is four 19.5 um units in parallel next to G8. RB and RL are
each one strip of its full length with a dummy strip beside it. RB runs
along the top edge, and RL lies beside it, parallel and on the side away
from the edge, so that the two track.

Each picture is made by `make layout-png` from the GDS of `make layout`,
with the port names, the device groups and a 10 um bar, and shows the block
as drawn, not extracted.

### The model

`model/moltia.va` is a Verilog-A model of the channel for OpenVAF, written
as the equations of the design: gm1 into X with C1 from IN and C2 to ground
around the real Cp, the replica into 1/gm4, the follower with its gain, its
output resistance and the conductance of M7 against VCTRL, the drive stage
into the 2 pF electrode, the pseudo-resistor corners, and the limits of X
and OUT. It has no fixed parameter set. The `model` bench
(`model/agreement.tcl`) takes every parameter from AC runs and two short
transients of the extracted blocks at its corner (`model/extract.tcl`), and compares
the model with the transistor channel at 1 MHz at both ends of the gain
pin. The model stays within 0.0046 dB of the transistors at VCTRL = 1.5 V
and within 0.055 dB at 3.3 V, at every corner. Both are compared at the
frequency, Cp and gain-pin ends where the parameters were fitted. The `oscillator` bench
(`model/oscillator.tcl`) extracts the model in the same way, closes the
loop with resonator 1 and measures its swing, frequency and start-up from
`model/envelope.tcl`. The loop oscillates at every corner, at 1.1464 to
1.1468 MHz, and settles within 2.0 to 4.3 ms with OUT clipped by the drive
stage. The transistor loop swings less than the model's, because there the
follower limits S2 before the drive stage clips.

`doc/datasheet.rst` is the user guide, with the pins, the gain law, the
results and the main curves.

The corner crossings, the operating-point margins of every transistor and
the 30-sample mismatch runs of span, drive and cp are in `doc/corners.rst`.
The crossing and mismatch runs simulate the extracted blocks, and every
sample and crossing meets its row.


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
| layout/ | one Magic script per block (moltia_bias.tcl, moltia_front.tcl, moltia_follower.tcl, moltia_drive.tcl), the drawing wrappers they share in draw.tcl, and plot.py for the layout pictures |
| model/ | moltia.va, the Verilog-A model, and the Tcl of its parameter extraction, the model and oscillator benches and the envelope measurement |
| benches/ | one ngspice deck per bench, the resonator and supply fixture, and the configurations crossings.toml, mismatch.toml and datasheet.toml that run outside CI |
| scripts/ | Tcl measurements on waveforms (Fourier fit of the readout, start-up settling) and the crossing and operating-point reports |
| tests/ | tcltest cases, their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration moltia.toml of the channel, one configuration per drawn block (moltia_bias.toml, moltia_front.toml, moltia_follower.toml, moltia_drive.toml) with the kind, views and corners they share in blocks.common.toml, and the pending list |
| doc/ | the datasheet with its plots and their gnuplot scripts in doc/plots/, the plan review table, the design failure notes, the corner, crossing and operating-point pages, and the layout pictures |

## Build and test

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice, OpenVAF,
Magic, Netgen, KLayout, Tcl with tcltest 2.5, and `signoff`, the project's
sign-off command. `make datasheet` also needs gnuplot, which it installs
from the `gnuplot-nox` package when it is missing. `signoff` is a tool this
project needs and does not ship. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure is on the pending list.

`make` writes the netlists from the schematics, draws every block and
runs the zt and readout_q210 benches at the typical corner, printing their
figures. `make model` compiles the Verilog-A model into
`build/model/moltia.osdi`. `make sim BENCH=pm CORNER=ss_hot` runs one bench
at one corner.
`make layout` writes `build/layout/BLOCK.gds` for every script in `layout/`,
and `make layout-png` redraws `doc/BLOCK_layout.png` from them with KLayout.

The test command is:

```
make check
```

It runs the tcltest cases of the scripts, prints `signoff/pending`, and runs
`signoff run` whole on `signoff/moltia.toml` and then on the configuration
of every drawn block, failing if any ends in FAIL or ERROR. CI calls it from
`.ci/run`. That script installs Tcl and make from Debian's packages when
they are missing and checks for tcltest 2.5. It stops with a message naming
the tool when xschem, ngspice, OpenVAF, Magic, Netgen, KLayout or `signoff`
is missing, or when the kit is not under `$PDK_ROOT`, because these come
with the machine and not from a package. On 8 cores the whole CI run of
commit aeb10a8 took 471 s of wall time in a fresh clone beside the shared
folder, with CI=true and an empty HOME. Its 124 tcltest cases passed, and
all five configurations ended in SIGNOFF PASS.

These targets run outside CI, and their results are recorded in
`doc/corners.rst`:

| target | what it runs | wall time on 8 cores |
|---|---|---|
| `make crossings` | the shortest bench of each block at the four crossings, written to `doc/crossings.rst` | 488 s |
| `make op-margins` | the operating point of every transistor at nine corners, written to `doc/op_margins.rst` | 20 s |
| `make op CORNER=name` | the same report for one corner, printed | a few seconds |
| `make mismatch` | span, drive and cp over 30 fixed-seed samples at tt | 492 s, beside a `signoff run` |
| `make noise-breakdown` | `.noise` by device at 2 MHz at tt at both ends of the gain pin, written to `doc/noise_breakdown.rst` | 20 s |
| `make datasheet` | the datasheet benches of `benches/datasheet.toml` and the oscillator at tt, the plots of `doc/datasheet.rst` from the gnuplot scripts in `doc/plots/`, and the layout pictures | 344 s |

## Open items

`signoff/pending` lists what is not built or not met yet, and every CI run
prints it. It is empty, because every row, cell and fault of the
specification is built and met, the noise row at the lowest gain
(`noise_lowest_gain`) included.

Four faults are planted, each a patch in `tests/faults/` that signoff
applies to a copy. Because the channel simulates the drawn blocks, the two
circuit faults enter their slip in the schematic and in the layout script
alike. The drive load RL entered 4 um wide in place of 2 um costs the drive
stage 6 dB, and the `drive_gain` row of `moltia.toml` catches it (15.1 dB at
ff_hot). The follower coupling capacitor CC entered 4.5 um square in place
of 31.5 um, with its drawn units shrunk to match, leaves the model's
transimpedance at 107.5 to 110.2 dBOhm over the corners (below the
110 dBOhm of the `model_gain` row on `model.zt_db` at tt, ff_cold and
ff_hot; `signoff sim` of the model bench on a patched copy), and that row
catches it. A smaller CC, drawn at the kit's 2 um unit minimum, makes the
extraction solve a negative S2 capacitance at ff_cold and stop, so the row
gets no value (`doc/failures.rst`; the cause was not traced). In `moltia_front.toml`, C2 entered as one unit in
place of 26 and a TopMetal1 strip that leaves one C2 unit floating are both
caught by LVS.

moltia has no logic. Its gain is set by the static pin VCTRL and nothing
switches during a run, so it has no logic bench, no reset test, no logic
fault and no OpenROAD flow.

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

Every figure below comes from `signoff run signoff/moltia.toml` on the
schematic netlists (no block is drawn or extracted yet), over the corners tt,
ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -20 C) and
ff_hot (3.6 V, 85 C). Worst is the worst corner, and typical is tt. The
highest gain setting is VCTRL = 1.5 V.

| row | limit | typical | worst | worst at | source |
|---|---|---|---|---|---|
| transimpedance at 1 MHz, Cp 100 fF (dBOhm) | at least 110 | 128.1 | 126.6 | ff_hot | schematic |
| transimpedance, 12 mismatch samples at tt (dBOhm) | at least 110 | | 127.3 | sample 6 | schematic |
| transimpedance, stretch (dBOhm) | at least 118 at tt | 128.1 | | | schematic |
| -3 dB bandwidth (MHz) | at least 5 | 6.56 | 5.80 | ss_hot | schematic |
| Zt change, Cp 20 to 200 fF (dB) | at most 1 | 0.082 | 0.106 | ss_hot | schematic |
| input noise at 2 MHz (fA/rtHz) | at most 350 | 204 | 218 | ff_hot | schematic |
| gain span over VCTRL (dB) | at least 6 | 9.20 | 8.91 | ss_hot | schematic |
| drive stage gain (dB) | at least 18 | 23.1 | 21.0 | ff_hot | schematic |
| phase margin, Cp 20 and 200 fF (deg) | at least 55 | 87.4 | 87.3 | ff_cold, Cp 20 fF | schematic |
| power (mW) | at most 2.5 at tt | 2.09 | | | schematic |
| readout, 1.147 MHz, Q 2100 (dBOhm) | at least 110 at tt | 128.1 | | | schematic |
| readout, 3.789 MHz, Q 210 (dBOhm) | at least 110 | 127.1 | 125.5 | ff_hot | schematic |
| start-up settling (ms) | at most 20 | 1.36 | 1.95 | ss_cold | schematic |
| model against transistors (dB) | at most 1 | | | | not built |
| model oscillator swing, stretch (V) | at least 0.1 | | | | not built |

The same run prints figures that no row judges. At tt the first-stage
crossover is 9.8 MHz with Cp 20 fF and 5.7 MHz with Cp 200 fF
(`pm.fu_mhz`), and the follower loop stays below unity gain with a peak of
-2.8 dB (`pm.follower_peak_db`). The low-frequency -3 dB point is 7.3 kHz
(`zt.lf_khz`). At the lowest gain (VCTRL = 3.3 V) the input noise rises to
852 fA/rtHz (`noise.in_low_fa`), because the transimpedance falls by 9 dB
while the noise of the follower and the drive stage stays.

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
| benches/ | one ngspice deck per bench, and the resonator and supply fixture |
| scripts/ | Tcl measurements on waveforms (Fourier fit of the readout, start-up settling) |
| tests/ | tcltest cases, their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration moltia.toml and the pending list |
| doc/ | the plan review table and the design failure notes |

## Build and test

You need the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice, Tcl with
tcltest 2.5, and `signoff`, the project's sign-off command. `signoff` is a tool
this project needs and does not ship. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list.

`make` writes the netlists from the schematics and runs the zt and
readout_q210 benches at the typical corner, printing their figures.
`make sim BENCH=pm CORNER=ss_hot` runs one bench at one corner.

The test command is:

```
make check
```

It runs the tcltest cases of the measurement scripts, prints
`signoff/pending`, and runs `signoff run signoff/moltia.toml` whole. CI calls
it from `.ci/run`, which also installs what is missing. On 8 cores the whole
CI run took 41 s of wall time in a fresh clone.

## Open items

`signoff/pending` lists what is not built or not met yet: the Verilog-A
model and its agreement row, the oscillator stretch row, the drawn and
extracted first stage with its own DRC and LVS configuration, two of the
three planted faults, the corner crossings and the datasheet. The planted
circuit fault that is built enters C2 as one unit in place of 26, and the
transimpedance row catches it at every corner. moltia has no logic, so it
has no logic fault.

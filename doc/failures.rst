Design failures
===============

Each entry is a failure met while the channel was designed, with its cause
and the change that fixed it. Figures are from schematic simulation in
ngspice at the corner named. The block entries come from the testbenches
used while each block was designed, which the project does not keep, and
the bias entry comes from the startup bench of the channel.

Drive stage mirror error
------------------------

A plain diode mirror gave M8 258 uA in place of 280 uA at tt. At L = 0.5 um,
M8 had 0.39 V across it against 0.71 V on the diode. A cascode M0C on the
diode side, whose gate takes the drop across RB, now holds the mirror unit
at the drain voltage of M8, and the ratio is 28.09.

Drive stage output pole
-----------------------

With the cascode M9 as wide as M8, OUT carried about 0.58 pF of device
capacitance and the pole with the 2 pF electrode was 13.4 MHz. M9 was
narrowed to a quarter of M8, which puts the pole at 15.1 MHz or more at
every corner.

Drive stage coupling capacitor
------------------------------

Cc3 sized against the intrinsic gate capacitance of M8 (0.23 pF) gave a
ratio of only 2.9 to the real gate load, because Cgd8 is multiplied by the
gain of 1.5 from G8 to the cascode node. The gate load is about 0.47 pF,
so Cc3 was raised to 2.3 pF (39 um square), a ratio of 4.2 or more with the
best-case capacitors.

Follower output resistance
--------------------------

With Cc sized against the gate load of M5 alone (363 fF), the output
resistance at S2 was 1145 Ohm although 1/gm5 was 426 Ohm, and the gain span
was 6.05 dB at tt. G2 is held only through capacitors, so S2 pulls it along
through Cgs5 and the output resistance becomes (1 + Cgs5/(Cc + Cg))/gm5. A
wider M5 does not help, because Cgs5 grows with gm5. Cc was raised to
1.5 pF and CG from G2 to VSS was added, which sets the follower gain near
0.78 and brings the output resistance to 572 Ohm. The span is now 9.2 dB at
tt.

Follower replica of the first-stage load
----------------------------------------

A w = 1 um, l = 1 um copy of M4 sat 29 mV below D because of the
narrow-width threshold shift, which left S2 23 mV below D and put a DC
voltage across M7. A 1.4 um by 1.4 um copy stays within 8 mV of D at every
corner.

Follower current-source cascode
-------------------------------

A 0.29 V drop across the cascode-bias resistor left M6 with 80 mV of
saturation margin. RC was lengthened to 85 um for a 0.45 V drop and 0.15 to
0.23 V of margin.

Pseudo-resistor bias in the block testbenches
---------------------------------------------

A 1 nA bench source with 10 MOhm in parallel from VDD adds about 200 nA and
cuts the pseudo-resistors by two decades, which moved the low-frequency
corner of the drive stage into the MHz range. The block testbenches feed the
1 nA currents with 10 to 100 GOhm in parallel, and the bias cell makes them
with single long transistors whose output resistance is far higher.

Bias start-up deadlock
----------------------

The first bias cell made the NMOS cascode gate NC from a PMOS mirror, while
the PMOS reference took its current through an NMOS cascode gated by NC. At
ss_cold the channel sat with no current in the first stage for about 10 ms
and settled only after 15.2 ms, because nothing but leakage broke the loop.
The NMOS reference is now a stacked pair of diodes that takes its cascode
gate straight from the IREF pin, so every bias voltage follows from IREF
alone. Settling at ss_cold fell to 1.9 ms.

First-stage pseudo-resistor replica
-----------------------------------

With the replica's source on IN, the 1 nA replica current flowed through
the pseudo-resistor, which moved IN about 0.1 V off X and lowered the
resistance several times. The replica's source and body now sit on X.

First-stage cascode bias
------------------------

A PMOS in triode that set the cascode gate VCP left M2 with 0.02 V of
saturation margin at ff_hot, because its drop rose with temperature while
Vsg1 fell. An rppd resistor (RCP) replaced it, which gives 0.13 V at ff_hot
and more than 0.2 V at ss_cold and ff_cold. The stack has only about 0.3 V
of total room at ff_hot, so 0.2 V on both devices is not possible there.

First-stage sink noise
----------------------

The noise of the sink's diode reaches X multiplied by the mirror ratio of
five. A first filter on the sink gate (MNF 10 um long with 0.5 pF) gave an
input noise of 215 fA/rtHz at tt on the block testbench. MNF at 40 um with
CF at 1 pF brought it to 178 fA/rtHz.

Bias cascode-gate headroom
--------------------------

At ss_hot (3.0 V, 85 C) the NMOS cascode MN2C under the cascode-gate diode
MPCB had 0.200 V across it against a Vdsat of 0.332 V, and only 3 mV of
margin at ss_cold. No row saw it, because MN2 still held the 10 uA and PC
stayed near its level. The gate of MN2C sits on IREF, so its source stays
near 1.06 V at ss, and PC must clear that by the Vdsat of MN2C. It must also
stay below VDD by the VSG of MP0C and the Vdsat of MP0. With MP0C at
8 um / 1 um (VSG 1.2 V with body effect) the two bounds did not meet at
3.0 V, and a shorter MPCB alone (4 um / 2 um) moved the fault to MP0 to MP4
(-0.10 V). MP0C and MP2C to MP4C were widened to 32 um / 1 um, which lowers
their VSG, and MPCB was shortened to 4 um / 3 um to place PC between the
two bounds. The worst margins over the five corners and the four crossings
are now +0.12 V for MN2C (ss_hot), +0.14 V for MP0 to MP4 and +0.26 V for
the cascodes, from an operating-point deck of the channel on the schematic
at VCTRL = 1.5 V. Zt, bandwidth, span, drive gain, power and start-up at tt
and ss_hot did not move. ``make op-margins`` now reports these margins.

First-stage layout rules
------------------------

Magic's own DRC stopped the first drafts of ``layout/moltia_front.tcl``
before KLayout's deck was run, which then found no error. The n-well ended
0.6 um beyond the high-voltage tap ring where 0.62 um is needed (NW.e1), and
is now drawn 0.7 um out. A Metal4 to Metal5 via stood inside the plate
margin of CF (MIM.i), so the plate is extended out to the VSS trunk and the
via placed there. The TopMetal1 tab to VBF was narrower than 1.64 um
(TM1.a) and is now as wide as the top plate of CF. Several Metal2 shapes
were under the minimum area (M2.d): the gate pads of the 0.45 um input
devices, the 0.5 um strips of MPA, MPB and MNF, the RCP pads and 0.3 um via
landings. The input devices now take no gate via from the generator, the
strips are widened away from the gate and landings are 0.4 um. Via landings
that stood 0.05 um outside their Metal3 buses left notches (M3.b) and are
now flush with the buses.

First-stage layout grid
-----------------------

Magic reported 30 problems while writing the GDS, because vias placed at
label centres fell on a half grid and came out 0.195 um wide. The script
now places each via from the label's corner.

First-stage LVS against the wire loads
--------------------------------------

The first LVS run of the drawn stage failed, because the schematic still
held the estimated wire loads CWIN, CWX and CWD as capacitors. They were
removed from the schematic, since the extraction now gives those loads.
The extracted wiring adds 3.6 fF from FB to X, beside C1, and 82.7 fF from
X to VSS. Zt at 1 MHz moved by -0.06 dB at tt (``signoff sim`` of the zt
bench, schematic without wire loads against extracted stage).

Start-up bench on the extracted stage
-------------------------------------

With the extracted first stage the start-up bench took 435 s at tt in
place of 19 s, because the extraction writes every finger as a transistor
of its own (16 each for M2 and M2r) and the supply ramp crawled at the
default charge tolerance. Raising chgtol to 3e-14 brought the run back to
33 s, and the settling time moved from 1.360 ms to 1.348 ms. A larger
abstol would have worked too, but it would blur the picoampere currents of
the pseudo-resistor replicas.

Model extraction of the first stage
-----------------------------------

The first extraction of the first stage drove IN with a current at Cp 20
and 200 fF and solved the node equations of the model from the two runs.
It gave C2 = -92 fF and Cin = 4.4 pF, because the loop holds IN, so the
responses of X and D relative to IN do not depend on Cp and the two runs
gave the same equations. The loop is now opened for AC only, by a 1e15 H
inductor from IN to FB that still closes it at DC, and IN and FB are driven
in turn while the other is held at AC ground by 1 F. Each node equation is
then solved exactly, and the model agrees with the transistor channel
within 0.006 dB at the five corners.

Model follower under a small coupling capacitor
-----------------------------------------------

With the follower coupling capacitor CC entered at a hundredth of its size
(the planted fault), the extraction stopped on a negative S2 capacitance of
-378 fF, because the output impedance of S2 turned inductive. The model had
no gate-to-source capacitance of M5 (about 0.66 pF), which dominates G2
once CC is small. The parameter cgs was added between G2 and S2 and is
solved from one run that drives D and one that drives S2. It also separates
CC from the 13 fF that the follower adds to D.

Model oscillator under gear integration
---------------------------------------

The first loop runs of the model with resonator 1 decayed, with gear
integration at a step of 1/40 of a period, because the numerical damping
of gear was about three times the loss of a Q of 2100. The oscillator deck
integrates by the trapezoidal rule with a 2.5 ns step, which keeps the
frequency error of the rule near 30 ppm.

Model output limits
-------------------

The first model bounded OUT with a clamp conductance of 1 mS, which is soft
against the M8 current of gm8 times the swing at G8. In the oscillator loop
OUT went to 3.52 V at tt with VDD at 3.3 V, and to -0.26 V at ss_cold. The
model now limits the signal current of M8 to the range that takes OUT from
the lowest to the highest level measured on the overdriven drive stage, so
OUT swings between 0.10 and 3.21 V at tt. At the same time the replica
current was taken from the voltage at IN and no longer from the current
that reaches X, because on the transistors D still follows the input to
0.38 V peak at 1.6 uA while X is clipped, where the first model stopped D
at 0.13 V.

Oscillator frequency over a notched wave
----------------------------------------

After the output limits were mended, the oscillator bench read 1.52 MHz at
ff_hot. The clipped wave at OUT carries a notch in its low half, which
crossed the mid level and was counted as a cycle. The envelope measurement
now counts a cycle only when the signal rises through three quarters of the
swing after it has been below one quarter, and takes the amplitude of each
nominal period from its highest and lowest sample, not from local extrema.
A test case with such a notch reads 1 MHz.

First-stage ports inside the block
----------------------------------

The first drawing of the stage left IN on the M1 gate line inside the PMOS
ring and FB on its Metal4 trunk 30 um below the top, and the channel joined
them only in SPICE, so the 25 um of wire between them was neither drawn nor
extracted. IN now leaves the M1 gate line through a Via1 and Via2 stack,
runs on Metal3 to a Metal4 trunk beside the FB trunk, and both end on the
top edge with D, IPR, IBP, VDD and VSS. MCA moved up by 1.5 um to make room
for the stack above the M1 gate line.

First-stage sink row after the dummies
--------------------------------------

With a dummy at each end of the MN1 row, its Metal3 buses still ended at
their old x, short of the last MN1 unit. Its source was left on no net, so
LVS found six NMOS groups against five, and the via on that strip broke the
Metal3 area rule (M3.d). The buses now end at the right-hand dummy.

Net names lost in the wired schematics
--------------------------------------

xschem names a net only from a label or a port, not from the ``lab``
attribute of a wire. The first wired sheets of every block netlisted their
inner nets as net1, net2 and so on, which the benches that probe
``xdrive.g8`` or ``xfollower.g2`` could no longer find. Every named inner net now carries a net label on one of its wires, and
the sorted device lines of each netlist match the label-only sheets.

Drawn-block tap and via rules
-----------------------------

In the bias block, the tie bars of the dummies and of several sources ended
at the edge of the tap bar, whose Metal1 the ``tap`` wrapper insets by
0.02 um. Those devices were left floating (LVS counted 17 NMOS and 17 PMOS
against 13 of each) and the extracted channel settled with OUT at 0.10 V.
The bars now run to the middle of the tap bar. Vias 0.16 um tall under the
0.4 um VSS bus got no cut at all, which Magic reports only as problems on
GDS output. They now span the bus height. In the follower, the dummy gate
ties started 0.02 um from the ring's Metal1 (M1.b), and in the drive stage
the generator's Metal2 pads on the 0.5 um gates and on the 0.5 um rppd heads
were under the Metal2 area rule (M2.d). The gate ties start on the ring,
the drive transistors take ``viagate 0`` with Via1 pads of their own, and
every used rppd head gets a 0.5 um by 0.4 um Metal2 pad.

Drawn-block connections
-----------------------

The first follower drawing joined each cascode source only to the drain
above it, which gave 30 separate P6 nodes where the schematic has one, and
its G2R stub stopped 0.47 um short of the M5R drain bus. Metal3 buses now run
over the lower-row drains, and the stub reaches the first strip. The
G2 TopMetal1 strap ended 0.8 um from the CC top plates (TM1.b), the replica
well sat 0.3 um from the S2 well of M5 (NW.b1), and in the drive stage RL
and RB sat so close that their EXTBlock margins broke EXTB.b. Each was moved
apart.

Capacitors over the generator's size
------------------------------------

The kit's cap_cmim generator stops at 30 um. CC (31.5 um square) and C3
(39 um square) are drawn as four equal units in parallel with the same total
area, which LVS merges. The follower's RC (85 um long) is taller than the
block when it stands upright, so it is laid as one strip along the top edge.

Missed labels in the layout scripts
-----------------------------------

When ``findlabel`` misses a label, Magic prints a warning and leaves the box
where it was, so a misspelled terminal read silently as the coordinates of
the previous one. The ``term`` wrapper now parks the box first and stops the
script when it has not moved. All four blocks drew the same GDS after the
change.

Resistors split into series strips
----------------------------------

The first drawings split RC of the follower into two halves and RB and RL of
the drive stage into four and two strips, joined in series by metal. LVS
merged them, but each node between two strips touched nothing but resistor
terminals. At the start of an operating point, with every transistor off,
those nodes formed an island that ngspice could not solve: it warned of a
singular matrix and recovered by gmin stepping. The model extraction refuses
any run with that warning, so the model bench gave no value at ff_cold and
ff_hot. RC, RB and RL are now each one straight strip of the schematic's
length, which the generator's snake geometry could not replace, because
Magic extracts a snake rppd with a wrong length and width.

Planted faults on drawn blocks
------------------------------

Once a block is drawn, the channel simulates its extracted layout, so a slip
entered in its schematic alone moves no channel row. The two circuit faults
now enter the same slip in the schematic and in the layout script. The first
layout form of the CC fault left the gate of M5 off G2, because the G2 tab
was drawn only at the height of the M5 gate row, which the smaller sheet no
longer reached. The tab now runs down to the sheet whatever its size, which
leaves the drawn follower unchanged, and the faulty block matches its
schematic apart from the generator's 2 um minimum unit.

Input noise at the lowest gain
------------------------------

The drawn channel met the noise row at VCTRL = 1.5 V (188 to 214 fA/rtHz)
but gave 789 to 888 fA/rtHz at 3.3 V over the corners, extracted. The
``make noise-breakdown`` run at tt put 36 % of the output noise power at
3.3 V in the follower's mirror reference MP0, 27 % in the bias diode MN0 and
23 % in the bias sink MN4, which feeds MP0. M6 multiplies the noise of that
chain by 15 into S2, and M7 carries it into D once it conducts. The gates of
M6 and MPR now sit on PBF, an RC lowpass from PB through the MOS resistor MF
(about 80 MOhm) with CF and the gate load of M6 (about 115 us). The mirror
units are 2 um long in place of 1 um, which lowers the gm/Id of M6.

Follower filter replica
-----------------------

MF takes its gate from a replica diode MFR that sits one subthreshold Vsg
below PB. The first sink for that replica mirrored the G2 pseudo-resistor
replica MRR, whose source is G2R. G2R depends on the current of MPR, whose
gate is the filtered node, so the channel had a second stable state with
PBF at VDD, M6 and MPR off, G2R at 0 V, the replica off and MF open. The
operating point of the schematic channel failed at tt and fell into that
state. The sink MNS now mirrors the IBN diode MN0 of the follower, which
does not depend on PBF.

Follower filter capacitor
-------------------------

A first form of the PB filter relied on the gate capacitance of M6 alone.
The input noise of the schematic channel at tt then rose to about
450 fA/rtHz even at the highest gain. CF (14 um square) from PBF to VDD
brought it back to 184 fA/rtHz, and 10 to 26 um squares gave the same
figure within 1 fA/rtHz.

Follower mirror length and bias headroom
----------------------------------------

Mirror units 3 um long raised the Vsg of MP0 by 0.26 V, which pulled IBP
down and left the bias cascode MN4C out of saturation (-0.051 V of margin at
ss_hot, ``make op``). Units 2 um long with RC shortened from 85 to 72 um keep
MN4C at 0.127 V and M6 and MP0 at 0.139 V or more at every corner. Units
1.5 um long with the old RC would have left 346 fA/rtHz at ff_hot on the
schematic, too close to the 350 fA/rtHz row.

Follower PB bus in the layout
-----------------------------

The first redraw with the split gate line left the Metal4 riser of the
eastern MP0 gate pad past the end of the PB bus, so LVS saw PB in two
pieces. The bus now runs under that riser.

Bias reference filters
----------------------

NB and PR of moltia_bias were filtered in the same way as PB, with MOS
resistors MFN and MFP gate-biased from replicas, and the block was drawn.
On extracted blocks the channel met every noise row with 282 to
315 fA/rtHz at the lowest gain and 169 to 190 fA/rtHz at the highest
(``signoff sim signoff/moltia.toml noise``, five corners). Start-up at
ff_hot needed a PMOS MFNS from NBF to NB, which is off while VDD is above
NB. With MFNS in the block, the model's follower block run (nine copies of
the follower and the bias block in one deck) found no operating point by
gmin or source stepping at tt and ff_cold, and the extraction refuses a
transient operating point. Without MFNS the block run converged, but
start-up at ff_hot never settled within the 40 ms run. The bias filters
were taken out again, so the bias chain is not filtered and the follower
filter alone carries the noise rows.

Planted CC fault after the follower redesign
--------------------------------------------

The planted fault that enters CC 3.15 um square, with its drawn units at the
kit's 2 um minimum, stopped being caught once the follower took its
reference through MF and CF: the model's extraction at ff_cold solved a
negative S2 capacitance (-13.6 fF), refused it, and the ``model_gain`` row
gave no value instead of a miss. Why the solve turns negative was not
traced. The follower's node equations find CC as the D current less the M7
current, and with CC near 15 fF that small difference may carry the error
into the S2 solve. CC at 4 um square failed the same way, but its drawn
units are the same 2 um minimum, so the extracted block was the same. The fault now enters CC 4.5 um square with
2.25 um units: the extraction solves cleanly at all five corners and the
model gives 107.5 to 110.2 dBOhm (``signoff sim signoff/moltia.toml model``
on a patched copy), which the row misses at tt, ff_cold and ff_hot.

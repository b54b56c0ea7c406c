moltia datasheet
================

moltia reads the sense current of a CMOS-MEMS plate resonator and drives
its drive electrode, on IHP SG13G2 sg13_hv devices at 3.3 V. Its
transimpedance is set by the capacitor ratio C2/C1 and a diode-connected
load, so the parasitic capacitance Cp of the sense node moves the bandwidth
of the channel but not its gain. The channel is non-inverting at mid-band,
so you can close a series-resonant oscillator loop by connecting the
resonator from OUT back to IN.

Connecting moltia
-----------------

Connect the sense electrode of the resonator to IN. The first stage holds
IN at virtual ground, about 0.8 V below VDD, and the series motional
capacitance of the resonator isolates it at DC, so you must not add another
DC path to IN. Everything else on the sense net (electrode, routing, pad)
adds up to Cp. The curves below are given for Cp between 20 and 200 fF.

Connect the drive electrode (2 pF) to OUT, which sits about 1.2 V below VDD.
Feed 10 uA into IREF. VCTRL is a gate only and draws no current, so you can
set it from a divider or a DAC with any source resistance that its settling
allows (the testbenches use 1 kOhm). Keep VCTRL at 1.5 V for the highest
gain.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - pin
     - range
     - note
   * - VDD
     - 3.0 to 3.6 V
     - one supply
   * - VSS
     - 0 V
     -
   * - IREF
     - 10 uA into the pin
     - reference current into a stacked NMOS diode pair
   * - IN
     - about VDD - 0.8 V DC
     - sense electrode, held at virtual ground
   * - OUT
     - about VDD - 1.2 V DC
     - drive electrode, 2 pF
   * - VCTRL
     - 1.5 to 3.3 V
     - gain pin, gate only, may exceed VDD at 3.0 V; highest gain at 1.5 V

Gain law
--------

The input current flows through C1 into node X, where C2 to VSS divides
it, so M1 carries (1 + C2/C1) times the input current. The replica M1r, of
the same size as M1 (K = 1), copies that current into the diode-connected
load M4, which gives the first stage

    Zt1 = K (1 + C2/C1) (RD || Rin2),  RD = 1/gm4

The source follower passes D to S2 with its gain a and the divider of Cc
with the gate of M5, and the drive stage adds gm8 (RL || Rout) less the
divider of Cc3 with the gate of M8, inverting once more. Cp appears in none
of these terms. It moves only the loop gain of the first stage, whose
crossover sets the upper band edge. The model run at tt
(``signoff sim signoff/moltia.toml model --corner tt``) extracts C1 =
106 fF, C2 = 2.79 pF and RD = 8.4 kOhm, which puts Zt1 near 107 dBOhm, and
a drive gain of gm8 RL = 4.05 mS times 4.21 kOhm.

VCTRL gates the triode NMOS M7 between S2 and D. With M7 on, the
follower's own feedback loads D with (R7 + Ro) / (1 - a) and lowers the
gain, by 9 dB at 3.3 V. The section on the gain pin below gives where the
pin acts at each corner.

Results
-------

The figures below come from ``signoff run signoff/moltia.toml`` at the
corners tt, ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V,
-20 C) and ff_hot (3.6 V, 85 C), with Cp 100 fF and VCTRL 1.5 V unless the
row says otherwise. In the view column, extracted means that every block
is simulated from its extracted layout (capacitance only). Model means the
Verilog-A model with its parameters from block runs of the extracted blocks
at the same corner. The drive stage gain is simulated on the drive stage
alone, fed from a 450 Ohm source with its bias from bench sources.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 12 12

   * - figure
     - limit
     - tt
     - worst
     - worst at
     - view
   * - transimpedance at 1 MHz (dBOhm)
     - at least 110
     - 128.3
     - 126.8
     - ff_hot
     - extracted
   * - transimpedance, 12 mismatch samples at tt (dBOhm)
     - at least 110
     -
     - 127.7
     - sample 12
     - extracted
   * - -3 dB bandwidth (MHz)
     - at least 5
     - 6.88
     - 6.05
     - ss_hot
     - extracted
   * - Zt change, Cp 20 to 200 fF (dB)
     - at most 1
     - 0.077
     - 0.100
     - ss_hot
     - extracted
   * - input noise at 2 MHz, highest gain (fA/rtHz)
     - at most 350
     - 182
     - 193
     - ff_hot
     - extracted
   * - input noise at 2 MHz, lowest gain (fA/rtHz)
     - at most 350
     - 311
     - 329
     - ff_hot
     - extracted
   * - input noise at 2 MHz, worst over VCTRL in 0.1 V steps (fA/rtHz)
     - at most 350, own row
     - 311
     - 329
     - ff_hot, 3.3 V
     - extracted
   * - input noise at 2 MHz, highest gain, held (fA/rtHz)
     - at most 214, own row
     - 182
     - 193
     - ff_hot
     - extracted
   * - gain span over VCTRL (dB)
     - at least 6
     - 9.19
     - 8.87
     - ss_hot
     - extracted
   * - drive stage gain (dB)
     - at least 18
     - 23.1
     - 21.0
     - ff_hot
     - extracted
   * - phase margin, Cp 20 and 200 fF (deg)
     - at least 55
     - 87.6
     - 87.5
     - ff_cold
     - extracted
   * - power at the operating point, readout (mW)
     - at most 2.5 at tt
     - 2.10
     -
     -
     - extracted
   * - readout, 1.147 MHz, Q 2100 (dBOhm)
     - at least 110 at tt
     - 128.2
     -
     -
     - extracted
   * - readout, 3.789 MHz, Q 210 (dBOhm)
     - at least 110
     - 127.3
     - 125.8
     - ff_hot
     - extracted
   * - start-up settling (ms)
     - at most 20
     - 1.30
     - 1.88
     - ss_cold
     - extracted
   * - model against transistors at VCTRL 1.5 V (dB)
     - at most 1
     - 0.0026
     - 0.0046
     - ff_cold
     - model
   * - model against transistors at VCTRL 3.3 V (dB)
     -
     - 0.019
     - 0.054
     - ss_hot
     - model
   * - transimpedance of the model (dBOhm)
     - at least 110
     - 128.3
     - 126.8
     - ff_hot
     - model
   * - oscillator swing at OUT, stretch (V peak-to-peak)
     - at least 0.1
     - 3.09
     - 2.78
     - ss_hot
     - model

Every block is signed off on its own by ``signoff run signoff/BLOCK.toml``,
with zero DRC errors, an LVS match and one row on the extracted block. The
first-stage loop crosses over at 6.04 MHz at tt and 5.29 MHz at ss_hot with
Cp 200 fF (at least 4.3 MHz), with 89 deg of phase margin. The model row at
110 dBOhm is the project's own, and it guards the parameters that the model
takes from the block runs. The model is compared with the transistors at
the frequency, Cp and ends of the gain pin where its parameters were
fitted.

Verilog-A model
---------------

``model/moltia.va`` is a continuous-time model of the channel with the
pins of ``moltia``, for runs that are too long for transistors. It holds C1,
C2 and the pseudo-resistor around a transconductor gm1 into X, so a Cp that
you connect to IN moves its loop as it moves that of the transistors. The
replica drives 1/gm4 at D, the follower has its gain, output resistance,
coupling divider and the conductance of M7 as a function of VCTRL, and the
drive stage has its gain, output conductance and capacitance into your
load. X is bounded at the room that a block transient measures (about
0.73 V above and 0.80 V below its DC level at tt), and the current of M8 is
bounded so that OUT stays between the levels that the overdriven drive
stage reaches. ``make model`` compiles it with OpenVAF into
``build/model/moltia.osdi``.

The model has no fixed parameter set. The ``model`` bench
(``model/agreement.tcl``) takes every parameter from AC runs and two short
transients of the blocks at the corner it is run at, through
``model/extract.tcl``, and then compares the model with the transistor
channel in the same testbench. To use the model at a corner, run that bench
and take the ``.model`` card from the ``agreement.sp`` deck in its run
folder. The model does not include noise.

Every curve on this page is made by ``make datasheet``, which runs the
datasheet benches of ``benches/datasheet.toml`` into ``build/datasheet/``,
draws each plot with gnuplot from the script of the same name in
``doc/plots/``, and redraws the layout pictures. It took 344 s of wall time
on 8 cores. Every block is simulated from its extracted layout (capacitance
only), with resonator 1 (1.147 MHz, Q 2100, 1.2 MOhm, 210 aF) on IN and
2 pF on OUT unless a caption says otherwise.

Transimpedance against frequency
--------------------------------

.. figure:: zt_frequency.png

   \|Zt\| and its phase at Cp 20, 100 and 200 fF, VCTRL 1.5 V, corner tt,
   extracted blocks. Made by ``make datasheet``
   with ``signoff sim benches/datasheet.toml zt_frequency --corner tt
   --out build/datasheet/zt_frequency -j 2``.

\|Zt\| stays within 0.5 dB of its 1 MHz value from about 14 kHz to 2.6 MHz
at Cp 100 fF. A larger Cp lowers the crossover of the first-stage loop,
and with it the upper -3 dB frequency, while the transimpedance at 1 MHz
moves by less than 0.1 dB. The low-frequency corner (about 7 kHz) is set by
the pseudo-resistor networks. The -3 dB frequency below is taken against
the value at 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cp (fF)
     - Zt at 1 MHz (dBOhm)
     - -3 dB frequency (MHz)
   * - 20
     - 128.29
     - 8.42
   * - 100
     - 128.26
     - 6.88
   * - 200
     - 128.21
     - 5.58

Gain pin
--------

.. figure:: zt_vctrl.png

   \|Zt\| at 1 MHz against VCTRL in 25 mV steps, Cp 100 fF, at the five
   corners, extracted blocks. Made by ``make
   datasheet`` with ``signoff sim benches/datasheet.toml zt_vctrl --corner
   tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/datasheet/zt_vctrl -j 2``.

VCTRL drives the gate of the triode NMOS M7, which closes the shunt-shunt
feedback around the follower. Below its threshold M7 is off and the gain
is highest. There VCTRL moves Zt by less than 0.001 dB at every corner,
and Zt does not rise before the knee. Above the threshold, the gain falls by about 8 dB
over 0.6 V and then flattens toward 3.3 V. The knee moves with the corner,
by about 0.3 V, so the pin is a coarse gain switch and not a calibrated
gain setting. The knee is lowest at ff_hot, and for the highest gain at
every corner you must keep VCTRL at or below 2.0 V. For the lowest gain,
use 3.3 V.

The table gives where the pin acts at each corner: the gate voltage where
\|Zt\| has fallen 0.5 dB from its highest value, and where it comes within
0.5 dB of its lowest. The span is Zt at 1.5 V less Zt at 3.3 V, as the
gain_span row takes it.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 14 18 18

   * - corner
     - Zt, VCTRL 1.5 V (dBOhm)
     - Zt, VCTRL 3.3 V (dBOhm)
     - span (dB)
     - -0.5 dB at (V)
     - within 0.5 dB of lowest at (V)
   * - tt
     - 128.26
     - 119.07
     - 9.19
     - 2.31
     - 3.00
   * - ss_cold
     - 129.44
     - 120.19
     - 9.25
     - 2.48
     - 3.07
   * - ss_hot
     - 129.27
     - 120.39
     - 8.87
     - 2.44
     - 3.10
   * - ff_cold
     - 127.05
     - 117.72
     - 9.34
     - 2.19
     - 2.88
   * - ff_hot
     - 126.79
     - 117.73
     - 9.06
     - 2.15
     - 2.92

Input noise
-----------

.. figure:: noise.png

   Input-referred current noise at VCTRL 1.5 and 3.3 V, Cp 100 fF, corner
   tt, extracted blocks. The resonator is replaced
   by its 210 aF feedthrough, and the output noise from ``.noise`` is
   divided by \|Zt\| at each frequency. Made by ``make datasheet`` with
   ``signoff sim benches/datasheet.toml noise_frequency --corner tt --out
   build/datasheet/noise_frequency -j 2``.

At the highest gain the noise is 182 fA/rtHz at 2 MHz, and it stays below
300 fA/rtHz from about 0.35 to 18 MHz, with its lowest value (179 fA/rtHz)
near 3.2 MHz. At VCTRL 3.3 V it is 311 fA/rtHz at 2 MHz. The gates of M6
take the follower's mirror reference through an RC lowpass of about
115 us. At 3.3 V, MN0 and MP0 of moltia_bias now carry about 7 % of the
output noise power between them, and the largest
share left there is the follower device M5 itself (``doc/noise_breakdown.rst``,
from ``make noise-breakdown`` at tt on extracted blocks). Read small signals at the highest gain, and lower the gain
only where the resonator current would otherwise clip the channel.

Oscillator start-up
-------------------

.. figure:: oscillator_startup.png

   v(OUT) of the Verilog-A model in closed loop with resonator 1, Cp
   100 fF, VCTRL 1.5 V, corner tt, model with its parameters taken from
   block runs of the extracted blocks at tt. The loop is
   started by holding the resonator plate 5 mV above the OUT level at
   t = 0. Made by ``make datasheet`` with ``signoff sim
   benches/datasheet.toml oscillator --corner tt --out
   build/datasheet/oscillator -j 2``.

The loop starts from a kick of about 4 nA of motional current and grows
with a time constant of 2 Lm / (Zt - Rm), about 0.5 ms at tt. The
oscillation reaches 90 % of its final amplitude after 2.9 ms at tt, and
after 2.0 to 4.3 ms over the five corners, at 1.1464 to 1.1468 MHz. moltia
has no amplitude control, so in the model the swing is set by the output
limits of the drive stage: OUT swings between about 0.1 V and 3.2 V at tt,
a clipped wave of 3.1 V peak-to-peak. These swings, and the table's, are
the model's. Its OUT bounds come from the drive stage driven alone, and on
transistors the follower limits S2 first, so the loop swings less, mainly
at the top. Take them as an upper bound. The clipped drive stage also draws
more supply current than at its operating point, and in this loop on
transistors the power at tt exceeds the 2.5 mW that the power row holds in
readout. The resonator filters the harmonics, but the drive electrode sees
the whole clipped wave. X clips as well, and the notch in the low half of
each cycle comes from IN, which the first stage no longer holds while X is
clipped. The table gives the oscillator bench at each corner, from
``signoff run signoff/moltia.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - corner
     - swing at OUT, model (V)
     - frequency (MHz)
     - start-up to 90 % (ms)
   * - tt
     - 3.09
     - 1.1468
     - 2.90
   * - ss_cold
     - 2.82
     - 1.1467
     - 2.03
   * - ss_hot
     - 2.78
     - 1.1468
     - 2.15
   * - ff_cold
     - 3.38
     - 1.1464
     - 3.85
   * - ff_hot
     - 3.29
     - 1.1464
     - 4.27

Layout
------

Every block is drawn by a Magic Tcl script in ``layout/`` and signed off
on its own with the kit's DRC deck and LVS. Every figure marked extracted
on this page simulates the extracted netlists. The pictures are made by
``make layout-png`` from the GDS of ``make layout`` and redrawn by ``make
datasheet``. They show each block as drawn, not extracted, with its ports,
its device groups and a 10 um bar.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 18

   * - block
     - size (um)
     - area (um2)
     - extracted wiring (fF)
   * - moltia_bias
     - 42.5 x 42.9
     - 1,838
     - 170
   * - moltia_front
     - 125.3 x 111.5
     - 13,993
     - 420
   * - moltia_follower
     - 151.5 x 63.7
     - 9,655
     - 493
   * - moltia_drive
     - 88.4 x 46.7
     - 4,122
     - 204

.. figure:: moltia_front_layout.png

   moltia_front as drawn by ``layout/moltia_front.tcl``.

C1 sits at the centre of a 3 by 9 array of unit cap_cmim cells, with the
26 units of C2 around it, so C2/C1 holds against gradients of the MIM
layer. M1 and M1r, and their cascodes, are interdigitated with dummies at
the ends, the sink diode MND sits half a pitch from the middle of its row,
and p+ rings
surround M1's well and the pseudo-resistor group. IN and FB end side by
side on the top edge. Join them there with the shortest strap you can, as
the channel netlist does.

.. figure:: moltia_bias_layout.png

   moltia_bias as drawn by ``layout/moltia_bias.tcl``. Its outputs end on
   the right-hand edge.

.. figure:: moltia_follower_layout.png

   moltia_follower as drawn by ``layout/moltia_follower.tcl``. M5 sits in
   its own well with its body on S2, and CF lies over the east end of the
   mirror.

.. figure:: moltia_drive_layout.png

   moltia_drive as drawn by ``layout/moltia_drive.tcl``. OUT and VDD end on
   the right-hand edge.

Corners, crossings and mismatch
===============================

CI signs moltia off at the five corners of the specification: tt,
ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -20 C) and
ff_hot (3.6 V, 85 C), with the kit's worst-case passives at the slow
corners and best-case ones at the fast corners, and 12 mismatch samples of
the transimpedance at tt. Three longer runs close the corners beyond that.
They run outside CI, and each has a make target that you can rerun.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - target
     - what it runs
     - where the figures go
   * - ``make crossings``
     - the shortest bench of each block at the four crossings of the ranges
     - ``doc/crossings.rst``, written by the target
   * - ``make op-margins``
     - the operating point of every transistor at the five corners and the
       four crossings, both ends of the gain pin
     - ``doc/op_margins.rst``, written by the target
   * - ``make op CORNER=name``
     - the same report for one corner, every device
     - the terminal
   * - ``make mismatch``
     - span, drive and cp with 30 fixed-seed samples at tt
     - ``build/mismatch/``, summarised below

Every figure on this page comes from the runs of these targets on the
tree that holds this page. The crossings and mismatch runs simulate the
extracted layouts of all four blocks. The operating-point runs use the
schematics of all four blocks (``signoff sim --schematic``), because only
they keep the device names. LVS matches each drawn block to them.

Crossings
---------

The crossings pair the transistors and passives the other way round from
the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 14 20 20

   * - crossing
     - transistors
     - VDD
     - temperature
     - resistors
     - capacitors
   * - ``ss_cold_hv``
     - ss
     - 3.6 V
     - -20 C
     - worst case
     - worst case
   * - ``ff_hot_lv``
     - ff
     - 3.0 V
     - 85 C
     - best case
     - best case
   * - ``ss_hot_bcs``
     - ss
     - 3.0 V
     - 85 C
     - best case
     - best case
   * - ``ff_cold_wcs``
     - ff
     - 3.6 V
     - -20 C
     - worst case
     - worst case

Every block kept working, and all 28 row verdicts at the crossings read
met. No row had to be added. The lowest figure of each row was:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 18

   * - row
     - limit
     - worst figure
     - at
   * - transimpedance (dBOhm)
     - at least 110
     - 126.7
     - ``ff_hot_lv``
   * - transimpedance, 12 mismatch samples (dBOhm)
     - at least 110
     - 126.2
     - ``ff_hot_lv``, sample 12
   * - bandwidth (MHz)
     - at least 5
     - 6.57
     - ``ss_hot_bcs``
   * - gain span (dB)
     - at least 6
     - 8.81
     - ``ss_hot_bcs``
   * - drive stage gain (dB)
     - at least 18
     - 20.7
     - ``ss_hot_bcs``
   * - start-up settling (ms)
     - at most 20
     - 1.86
     - ``ss_cold_hv``

Slow transistors with best-case passives (``ss_hot_bcs``) give the lowest
bandwidth, span and drive gain of the crossings.

Operating-point margins
-----------------------

The margin of a device is Vds - Vdsat, with Vdsat the PSP model's
``vdss``. Every transistor must be saturated except the pseudo-resistor
devices, the MOS resistors of the reference filters (MNF of the first
stage and MF of the follower) and the triode
switch M7, which ``doc/op_margins.rst`` lists with their reasons. No device that
must be saturated is out of saturation at any of the nine corners, at
either end of the gain pin. The smallest margin at each locked corner is:

.. list-table::
   :header-rows: 1
   :widths: 20 40 20

   * - corner
     - device
     - margin
   * - tt
     - MP0 of moltia_bias
     - 0.146 V
   * - ss_cold
     - MP2 of moltia_bias
     - 0.136 V
   * - ss_hot
     - MN2C of moltia_bias
     - 0.121 V
   * - ff_cold
     - MP0 of moltia_bias
     - 0.135 V
   * - ff_hot
     - M0 of moltia_drive
     - 0.079 V

MN2C, the NMOS cascode of the cascode-gate branch of the bias block, had
-0.132 V of margin at ss_hot before its branch was resized (the design
failure notes give the cause and the fix). The tightest device now is M0,
the mirror unit of the drive stage, at 0.073 to 0.079 V at the fast and
hot corners and at ``ss_hot_bcs``. The 1 nA replica
MPR of the first stage shows about 0.1 V only because the model's Vdsat
does not fall below that in weak inversion.

Mismatch
--------

``make mismatch`` runs ``benches/mismatch.toml``, which adds to the
channel configuration three rows of the project's own with exactly the
limits of the specification's gain span, drive gain and Cp flatness rows,
each over 30 fixed-seed samples at tt. Every sample meets its limit.

.. list-table::
   :header-rows: 1
   :widths: 26 14 26 12 22

   * - figure
     - nominal
     - 30 samples
     - sigma
     - worst sample
   * - ``span.span_db`` (dB)
     - 9.19
     - 8.48 to 9.80
     - 0.37
     - 8.48, sample 12
   * - ``drive.gain_db`` (dB)
     - 23.06
     - 22.38 to 23.88
     - 0.34
     - 22.38, sample 12
   * - ``cp.zt_spread_db`` (dB)
     - 0.077
     - 0.076 to 0.081
     - 0.0014
     - 0.081, sample 17
   * - ``span.s2_offset_mv`` (mV)
     - 0.19
     - -0.61 to 1.00
     - 0.42
     - no row judges it

The S2 to D offset at the lowest gain (VCTRL = 3.3 V) is the figure to
watch, because M7 is fully on there and carries any offset into D as DC
current. The model bench prints r7_ohm = 149 for M7 at VCTRL = 3.3 V at
tt (the CI run recorded in the README), so 1.00 mV
across it drives about 7 uA into D against the 50 uA in M4 (a hand
estimate from those two figures, not a simulation of the offset). The run
took 492 s of wall time with ``-j 2``, while a ``signoff run`` of the
channel shared the machine for part of it.

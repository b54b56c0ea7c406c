Plan review
===========

The plan of the channel was reviewed before any design work, by reading and
hand calculation only. A second reading of the plan and the specification
added case 8 later, and a reading of the channel's operating points and
gain law at the five corners, once it simulated, added cases 9 and 10. A
reading of the drawn first stage and of the schematic sheets added cases 11
and 12. A review of the plan's section "Noise at every gain setting and a
faster first stage", by hand calculation and short device runs of M1 and M4
on copies of the drawn channel, added cases 13 to 17.
The table gives each failing case, the change it caused and the run that
now covers it. Every run named here is part of
``signoff run signoff/moltia.toml`` unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gates of M1 and M1r load the input node as much as Cp, so the
       first-stage crossover falls to 4 to 6 MHz at ss_hot and the channel
       bandwidth under 5 MHz.
     - serious
     - M1 and M1r at a moderate gm/Id on short devices, K = 1, C2/C1 = 26,
       gain recovered in the drive stage.
     - ``bandwidth`` row (``zt.bw_mhz``) at every corner, and the
       ``front_crossover`` row of ``signoff/moltia_front.toml``, which
       judges the first-stage crossover at Cp 200 fF. ``pm.fu_mhz`` prints
       the same crossover at Cp 20 and 200 fF and is judged by no row.
   * - 2
     - A pseudo-resistor with a fixed gate moves by four to five decades
       over the corners, so no sizing meets both the low-frequency corner
       and start-up.
     - serious
     - Every anti-parallel pair takes its gate from a replica that carries
       about 1 nA from the reference and sits on the pair's own DC level.
     - ``startup`` row (``startup.settle_ms``) at every corner.
       ``zt.lf_khz``, the low-frequency -3 dB point, is printed at every
       corner and judged by no row.
   * - 3
     - The gain span left out the follower's output resistance, giving
       4.1 to 4.8 dB against the 6 dB row.
     - serious
     - Span computed as a ((1 - a) RD + R7 + Ro) / (a R7 + Ro), with a
       wide M5 and a low-resistance M7. Here a is the gain from D to S2,
       near 0.78, which is the source follower's own gain from G2 to S2
       (0.995 as the model bench prints it) times the divider of Cc with CG
       and the gate of M5.
     - ``gain_span`` row (``span.span_db``) at every corner.
   * - 4
     - The drive gain was taken as gm8 RL alone, which leaves 17.0 to
       19.1 dB at ss_hot.
     - serious
     - Cascoded M8, and Cc3 at least four times the gate load of M8.
     - ``drive_gain`` row (``drive.gain_db``) at every corner.
   * - 5
     - M1's noise was referred as for a charge amplifier, and M7 and the
       follower were left out with M7 on.
     - minor
     - Noise budget recounted at both ends of the gain pin.
     - ``noise`` row (``noise.in_fa``) at the highest gain, and the
       ``noise_lowest_gain`` row (``noise.in_low_fa``) at the lowest gain,
       both at every corner.
   * - 6
     - X clips before the drive stage, near 0.3 to 0.5 V peak-to-peak at
       OUT.
     - minor
     - Readout benches keep X under 50 mV peak. The model's amplitude limit
       sits at X. The block transient of the model bench later measured
       0.61 to 0.82 V of room above the DC level of X and 0.727 to 0.815 V
       below it over the five corners (``model.xhi_mv`` and
       ``model.xlo_mv`` of the CI run recorded in the README, extracted
       blocks), far more than the planned 0.12 V. X therefore clips only
       near 3 V peak-to-peak at OUT, about where the
       drive stage does, and the replica M1r, which has its own cascode,
       keeps following IN while X is clipped. The model bounds X at the
       measured room and the current of M8 at the measured output levels.
     - The ``readout_q2100`` and ``readout_q210`` rows, whose benches
       print the X peak (``x_peak_mv``) beside the figure they judge. The
       model bench prints the room it fits (``model.xhi_mv`` and
       ``model.xlo_mv``) at every corner, and the ``oscillator`` bench runs
       the model into both limits. No row judges these printed figures.
   * - 7
     - The Q 2100 readout from rest needs about 3 ms of simulated time.
     - minor
     - The resonator starts in its steady state: the drive starts at its
       cosine peak and the plate node is held at 0 V for the operating
       point, which sets the motional current and the capacitor voltage.
     - ``readout_q2100`` row at the typical corner, 35 us of transient.
   * - 8
     - No sign-off configuration requires DRC and LVS of the drawn first
       stage, so a spacing error or a wrong well tie would pass.
     - serious
     - Every block is drawn by a Magic script in ``layout/`` and has a
       configuration of kind analog of its own, which requires zero DRC
       errors, an LVS match and one row on the block alone. Every channel
       row simulates the extracted netlists of the blocks that its bench
       contains.
     - ``signoff run`` of ``signoff/moltia_bias.toml``,
       ``moltia_front.toml``, ``moltia_follower.toml`` and
       ``moltia_drive.toml`` (drc, lvs and each block's row, and in
       ``moltia_front.toml`` two planted faults caught by lvs), and the
       channel rows of ``signoff/moltia.toml``, which its
       ``spec/table.md`` labels met with no schematic view.
   * - 9
     - At ss_hot the NMOS cascode MN2C of the bias block, under the
       cascode-gate diode MPCB, leaves saturation (Vds 0.20 V against a
       Vdsat of 0.33 V). MPCB at 4 um / 5 um eats the headroom of its own
       branch at 3.0 V. PC still comes out near right, so no row sees it.
     - serious
     - MP0C and MP2C to MP4C widened to 32 um / 1 um for a lower VSG, and
       MPCB shortened to 4 um / 3 um, which places PC between the bounds
       that MN2C and MP0 set. MN2C now has 0.121 V of margin at ss_hot.
     - ``make op-margins`` at the five corners and four crossings, outside
       CI (``doc/op_margins.rst``).
   * - 10
     - The gain pin acts only above about 2.25 V. Zt at 1 MHz stays within
       0.1 dB from VCTRL = 1.5 V up to 2.25 V at tt (2.35 V at ss_hot,
       2.1 V at ff_cold; the ``zt_vctrl`` run of ``make datasheet``,
       extracted blocks). It then falls by about 8 dB within the next
       0.6 V, and by 9.19 dB in all at 3.3 V at tt (``span.span_db`` of
       the CI run recorded in the README, extracted blocks), because the
       source of M7 sits at the level of D and its threshold with body
       effect is near 0.9 V.
     - minor
     - None, because the span row holds at every corner. The datasheet
       states where the pin acts at each corner, and that VCTRL must stay
       at or below 2.0 V for the highest gain at every corner (the knee is
       lowest at ff_hot).
     - The ``zt_vctrl`` bench of ``benches/datasheet.toml`` at the five
       corners, run by ``make datasheet`` outside CI (extracted first
       stage), and the curve of Zt against VCTRL in ``doc/datasheet.rst``.
   * - 11
     - The drawn first stage left IN and FB inside the block and joined
       them only in SPICE, so 25 um of input wire was neither drawn nor
       extracted. The reference diode MND sat at the end of its row, the
       NMOS rows had no dummies, M1's well and the pseudo-resistor wells had
       no p+ ring, and the dummy capacitor ring took more area than C1 and
       C2.
     - serious
     - IN and FB end side by side on the top edge, with every other port on
       an edge. MND sits in the middle of its row, with a dummy at each end
       of both NMOS rows, and p+ rings on VSS surround M1's well and the
       pseudo-resistor group. The dummy capacitors were removed (the
       README's layout section gives the kit's mismatch figure behind it).
     - The input wire from IN to FB is now drawn and extracted, so the
       ``front_crossover`` row of ``signoff/moltia_front.toml`` and the
       channel rows of ``signoff/moltia.toml`` include it. LVS of
       ``signoff/moltia_front.toml`` requires every port to be labelled on
       the top cell. No test covers the MND placement, the dummies or the
       removed capacitor ring. LVS drops shorted dummies, so it fails only
       on a dummy that is not tied off, and the kit's mismatch model draws
       every device alike wherever it is placed. The 12
       transimpedance mismatch samples draw the kit's cap_cmim mismatch,
       on which the case for removing the ring rests, but nothing models
       the edge effects of the MIM etch that a ring guards against.
   * - 12
     - The four schematics placed devices on a grid joined only by net
       labels, so a sheet showed no topology.
     - minor
     - Every sheet is redrawn with wires, signal left to right and the
       supplies at top and bottom. Net labels remain on long bias returns
       and bodies, and name the inner nets.
     - LVS of each block's configuration, which matches the drawn block
       against the wired sheet, so a wiring slip in a sheet fails there. No
       bench, target or test compares the sorted device lines of the
       netlists, and none checks how a sheet is drawn.
   * - 13
     - More current in M1 and M1r cannot hold the transimpedance, because
       Zt1 = N Vov4 / (2 I1) whatever the mirror ratio. With 1.7 times the
       current, 1/gm4 falls from 9.70 to 7.69 kOhm at ss_hot (-2.0 dB), the
       highest gain at ff_hot falls to 124.66 dBOhm against the 124.6 that
       the oscillator mode needs, and resonator 1 regulates above the
       ceiling of the level control.
     - critical
     - The relation, and fu Zt1 = (gm1/I1) Vov4 / (4 pi (C0 + Cp)), are
       written into the plan. The transimpedance must be at least
       125.6 dBOhm at every corner, and the crossover target is cut to
       what the differential mode needs (20 % up).
     - No row covers it yet. The faster first stage is not built, and it
       will bring its row (``zt.zt_db`` at least 125.6 dBOhm at every
       corner).
   * - 14
     - gm1 rises far less than the current. A device run gives 1.34 times
       the gm for 1.7 times the current at four corners, so the planned
       1.55 times would need 2.25 times the current, about 2.50 mW at tt,
       and even 0.23 mW more puts the oscillator top over its 2.5 mW.
     - serious
     - Channel power held at 2.17 mW at tt, with current added only where
       the bias distribution pays for it.
     - No row covers it yet. The faster first stage will bring the power
       row of at most 2.17 mW at tt.
   * - 15
     - An RC lowpass on a mirror reference with R C near 1 us cannot cut
       its noise by 20 dB, because above its corner the resistor adds
       sqrt(4kT/R)/(omega C) of its own. At a 200 kHz corner the resistor
       gives back all that the filter takes off.
     - serious
     - R C of 50 us or more from a MOS resistor between each mirror
       reference and the gates it feeds, as the sink bias of
       moltia_front already has on VBF, and start-up rechecked. The
       follower's reference PB is filtered so (MF, about 80 MOhm, and
       about 115 us with CF and the gates of M6). The filters of NB and
       PR in moltia_bias were drawn and then taken out again: with the
       discharge device that start-up at ff_hot needed, the model's
       follower block run lost its operating point, and without it
       start-up at ff_hot never settled (the design failure notes give
       the case). The bias chain is not filtered.
     - The ``noise_lowest_gain`` row (``noise.in_low_fa`` at most
       350 fA/rtHz), the ``noise_pin_worst`` row
       (``noise.in_pin_worst_fa`` at most 350 fA/rtHz, the gain pin
       stepped by 0.1 V), the ``noise_highest_gain_held`` row
       (``noise.in_fa`` at most 214 fA/rtHz) and the ``startup`` row, all
       at every corner. All four rows are met.
   * - 16
     - Halving C1 doubles the swing at X in the oscillator mode. X/OUT =
       1 / (omega C1 Rm) goes from 1.16 to 2.31 at 1.147 MHz, so VAMP
       0.25 V puts X at 0.58 V peak against half of its 0.61 V of room.
     - serious
     - C1 kept at about 100 fF.
     - No row covers it yet. The faster first stage will bring the
       oscillator mode's row on the X peak.
   * - 17
     - The noise budget did not add up. The faster first stage adds about
       11,000 fA^2/Hz at tt (M1 and M1r 140 to 175 fA/rtHz, more in the X
       sink and M4) against the 3,600 that filtering MN0 saves, which
       gives about 240 fA/rtHz at ff_hot against the 214 held. At the
       lowest gain, 240 and 220 fA/rtHz add to 326 against the planned
       300.
     - moderate
     - The path through M7 budgeted at 170 fA/rtHz, and the highest-gain
       noise held at 214 fA/rtHz, with the smaller speed-up of case 13.
       The filtered follower source gives 171.8 to 193.0 fA/rtHz at the
       highest gain without the bias filter.
     - The ``noise_lowest_gain``, ``noise_pin_worst`` and
       ``noise_highest_gain_held`` rows at every corner.
   * - 18
     - The datasheet gave the model's oscillator swing and the readout
       power as if they held in the transistor loop, which swings less
       and draws over 2.5 mW at tt.
     - minor
     - Both conditions named.
     - No row.

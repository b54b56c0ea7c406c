Noise breakdown
===============

``make noise-breakdown`` wrote this page from a run of ``benches/noise_breakdown.sp``. Do not edit it by hand. Rerun the target instead.

The bench feeds the channel as the noise bench does (Cp 100 fF, the resonator replaced by its 210 aF feedthrough) and runs ``.noise`` at 2 MHz with one summary per device, at tt (3.3 V, 27 C) on extracted netlists. Each device's output noise power is divided by the transimpedance at 2 MHz to give its input-referred share, and the fingers and units that extraction splits a device into are summed under its schematic name. A device whose connections match two schematic devices carries both names. The schematics and layout scripts were those of commit 5d79b3a with no uncommitted changes to xschem/, layout/, spice/, benches/ or signoff/.

VCTRL 1.5 V
-----------

The input-referred noise is 179.6 fA/rtHz, with a transimpedance of 128.1 dBOhm at 2 MHz.

.. list-table::
   :header-rows: 1
   :widths: 6 46 24 24

   * - rank
     - device
     - share of the noise power (%)
     - input-referred (fA/rtHz)
   * - 1
     - moltia_front M1R
     - 32.6
     - 102.5
   * - 2
     - moltia_front M1
     - 30.9
     - 99.9
   * - 3
     - moltia_front MN1
     - 16.5
     - 72.9
   * - 4
     - moltia_front M4
     - 11.6
     - 61.1
   * - 5
     - moltia_front MNF
     - 4.9
     - 39.9
   * - 6
     - moltia_follower M5
     - 0.9
     - 17.3
   * - 7
     - moltia_drive M8
     - 0.6
     - 14.3
   * - 8
     - moltia_bias MP4
     - 0.4
     - 11.6
   * - 9
     - moltia_follower M6
     - 0.3
     - 10.0
   * - 10
     - moltia_bias MP2
     - 0.2
     - 8.3

VCTRL 3.3 V
-----------

The input-referred noise is 298.8 fA/rtHz, with a transimpedance of 118.9 dBOhm at 2 MHz.

.. list-table::
   :header-rows: 1
   :widths: 6 46 24 24

   * - rank
     - device
     - share of the noise power (%)
     - input-referred (fA/rtHz)
   * - 1
     - moltia_follower M5
     - 36.9
     - 181.6
   * - 2
     - moltia_follower M6
     - 12.2
     - 104.4
   * - 3
     - moltia_front M1R
     - 11.8
     - 102.5
   * - 4
     - moltia_front M1
     - 11.2
     - 99.9
   * - 5
     - moltia_front MN1
     - 6.0
     - 72.9
   * - 6
     - moltia_follower M7
     - 5.0
     - 66.9
   * - 7
     - moltia_front M4
     - 4.2
     - 61.3
   * - 8
     - moltia_follower MRA/MRB
     - 3.9
     - 59.0
   * - 9
     - moltia_drive M8
     - 1.9
     - 40.9
   * - 10
     - moltia_front MNF
     - 1.8
     - 39.9


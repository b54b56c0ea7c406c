Noise breakdown
===============

``make noise-breakdown`` wrote this page from a run of ``benches/noise_breakdown.sp``. Do not edit it by hand. Rerun the target instead.

The bench feeds the channel as the noise bench does (Cp 100 fF, the resonator replaced by its 210 aF feedthrough) and runs ``.noise`` at 2 MHz with one summary per device, at tt (3.3 V, 27 C) on extracted netlists. Each device's output noise power is divided by the transimpedance at 2 MHz to give its input-referred share, and the fingers and units that extraction splits a device into are summed under its schematic name. A device whose connections match two schematic devices carries both names. The schematics and layout scripts were those of commit 3e52057 with no uncommitted changes to xschem/, layout/, spice/, benches/ or signoff/.

VCTRL 1.5 V
-----------

The input-referred noise is 182.3 fA/rtHz, with a transimpedance of 128.0 dBOhm at 2 MHz.

.. list-table::
   :header-rows: 1
   :widths: 6 46 24 24

   * - rank
     - device
     - share of the noise power (%)
     - input-referred (fA/rtHz)
   * - 1
     - moltia_front M1R
     - 31.3
     - 102.0
   * - 2
     - moltia_front M1
     - 29.7
     - 99.3
   * - 3
     - moltia_front MN1
     - 15.8
     - 72.5
   * - 4
     - moltia_front M4
     - 11.1
     - 60.8
   * - 5
     - moltia_front MNF
     - 4.7
     - 39.5
   * - 6
     - moltia_bias MN0
     - 1.7
     - 24.0
   * - 7
     - moltia_bias MP0
     - 1.1
     - 19.4
   * - 8
     - moltia_bias MN1
     - 1.1
     - 19.0
   * - 9
     - moltia_follower M5
     - 0.9
     - 17.2
   * - 10
     - moltia_drive M8
     - 0.6
     - 14.2

VCTRL 3.3 V
-----------

The input-referred noise is 311.0 fA/rtHz, with a transimpedance of 118.8 dBOhm at 2 MHz.

.. list-table::
   :header-rows: 1
   :widths: 6 46 24 24

   * - rank
     - device
     - share of the noise power (%)
     - input-referred (fA/rtHz)
   * - 1
     - moltia_follower M5
     - 33.9
     - 181.0
   * - 2
     - moltia_follower M6
     - 11.3
     - 104.4
   * - 3
     - moltia_front M1R
     - 10.8
     - 102.0
   * - 4
     - moltia_front M1
     - 10.2
     - 99.3
   * - 5
     - moltia_front MN1
     - 5.4
     - 72.5
   * - 6
     - moltia_bias MN0
     - 4.8
     - 68.4
   * - 7
     - moltia_follower M7
     - 4.6
     - 66.6
   * - 8
     - moltia_front M4
     - 3.9
     - 61.4
   * - 9
     - moltia_follower MRA/MRB
     - 3.6
     - 58.6
   * - 10
     - moltia_bias MP0
     - 1.8
     - 41.1


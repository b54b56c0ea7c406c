Corner crossings
================

``make crossings`` wrote this page from the logs it keeps in ``build/crossings/``. Do not edit it by hand. Rerun the target instead.

The locked corners pair slow transistors with the low supply and the kit's worst-case passives, and fast transistors with the high supply and best-case passives. The crossings below pair them the other way round. At each of them the shortest bench of every block was run once with ``signoff sim benches/crossings.toml BENCH --corner CROSSING``, on the schematics of the cells that the bench table names and on the extracted layout of every drawn cell. ``benches/crossings.toml`` lies outside ``signoff/``, so CI never runs it.

Every verdict and figure below is copied as signoff printed it. The verdicts name the specification's limits, and a row limited to the typical corner is judged here too because ``signoff sim`` judges each row at the corner it is given.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 14 16 16

   * - crossing
     - transistors
     - VDD
     - temperature
     - resistors
     - capacitors
   * - ``ss_cold_hv``
     - mos_ss
     - 3.6 V
     - -20 C
     - res_wcs
     - cap_wcs
   * - ``ff_hot_lv``
     - mos_ff
     - 3 V
     - 85 C
     - res_bcs
     - cap_bcs
   * - ``ss_hot_bcs``
     - mos_ss
     - 3 V
     - 85 C
     - res_bcs
     - cap_bcs
   * - ``ff_cold_wcs``
     - mos_ff
     - 3.6 V
     - -20 C
     - res_wcs
     - cap_wcs

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 16 10 52 22

   * - block
     - bench
     - why it was chosen
     - simulated from the schematic
   * - moltia_bias
     - ``startup``
     - Start-up from a supply ramp is where a cascoded, self-biased mirror fails first, and the bias block's own ``current`` bench takes only an operating point. The startup row holds at every corner, unlike the power row, and the 40 ms transient takes about half a minute.
     - none
   * - moltia_front
     - ``zt``
     - One AC sweep of the channel at the highest gain gives the transimpedance and bandwidth that the first stage sets. signoff adds its 12 mismatch samples at the crossing.
     - none
   * - moltia_follower
     - ``span``
     - One operating point and one AC point at 1 MHz, at both ends of the gain pin, where the follower and M7 set the span.
     - none
   * - moltia_drive
     - ``drive``
     - The drive stage alone into the 2 pF electrode, one AC sweep.
     - none

Row verdicts
------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - row
     - crossing
     - signoff's verdict
   * - ``startup``
     - ``ss_cold_hv``
     - met: 1.86115 ms (at most 20) at ss_cold_hv
   * - ``startup``
     - ``ff_hot_lv``
     - met: 0.919989 ms (at most 20) at ff_hot_lv
   * - ``startup``
     - ``ss_hot_bcs``
     - met: 0.936628 ms (at most 20) at ss_hot_bcs
   * - ``startup``
     - ``ff_cold_wcs``
     - met: 1.7805 ms (at most 20) at ff_cold_wcs
   * - ``transimpedance``
     - ``ss_cold_hv``
     - met: 129.483 dBOhm (at least 110) at ss_cold_hv
   * - ``transimpedance_mismatch``
     - ``ss_cold_hv``
     - met: 128.826 dBOhm (at least 110) at ss_cold_hv sample 12; 12 values from 128.83 to 130.37
   * - ``transimpedance_118``
     - ``ss_cold_hv``
     - met: 129.483 dBOhm (at least 118) at ss_cold_hv
   * - ``bandwidth``
     - ``ss_cold_hv``
     - met: 6.86005 MHz (at least 5) at ss_cold_hv
   * - ``transimpedance``
     - ``ff_hot_lv``
     - met: 126.723 dBOhm (at least 110) at ff_hot_lv
   * - ``transimpedance_mismatch``
     - ``ff_hot_lv``
     - met: 126.192 dBOhm (at least 110) at ff_hot_lv sample 12; 12 values from 126.19 to 127.43
   * - ``transimpedance_118``
     - ``ff_hot_lv``
     - met: 126.723 dBOhm (at least 118) at ff_hot_lv
   * - ``bandwidth``
     - ``ff_hot_lv``
     - met: 6.75175 MHz (at least 5) at ff_hot_lv
   * - ``transimpedance``
     - ``ss_hot_bcs``
     - met: 127.037 dBOhm (at least 110) at ss_hot_bcs
   * - ``transimpedance_mismatch``
     - ``ss_hot_bcs``
     - met: 126.529 dBOhm (at least 110) at ss_hot_bcs sample 12; 12 values from 126.53 to 127.71
   * - ``transimpedance_118``
     - ``ss_hot_bcs``
     - met: 127.037 dBOhm (at least 118) at ss_hot_bcs
   * - ``bandwidth``
     - ``ss_hot_bcs``
     - met: 6.56776 MHz (at least 5) at ss_hot_bcs
   * - ``transimpedance``
     - ``ff_cold_wcs``
     - met: 129.185 dBOhm (at least 110) at ff_cold_wcs
   * - ``transimpedance_mismatch``
     - ``ff_cold_wcs``
     - met: 128.501 dBOhm (at least 110) at ff_cold_wcs sample 12; 12 values from 128.5 to 130.1
   * - ``transimpedance_118``
     - ``ff_cold_wcs``
     - met: 129.185 dBOhm (at least 118) at ff_cold_wcs
   * - ``bandwidth``
     - ``ff_cold_wcs``
     - met: 7.0321 MHz (at least 5) at ff_cold_wcs
   * - ``gain_span``
     - ``ss_cold_hv``
     - met: 9.25398 dB (at least 6) at ss_cold_hv
   * - ``gain_span``
     - ``ff_hot_lv``
     - met: 9.05529 dB (at least 6) at ff_hot_lv
   * - ``gain_span``
     - ``ss_hot_bcs``
     - met: 8.80935 dB (at least 6) at ss_hot_bcs
   * - ``gain_span``
     - ``ff_cold_wcs``
     - met: 9.44537 dB (at least 6) at ff_cold_wcs
   * - ``drive_gain``
     - ``ss_cold_hv``
     - met: 24.7478 dB (at least 18) at ss_cold_hv
   * - ``drive_gain``
     - ``ff_hot_lv``
     - met: 20.9153 dB (at least 18) at ff_hot_lv
   * - ``drive_gain``
     - ``ss_hot_bcs``
     - met: 20.6689 dB (at least 18) at ss_hot_bcs
   * - ``drive_gain``
     - ``ff_cold_wcs``
     - met: 25.0138 dB (at least 18) at ff_cold_wcs

Figures
-------

A figure of the mismatch samples is printed as its range and sigma over the 12 samples.

.. list-table::
   :header-rows: 1
   :widths: 10 22 17 17 17 17

   * - bench
     - figure
     - ``ss_cold_hv``
     - ``ff_hot_lv``
     - ``ss_hot_bcs``
     - ``ff_cold_wcs``
   * - ``startup``
     - ``settle_in_ms``
     - 0.025447
     - 0.021456
     - 0.023491
     - 0.023309
   * - ``startup``
     - ``settle_x_ms``
     - 0.099266
     - 0.11573
     - 0.092461
     - 0.11624
   * - ``startup``
     - ``settle_d_ms``
     - 0.035835
     - 0.029277
     - 0.031938
     - 0.032983
   * - ``startup``
     - ``settle_g2_ms``
     - 1.6212
     - 0.65732
     - 0.79663
     - 1.5205
   * - ``startup``
     - ``settle_s2_ms``
     - 1.6212
     - 0.65732
     - 0.79663
     - 1.5205
   * - ``startup``
     - ``settle_g8_ms``
     - 1.5212
     - 0.81999
     - 0.75663
     - 1.3405
   * - ``startup``
     - ``settle_out_ms``
     - 1.8612
     - 0.91999
     - 0.93663
     - 1.7805
   * - ``startup``
     - ``settled``
     - 1
     - 1
     - 1
     - 1
   * - ``startup``
     - ``settle_ms``
     - 1.8612
     - 0.91999
     - 0.93663
     - 1.7805
   * - ``zt``
     - ``in_dc``
     - 2.6931
     - 2.3101
     - 2.176
     - 2.8289
   * - ``zt``
     - ``out_dc``
     - 2.2752
     - 1.8941
     - 1.8986
     - 2.2699
   * - ``zt``
     - ``zt1``
     - 129.48
     - 126.72
     - 127.04
     - 129.19
   * - ``zt``
     - ``fhigh``
     - 6.8601e+06
     - 6.7518e+06
     - 6.5678e+06
     - 7.0321e+06
   * - ``zt``
     - ``flow``
     - 6917.7
     - 6189.4
     - 7089.5
     - 6191
   * - ``zt``
     - ``zt_db``
     - 129.48
     - 126.72
     - 127.04
     - 129.19
   * - ``zt``
     - ``bw_mhz``
     - 6.8601
     - 6.7518
     - 6.5678
     - 7.0321
   * - ``zt``
     - ``lf_khz``
     - 6.9177
     - 6.1894
     - 7.0895
     - 6.191
   * - ``zt``
     - ``in_dc``, mismatch
     - 2.6884..2.6996(sigma 0.0034)
     - 2.3049..2.3168(sigma 0.00351)
     - 2.1713..2.1823(sigma 0.00332)
     - 2.8238..2.8359(sigma 0.00359)
   * - ``zt``
     - ``out_dc``, mismatch
     - 2.0517..2.454(sigma 0.103)
     - 1.7479..2.0159(sigma 0.0696)
     - 1.7563..2.0162(sigma 0.0667)
     - 2.0395..2.4555(sigma 0.108)
   * - ``zt``
     - ``zt1``, mismatch
     - 128.83..130.37(sigma 0.386)
     - 126.19..127.43(sigma 0.305)
     - 126.53..127.71(sigma 0.288)
     - 128.5..130.1(sigma 0.405)
   * - ``zt``
     - ``fhigh``, mismatch
     - 6.7409e+06..6.9143e+06(sigma 5.74e+04)
     - 6.6259e+06..6.8104e+06(sigma 5.82e+04)
     - 6.4484e+06..6.624e+06(sigma 5.5e+04)
     - 6.9062e+06..7.0887e+06(sigma 6.06e+04)
   * - ``zt``
     - ``flow``, mismatch
     - 5223.3..9630.6(sigma 1.38e+03)
     - 4709.1..8006.2(sigma 1.08e+03)
     - 5683..8864.4(sigma 1.09e+03)
     - 4564.6..8872.1(sigma 1.31e+03)
   * - ``zt``
     - ``zt_db``, mismatch
     - 128.83..130.37(sigma 0.386)
     - 126.19..127.43(sigma 0.305)
     - 126.53..127.71(sigma 0.288)
     - 128.5..130.1(sigma 0.405)
   * - ``zt``
     - ``bw_mhz``, mismatch
     - 6.7409..6.9143(sigma 0.0574)
     - 6.6259..6.8104(sigma 0.0582)
     - 6.4484..6.624(sigma 0.055)
     - 6.9062..7.0887(sigma 0.0606)
   * - ``zt``
     - ``lf_khz``, mismatch
     - 5.2233..9.6306(sigma 1.38)
     - 4.7091..8.0062(sigma 1.08)
     - 5.683..8.8643(sigma 1.09)
     - 4.5646..8.8721(sigma 1.31)
   * - ``span``
     - ``s2_offset_mv``
     - 0.09529
     - 0.2926
     - 0.39486
     - 0.087075
   * - ``span``
     - ``zt_lo_db``
     - 129.48
     - 126.72
     - 127.04
     - 129.19
   * - ``span``
     - ``zt_hi_db``
     - 120.23
     - 117.67
     - 118.23
     - 119.74
   * - ``span``
     - ``span_db``
     - 9.254
     - 9.0553
     - 8.8094
     - 9.4454
   * - ``drive``
     - ``gain_1m``
     - 17.274
     - 11.111
     - 10.801
     - 17.811
   * - ``drive``
     - ``gain_peak``
     - 17.305
     - 11.125
     - 10.814
     - 17.844
   * - ``drive``
     - ``f_high``
     - 1.5631e+07
     - 1.8601e+07
     - 1.8664e+07
     - 1.5542e+07
   * - ``drive``
     - ``f_low``
     - 4195.8
     - 3890.6
     - 3811.2
     - 4336.6
   * - ``drive``
     - ``gain_db``
     - 24.748
     - 20.915
     - 20.669
     - 25.014
   * - ``drive``
     - ``pole_mhz``
     - 15.631
     - 18.601
     - 18.664
     - 15.542
   * - ``drive``
     - ``lf_khz``
     - 4.1958
     - 3.8906
     - 3.8112
     - 4.3366
   * - ``drive``
     - ``out_dc``
     - 2.2619
     - 1.8827
     - 1.8858
     - 2.2584
   * - ``drive``
     - ``idd_ua``
     - 297.02
     - 297.37
     - 296.58
     - 297.79

Outcome
-------

All 28 row verdicts read met, and every bench ran at every crossing.

The runs took 488 s of wall time, one after another with ``-j 2`` each. The schematics and layout scripts were those of commit 3e52057 with no uncommitted changes to xschem/, layout/, spice/, benches/ or signoff/.

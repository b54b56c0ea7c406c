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
     - The bias block has no bench of its own, and start-up from a supply ramp is where a cascoded, self-biased mirror fails first. Its row holds at every corner, unlike the power row, and the 40 ms transient takes about half a minute.
     - moltia_bias, moltia_follower, moltia_drive
   * - moltia_front
     - ``zt``
     - One AC sweep of the channel at the highest gain gives the transimpedance and bandwidth that the first stage sets. signoff adds its 12 mismatch samples at the crossing.
     - moltia_bias, moltia_follower, moltia_drive
   * - moltia_follower
     - ``span``
     - One operating point and one AC point at 1 MHz, at both ends of the gain pin, where the follower and M7 set the span.
     - moltia_bias, moltia_follower, moltia_drive
   * - moltia_drive
     - ``drive``
     - The drive stage alone into the 2 pF electrode, one AC sweep.
     - moltia_drive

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
     - met on the schematic: 1.92533 ms (at most 20) at ss_cold_hv
   * - ``startup``
     - ``ff_hot_lv``
     - met on the schematic: 0.851911 ms (at most 20) at ff_hot_lv
   * - ``startup``
     - ``ss_hot_bcs``
     - met on the schematic: 0.98462 ms (at most 20) at ss_hot_bcs
   * - ``startup``
     - ``ff_cold_wcs``
     - met on the schematic: 1.82233 ms (at most 20) at ff_cold_wcs
   * - ``transimpedance``
     - ``ss_cold_hv``
     - met on the schematic: 129.319 dBOhm (at least 110) at ss_cold_hv
   * - ``transimpedance_mismatch``
     - ``ss_cold_hv``
     - met on the schematic: 128.533 dBOhm (at least 110) at ss_cold_hv sample 7; 12 values from 128.53 to 129.73
   * - ``transimpedance_118``
     - ``ss_cold_hv``
     - met on the schematic: 129.319 dBOhm (at least 118) at ss_cold_hv
   * - ``bandwidth``
     - ``ss_cold_hv``
     - met on the schematic: 6.91333 MHz (at least 5) at ss_cold_hv
   * - ``transimpedance``
     - ``ff_hot_lv``
     - met on the schematic: 126.505 dBOhm (at least 110) at ff_hot_lv
   * - ``transimpedance_mismatch``
     - ``ff_hot_lv``
     - met on the schematic: 125.967 dBOhm (at least 110) at ff_hot_lv sample 7; 12 values from 125.97 to 126.84
   * - ``transimpedance_118``
     - ``ff_hot_lv``
     - met on the schematic: 126.505 dBOhm (at least 118) at ff_hot_lv
   * - ``bandwidth``
     - ``ff_hot_lv``
     - met on the schematic: 6.80735 MHz (at least 5) at ff_hot_lv
   * - ``transimpedance``
     - ``ss_hot_bcs``
     - met on the schematic: 126.853 dBOhm (at least 110) at ss_hot_bcs
   * - ``transimpedance_mismatch``
     - ``ss_hot_bcs``
     - met on the schematic: 126.289 dBOhm (at least 110) at ss_hot_bcs sample 7; 12 values from 126.29 to 127.14
   * - ``transimpedance_118``
     - ``ss_hot_bcs``
     - met on the schematic: 126.853 dBOhm (at least 118) at ss_hot_bcs
   * - ``bandwidth``
     - ``ss_hot_bcs``
     - met on the schematic: 6.6331 MHz (at least 5) at ss_hot_bcs
   * - ``transimpedance``
     - ``ff_cold_wcs``
     - met on the schematic: 128.992 dBOhm (at least 110) at ff_cold_wcs
   * - ``transimpedance_mismatch``
     - ``ff_cold_wcs``
     - met on the schematic: 128.249 dBOhm (at least 110) at ff_cold_wcs sample 7; 12 values from 128.25 to 129.46
   * - ``transimpedance_118``
     - ``ff_cold_wcs``
     - met on the schematic: 128.992 dBOhm (at least 118) at ff_cold_wcs
   * - ``bandwidth``
     - ``ff_cold_wcs``
     - met on the schematic: 7.07754 MHz (at least 5) at ff_cold_wcs
   * - ``gain_span``
     - ``ss_cold_hv``
     - met on the schematic: 9.2645 dB (at least 6) at ss_cold_hv
   * - ``gain_span``
     - ``ff_hot_lv``
     - met on the schematic: 9.05442 dB (at least 6) at ff_hot_lv
   * - ``gain_span``
     - ``ss_hot_bcs``
     - met on the schematic: 8.83285 dB (at least 6) at ss_hot_bcs
   * - ``gain_span``
     - ``ff_cold_wcs``
     - met on the schematic: 9.43825 dB (at least 6) at ff_cold_wcs
   * - ``drive_gain``
     - ``ss_cold_hv``
     - met on the schematic: 24.7623 dB (at least 18) at ss_cold_hv
   * - ``drive_gain``
     - ``ff_hot_lv``
     - met on the schematic: 20.9297 dB (at least 18) at ff_hot_lv
   * - ``drive_gain``
     - ``ss_hot_bcs``
     - met on the schematic: 20.6919 dB (at least 18) at ss_hot_bcs
   * - ``drive_gain``
     - ``ff_cold_wcs``
     - met on the schematic: 25.0206 dB (at least 18) at ff_cold_wcs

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
     - 0.025437
     - 0.021446
     - 0.023493
     - 0.023315
   * - ``startup``
     - ``settle_x_ms``
     - 0.10597
     - 0.12005
     - 0.10227
     - 0.11955
   * - ``startup``
     - ``settle_d_ms``
     - 0.035822
     - 0.029291
     - 0.031961
     - 0.032993
   * - ``startup``
     - ``settle_g2_ms``
     - 1.7053
     - 0.69662
     - 0.84462
     - 1.5623
   * - ``startup``
     - ``settle_s2_ms``
     - 1.7053
     - 0.69662
     - 0.84462
     - 1.5623
   * - ``startup``
     - ``settle_g8_ms``
     - 1.5853
     - 0.77191
     - 0.74462
     - 1.3223
   * - ``startup``
     - ``settle_out_ms``
     - 1.9253
     - 0.85191
     - 0.98462
     - 1.8223
   * - ``startup``
     - ``settled``
     - 1
     - 1
     - 1
     - 1
   * - ``startup``
     - ``settle_ms``
     - 1.9253
     - 0.85191
     - 0.98462
     - 1.8223
   * - ``zt``
     - ``in_dc``
     - 2.6931
     - 2.3101
     - 2.176
     - 2.8289
   * - ``zt``
     - ``out_dc``
     - 2.2752
     - 1.894
     - 1.8986
     - 2.2699
   * - ``zt``
     - ``zt1``
     - 129.32
     - 126.5
     - 126.85
     - 128.99
   * - ``zt``
     - ``fhigh``
     - 6.9133e+06
     - 6.8074e+06
     - 6.6331e+06
     - 7.0775e+06
   * - ``zt``
     - ``flow``
     - 6971.7
     - 6323.6
     - 7153.8
     - 6350.2
   * - ``zt``
     - ``zt_db``
     - 129.32
     - 126.5
     - 126.85
     - 128.99
   * - ``zt``
     - ``bw_mhz``
     - 6.9133
     - 6.8073
     - 6.6331
     - 7.0775
   * - ``zt``
     - ``lf_khz``
     - 6.9717
     - 6.3236
     - 7.1538
     - 6.3502
   * - ``zt``
     - ``in_dc``, mismatch
     - 2.6885..2.7031(sigma 0.00448)
     - 2.3056..2.32(sigma 0.00441)
     - 2.1717..2.1858(sigma 0.00437)
     - 2.8241..2.8391(sigma 0.00451)
   * - ``zt``
     - ``out_dc``, mismatch
     - 2.1627..2.4768(sigma 0.111)
     - 1.7945..2.0215(sigma 0.0782)
     - 1.8278..2.0357(sigma 0.0721)
     - 2.1126..2.4576(sigma 0.121)
   * - ``zt``
     - ``zt1``, mismatch
     - 128.53..129.73(sigma 0.424)
     - 125.97..126.84(sigma 0.338)
     - 126.29..127.14(sigma 0.314)
     - 128.25..129.46(sigma 0.455)
   * - ``zt``
     - ``fhigh``, mismatch
     - 6.7479e+06..7.0098e+06(sigma 8.44e+04)
     - 6.6369e+06..6.8893e+06(sigma 8.03e+04)
     - 6.4746e+06..6.7098e+06(sigma 7.48e+04)
     - 6.9018e+06..7.1765e+06(sigma 8.89e+04)
   * - ``zt``
     - ``flow``, mismatch
     - 6063.5..8676.4(sigma 830)
     - 5628.3..7656.2(sigma 625)
     - 6520..8626.9(sigma 628)
     - 5432.7..7841.2(sigma 793)
   * - ``zt``
     - ``zt_db``, mismatch
     - 128.53..129.73(sigma 0.424)
     - 125.97..126.84(sigma 0.338)
     - 126.29..127.14(sigma 0.314)
     - 128.25..129.46(sigma 0.455)
   * - ``zt``
     - ``bw_mhz``, mismatch
     - 6.7479..7.0098(sigma 0.0844)
     - 6.6369..6.8893(sigma 0.0803)
     - 6.4746..6.7098(sigma 0.0748)
     - 6.9018..7.1765(sigma 0.0889)
   * - ``zt``
     - ``lf_khz``, mismatch
     - 6.0635..8.6764(sigma 0.83)
     - 5.6283..7.6562(sigma 0.625)
     - 6.52..8.6269(sigma 0.628)
     - 5.4327..7.8412(sigma 0.793)
   * - ``span``
     - ``s2_offset_mv``
     - -0.13306
     - -0.007797
     - -0.040586
     - -0.074464
   * - ``span``
     - ``zt_lo_db``
     - 129.32
     - 126.5
     - 126.85
     - 128.99
   * - ``span``
     - ``zt_hi_db``
     - 120.06
     - 117.45
     - 118.02
     - 119.55
   * - ``span``
     - ``span_db``
     - 9.2645
     - 9.0544
     - 8.8329
     - 9.4383
   * - ``drive``
     - ``gain_1m``
     - 17.303
     - 11.13
     - 10.829
     - 17.825
   * - ``drive``
     - ``gain_peak``
     - 17.334
     - 11.143
     - 10.842
     - 17.857
   * - ``drive``
     - ``f_high``
     - 1.5585e+07
     - 1.8628e+07
     - 1.8703e+07
     - 1.5497e+07
   * - ``drive``
     - ``f_low``
     - 4231.2
     - 3928.8
     - 3853.5
     - 4369.3
   * - ``drive``
     - ``gain_db``
     - 24.762
     - 20.93
     - 20.692
     - 25.021
   * - ``drive``
     - ``pole_mhz``
     - 15.585
     - 18.628
     - 18.703
     - 15.497
   * - ``drive``
     - ``lf_khz``
     - 4.2312
     - 3.9288
     - 3.8535
     - 4.3693
   * - ``drive``
     - ``out_dc``
     - 2.2619
     - 1.8827
     - 1.8857
     - 2.2583
   * - ``drive``
     - ``idd_ua``
     - 297.02
     - 297.37
     - 296.59
     - 297.8

Outcome
-------

All 28 row verdicts read met, and every bench ran at every crossing.

The runs took 191 s of wall time, one after another with ``-j 2`` each. The schematics were those of commit 8c98b9f with no uncommitted changes to xschem/, spice/, benches/ or signoff/.

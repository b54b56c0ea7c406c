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
     - met: 1.88654 ms (at most 20) at ss_cold_hv
   * - ``startup``
     - ``ff_hot_lv``
     - met: 0.888574 ms (at most 20) at ff_hot_lv
   * - ``startup``
     - ``ss_hot_bcs``
     - met: 0.980054 ms (at most 20) at ss_hot_bcs
   * - ``startup``
     - ``ff_cold_wcs``
     - met: 1.81601 ms (at most 20) at ff_cold_wcs
   * - ``transimpedance``
     - ``ss_cold_hv``
     - met: 129.486 dBOhm (at least 110) at ss_cold_hv
   * - ``transimpedance_mismatch``
     - ``ss_cold_hv``
     - met: 128.59 dBOhm (at least 110) at ss_cold_hv sample 9; 12 values from 128.59 to 129.74
   * - ``transimpedance_118``
     - ``ss_cold_hv``
     - met: 129.486 dBOhm (at least 118) at ss_cold_hv
   * - ``bandwidth``
     - ``ss_cold_hv``
     - met: 6.83446 MHz (at least 5) at ss_cold_hv
   * - ``transimpedance``
     - ``ff_hot_lv``
     - met: 126.727 dBOhm (at least 110) at ff_hot_lv
   * - ``transimpedance_mismatch``
     - ``ff_hot_lv``
     - met: 126.032 dBOhm (at least 110) at ff_hot_lv sample 9; 12 values from 126.03 to 126.9
   * - ``transimpedance_118``
     - ``ff_hot_lv``
     - met: 126.727 dBOhm (at least 118) at ff_hot_lv
   * - ``bandwidth``
     - ``ff_hot_lv``
     - met: 6.71716 MHz (at least 5) at ff_hot_lv
   * - ``transimpedance``
     - ``ss_hot_bcs``
     - met: 127.04 dBOhm (at least 110) at ss_hot_bcs
   * - ``transimpedance_mismatch``
     - ``ss_hot_bcs``
     - met: 126.391 dBOhm (at least 110) at ss_hot_bcs sample 9; 12 values from 126.39 to 127.21
   * - ``transimpedance_118``
     - ``ss_hot_bcs``
     - met: 127.04 dBOhm (at least 118) at ss_hot_bcs
   * - ``bandwidth``
     - ``ss_hot_bcs``
     - met: 6.53634 MHz (at least 5) at ss_hot_bcs
   * - ``transimpedance``
     - ``ff_cold_wcs``
     - met: 129.188 dBOhm (at least 110) at ff_cold_wcs
   * - ``transimpedance_mismatch``
     - ``ff_cold_wcs``
     - met: 128.242 dBOhm (at least 110) at ff_cold_wcs sample 9; 12 values from 128.24 to 129.44
   * - ``transimpedance_118``
     - ``ff_cold_wcs``
     - met: 129.188 dBOhm (at least 118) at ff_cold_wcs
   * - ``bandwidth``
     - ``ff_cold_wcs``
     - met: 7.00418 MHz (at least 5) at ff_cold_wcs
   * - ``gain_span``
     - ``ss_cold_hv``
     - met: 9.17249 dB (at least 6) at ss_cold_hv
   * - ``gain_span``
     - ``ff_hot_lv``
     - met: 8.94708 dB (at least 6) at ff_hot_lv
   * - ``gain_span``
     - ``ss_hot_bcs``
     - met: 8.71908 dB (at least 6) at ss_hot_bcs
   * - ``gain_span``
     - ``ff_cold_wcs``
     - met: 9.35078 dB (at least 6) at ff_cold_wcs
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
     - 0.025429
     - 0.021457
     - 0.023495
     - 0.023307
   * - ``startup``
     - ``settle_x_ms``
     - 0.099286
     - 0.11574
     - 0.092437
     - 0.11638
   * - ``startup``
     - ``settle_d_ms``
     - 0.035836
     - 0.029294
     - 0.031951
     - 0.033012
   * - ``startup``
     - ``settle_g2_ms``
     - 1.6665
     - 0.69858
     - 0.82005
     - 1.556
   * - ``startup``
     - ``settle_s2_ms``
     - 1.6665
     - 0.69858
     - 0.82005
     - 1.556
   * - ``startup``
     - ``settle_g8_ms``
     - 1.5665
     - 0.78857
     - 0.74064
     - 1.336
   * - ``startup``
     - ``settle_out_ms``
     - 1.8865
     - 0.88857
     - 0.98005
     - 1.816
   * - ``startup``
     - ``settled``
     - 1
     - 1
     - 1
     - 1
   * - ``startup``
     - ``settle_ms``
     - 1.8865
     - 0.88857
     - 0.98005
     - 1.816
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
     - 129.49
     - 126.73
     - 127.04
     - 129.19
   * - ``zt``
     - ``fhigh``
     - 6.8345e+06
     - 6.7172e+06
     - 6.5363e+06
     - 7.0042e+06
   * - ``zt``
     - ``flow``
     - 6910.8
     - 6178.3
     - 7079.6
     - 6189.1
   * - ``zt``
     - ``zt_db``
     - 129.49
     - 126.73
     - 127.04
     - 129.19
   * - ``zt``
     - ``bw_mhz``
     - 6.8345
     - 6.7172
     - 6.5363
     - 7.0042
   * - ``zt``
     - ``lf_khz``
     - 6.9108
     - 6.1783
     - 7.0796
     - 6.1891
   * - ``zt``
     - ``in_dc``, mismatch
     - 2.6884..2.6996(sigma 0.0034)
     - 2.3049..2.3168(sigma 0.00351)
     - 2.1713..2.1823(sigma 0.00332)
     - 2.8238..2.8359(sigma 0.00359)
   * - ``zt``
     - ``out_dc``, mismatch
     - 2.2345..2.4968(sigma 0.0757)
     - 1.8697..2.0439(sigma 0.0526)
     - 1.8733..2.0416(sigma 0.0485)
     - 2.2302..2.5019(sigma 0.0822)
   * - ``zt``
     - ``zt1``, mismatch
     - 128.59..129.74(sigma 0.333)
     - 126.03..126.9(sigma 0.271)
     - 126.39..127.21(sigma 0.243)
     - 128.24..129.44(sigma 0.368)
   * - ``zt``
     - ``fhigh``, mismatch
     - 6.7162e+06..6.8936e+06(sigma 6.35e+04)
     - 6.5944e+06..6.7798e+06(sigma 6.28e+04)
     - 6.4191e+06..6.5978e+06(sigma 5.91e+04)
     - 6.8811e+06..7.066e+06(sigma 6.77e+04)
   * - ``zt``
     - ``flow``, mismatch
     - 6350.6..9566.3(sigma 1.02e+03)
     - 5671.4..7861.4(sigma 724)
     - 6549.8..8706.4(sigma 720)
     - 5628.6..8838.3(sigma 997)
   * - ``zt``
     - ``zt_db``, mismatch
     - 128.59..129.74(sigma 0.333)
     - 126.03..126.9(sigma 0.271)
     - 126.39..127.21(sigma 0.243)
     - 128.24..129.44(sigma 0.368)
   * - ``zt``
     - ``bw_mhz``, mismatch
     - 6.7162..6.8936(sigma 0.0635)
     - 6.5944..6.7798(sigma 0.0628)
     - 6.4191..6.5978(sigma 0.0591)
     - 6.8811..7.066(sigma 0.0677)
   * - ``zt``
     - ``lf_khz``, mismatch
     - 6.3506..9.5663(sigma 1.02)
     - 5.6714..7.8614(sigma 0.724)
     - 6.5498..8.7064(sigma 0.72)
     - 5.6286..8.8383(sigma 0.997)
   * - ``span``
     - ``s2_offset_mv``
     - -0.12913
     - 0.011975
     - -0.027939
     - -0.063719
   * - ``span``
     - ``zt_lo_db``
     - 129.49
     - 126.73
     - 127.04
     - 129.19
   * - ``span``
     - ``zt_hi_db``
     - 120.31
     - 117.78
     - 118.32
     - 119.84
   * - ``span``
     - ``span_db``
     - 9.1725
     - 8.9471
     - 8.7191
     - 9.3508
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

The runs took 451 s of wall time, one after another with ``-j 2`` each. The schematics were those of commit 8025189 with no uncommitted changes to xschem/, spice/, benches/ or signoff/.

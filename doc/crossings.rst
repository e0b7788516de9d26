Crossings
=========

The three corners of CI move process, supply, temperature and passives
together. The specification's ranges also allow the crossings below, where
the transistors and the supply sit at one end of the range and the passives
at either end. ``make crossings`` runs the shortest bench of each block, the
mismatch bench with a few samples and the lock deck at each crossing, with
``signoff sim`` on ``crossings/fll_crossings.toml``, which adds these corners
to ``signoff/fll.toml``. The runs share the cores, one thread each, and
``scripts/crossings.py`` writes this page from their logs. Every row that a
bench prints is judged at each crossing, although the rows only bind at the
corners of CI.

Some benches can be run again on their own, for example
``make crossings CROSSING_BENCHES=lock``. The page is then written again from
the newest log of every bench, and a bench that has no log is listed as a
failure.

The vco_temp bench sets its own temperatures, so at a crossing it takes only
process, supply and passives from it. With so few samples the mismatch row
only shows that the bench works at a crossing. slow_cold_wcs is the slow_cold
corner of CI, run again beside the others.

Crossings run
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - res, cap, hbt
   * - slow_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs, bcs, bcs
   * - slow_cold_wcs
     - ss
     - 1.08
     - -40
     - wcs, wcs, wcs
   * - fast_hot_low_bcs
     - ff
     - 1.08
     - 125
     - bcs, bcs, bcs
   * - fast_hot_low_wcs
     - ff
     - 1.08
     - 125
     - wcs, wcs, wcs


Misses and failures
-------------------

These rows were missed:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Crossing
     - Netlist
     - Result
   * - vco_temperature_drift
     - vco_temp
     - slow_cold_bcs
     - schematic
     - -8.58125 % (at least -4, at most 4) at slow_cold_bcs
   * - vco_temperature_drift
     - vco_temp
     - fast_hot_low_bcs
     - schematic
     - -4.12938 % (at least -4, at most 4) at fast_hot_low_bcs


Figures
-------

Each table holds what one bench printed at each crossing, as signoff sim
read it. A range with a sigma is the spread over the mismatch samples.


buffer_loop
~~~~~~~~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
   * - netlist
     - schematic
     - schematic
     - schematic
     - schematic
   * - ugf_hz
     - 3.1999e+06
     - 2.7321e+06
     - 2.1841e+06
     - 1.8283e+06
   * - ph_ugf
     - -100.26
     - -90.765
     - -105.88
     - -98.208
   * - gain_1k
     - 68.707
     - 67.439
     - 66.207
     - 64.761
   * - phase_margin_deg
     - 79.742
     - 89.235
     - 74.12
     - 81.792
   * - ugf_mhz
     - 3.1999
     - 2.7321
     - 2.1841
     - 1.8283
   * - dc_gain_db
     - 68.707
     - 67.439
     - 66.207
     - 64.761
   * - vout_dc
     - 0.59983
     - 0.59983
     - 0.59991
     - 0.59991


startup
~~~~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
   * - netlist
     - schematic
     - schematic
     - schematic
     - schematic
   * - iref_op_ua
     - 32.64
     - 26.485
     - 56.179
     - 45.521
   * - ib_op_ua
     - 4.2159
     - 3.4046
     - 7.8167
     - 6.3262
   * - vx_v
     - 0.59813
     - 0.58844
     - 0.55102
     - 0.52596
   * - vref1_v
     - 0.60551
     - 0.592
     - 0.4101
     - 0.38674
   * - vref2_v
     - 0.84757
     - 0.8312
     - 0.62593
     - 0.59222
   * - vr2_end
     - 0.84757
     - 0.8312
     - 0.62593
     - 0.59222
   * - ib_end
     - 4.2159e-06
     - 3.4046e-06
     - 7.8167e-06
     - 6.3262e-06
   * - t_vref2
     - 1.5938e-06
     - 2.0828e-06
     - 2.2428e-06
     - 2.7715e-06
   * - t_ib
     - 2.0169e-06
     - 2.1924e-06
     - 2.0129e-06
     - 2.1165e-06
   * - t_settle_us
     - 2.0169
     - 2.1924
     - 2.2428
     - 2.7715


vco_temp
~~~~~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
   * - netlist
     - schematic
     - schematic
     - schematic
     - schematic
   * - vsup
     - 1.08
     - 1.08
     - 1.08
     - 1.08
   * - tp
     - 4.656e-07..8.5589e-07
     - 6.1392e-07..1.255e-06
     - 4.1745e-07..8.4413e-07
     - 5.7034e-07..1.2021e-06
   * - r1
     - 0.53868..0.60549
     - 0.51635..0.59198
     - 0.41005..0.49626
     - 0.38666..0.48197
   * - xlow
     - 0.52314..0.59384
     - 0.49849..0.5756
     - 0.39559..0.48741
     - 0.3721..0.47068
   * - vctrl_16mhz
     - 0.38393
     - 0.66942
     - 0.33147
     - 0.53084
   * - floor_mhz_m40
     - 11.684
     - 7.9678
     - 12.255
     - 8.5577
   * - floor_mhz_27
     - 12.893
     - 8.3959
     - 12.271
     - 8.5688
   * - floor_mhz_125
     - 12.841
     - 8.353
     - 11.847
     - 8.3189
   * - f27_mhz
     - 16
     - 16
     - 16
     - 16
   * - drift_pct
     - -8.5813
     - 1.8044
     - -4.1294
     - -1.8662
   * - drift_worst_temp_c
     - -40
     - 100
     - -40
     - -40
   * - undershoot_mv
     - 15.542
     - 17.857
     - 14.466
     - 14.567
   * - temperatures
     - 8
     - 8
     - 8
     - 8
   * - temp_min_c
     - -40
     - -40
     - -40
     - -40
   * - temp_max_c
     - 125
     - 125
     - 125
     - 125


bias_loops
~~~~~~~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
   * - netlist
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
   * - ref_ugf
     - 1.15e+07
     - 1.1196e+07
     - 8.5502e+06
     - 8.1256e+06
   * - ref_ph
     - -111.09
     - -113.27
     - -114.11
     - -112.25
   * - vco_ugf
     - 2.387e+06
     - 1.7823e+06
     - 2.9014e+06
     - 2.33e+06
   * - vco_ph
     - -94.873
     - -86.897
     - -107.5
     - -99.768
   * - ref_pm_deg
     - 68.911
     - 66.733
     - 65.891
     - 67.746
   * - ref_ugf_mhz
     - 11.5
     - 11.196
     - 8.5502
     - 8.1256
   * - vco_pm_deg
     - 85.127
     - 93.103
     - 72.498
     - 80.232
   * - vco_ugf_mhz
     - 2.387
     - 1.7823
     - 2.9014
     - 2.33
   * - ref_ota_step_mv
     - 11.787
     - 10.808
     - 17.029
     - 15.463
   * - ref_ota_overshoot_pct
     - 17.938
     - 15.15
     - 19.195
     - 15.64
   * - ref_ota_alternations
     - 0
     - 0
     - 0
     - 0
   * - ref_ota_drift_pct
     - -0.11845
     - 1.2001
     - 1.0837
     - 0.10054


mismatch
~~~~~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
   * - netlist
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
   * - amp_zero
     - 0.5983..0.60179(sigma 0.00191)
     - 0.5983..0.60179(sigma 0.00191)
     - 0.6002..0.60348(sigma 0.00173)
     - 0.6002..0.60348(sigma 0.00173)
   * - va_odd
     - 0.60034..0.60802(sigma 0.00392)
     - 0.59407..0.60225(sigma 0.00427)
     - 0.54679..0.54914(sigma 0.00121)
     - 0.53066..0.53323(sigma 0.00128)
   * - vb_odd
     - 0.6023..0.608(sigma 0.00291)
     - 0.59576..0.60206(sigma 0.00315)
     - 0.54821..0.5508(sigma 0.00135)
     - 0.53199..0.53405(sigma 0.00103)
   * - va_even
     - 0.60025..0.60782(sigma 0.00395)
     - 0.59632..0.60421(sigma 0.00425)
     - 0.54986..0.55255(sigma 0.00135)
     - 0.53138..0.534(sigma 0.00135)
   * - vb_even
     - 0.60242..0.60772(sigma 0.00269)
     - 0.59823..0.60395(sigma 0.00286)
     - 0.55118..0.55362(sigma 0.00122)
     - 0.5326..0.53451(sigma 0.000954)
   * - amp_os_mv
     - -1.704..1.7908(sigma 1.91)
     - -1.704..1.7908(sigma 1.91)
     - 0.2014..3.4765(sigma 1.73)
     - 0.2014..3.4765(sigma 1.73)
   * - bufa_os_mv
     - -0.12583..0.71296(sigma 0.453)
     - -0.12583..0.71296(sigma 0.453)
     - -0.11356..0.88289(sigma 0.538)
     - -0.11356..0.88289(sigma 0.538)
   * - bufb_os_mv
     - -0.038038..0.88682(sigma 0.52)
     - -0.038038..0.88682(sigma 0.52)
     - 0.041725..1.1022(sigma 0.594)
     - 0.041725..1.1022(sigma 0.594)
   * - va_v
     - 0.6003..0.60792(sigma 0.00394)
     - 0.59519..0.60323(sigma 0.00426)
     - 0.54832..0.55085(sigma 0.00127)
     - 0.53102..0.53361(sigma 0.00131)
   * - vb_v
     - 0.60236..0.60786(sigma 0.0028)
     - 0.59699..0.603(sigma 0.003)
     - 0.5497..0.55221(sigma 0.00127)
     - 0.5323..0.53428(sigma 0.00099)
   * - fvc_share_pct
     - -0.010446..0.5984(sigma 0.306)
     - -0.037877..0.54292(sigma 0.292)
     - -0.048658..0.44761(sigma 0.25)
     - -0.052762..0.42897(sigma 0.243)
   * - f_error_pct
     - 0.016017..0.47(sigma 0.234)
     - -0.028261..0.41324(sigma 0.225)
     - -0.37639..0.038205(sigma 0.211)
     - -0.40786..0.0058252(sigma 0.209)


lock
~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
   * - netlist
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
   * - idd_avg
     - -0.00014489
     - -0.00013021
     - -0.00021695
     - -0.00018689
   * - vdd_avg
     - 1.08
     - 1.08
     - 1.08
     - 1.08
   * - vctrl_locked
     - 0.43214
     - 0.66995
     - 0.31526
     - 0.52885
   * - va_locked
     - 0.59418
     - 0.5903
     - 0.5514
     - 0.53014
   * - vb_locked
     - 0.59419
     - 0.59062
     - 0.551
     - 0.52666
   * - vx_start
     - 0.59813
     - 0.58844
     - 0.55102
     - 0.52596
   * - idd_start
     - -0.00013883
     - -0.00011426
     - -0.00021605
     - -0.00017728
   * - t_vctrl_rise
     - 1.2737e-06
     - 1.3724e-06
     - 1.1876e-06
     - 1.168e-06
   * - ib_ea_avg
     - 2.9341e-06
     - 3.4835e-06
     - 2.7279e-06
     - 3.1329e-06
   * - idd_ua
     - 144.89
     - 130.21
     - 216.95
     - 186.89
   * - supply_start_ua
     - 138.83
     - 114.26
     - 216.05
     - 177.28
   * - vx_start_v
     - 0.59813
     - 0.58844
     - 0.55102
     - 0.52596
   * - vctrl_locked_v
     - 0.43214
     - 0.66995
     - 0.31526
     - 0.52885
   * - va_locked_v
     - 0.59418
     - 0.5903
     - 0.5514
     - 0.53014
   * - vb_locked_v
     - 0.5942
     - 0.59062
     - 0.551
     - 0.52666
   * - t_vctrl_rise_us
     - 1.2737
     - 1.3724
     - 1.1876
     - 1.168
   * - ib_ea_ua
     - 2.9341
     - 3.4835
     - 2.7279
     - 3.1328
   * - vctrl_headroom_v
     - 0.64786
     - 0.41005
     - 0.76474
     - 0.55115
   * - time_points
     - 1.2329e+05
     - 1.1922e+05
     - 1.1014e+05
     - 1.0924e+05
   * - f_locked_mhz
     - 15.996
     - 15.995
     - 16.021
     - 16.055
   * - t_lock_us
     - 6.5001
     - 7.0001
     - 4.5001
     - 9.0001
   * - overshoot_pct
     - 8.6416
     - 0.33907
     - 1.0695
     - 2.5861
   * - f_end_mhz
     - 16.324
     - 16.316
     - 16.327
     - 16.231
   * - step_pct
     - 2.0489
     - 2.0067
     - 1.9109
     - 1.0977
   * - baseline_spread_pct
     - 0.042766
     - 0.0081427
     - 0.021328
     - 0.18866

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
corner of CI, run again beside the others. fast_cold_high_bcs puts fast
transistors and bcs passives at the top of the supply and cold, where the
loop's integral gain peaks. signoff sim prints only the first figures of the
lock command, and the rest are read from the command's log in its run folder.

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
   * - fast_cold_high_bcs
     - ff
     - 1.32
     - -40
     - bcs, bcs, bcs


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
     - fast_cold_high_bcs
   * - netlist
     - schematic
     - schematic
     - schematic
     - schematic
     - schematic
   * - ugf_hz
     - 3.1999e+06
     - 2.7321e+06
     - 2.1841e+06
     - 1.8283e+06
     - 3.5874e+06
   * - ph_ugf
     - -100.26
     - -90.765
     - -105.88
     - -98.208
     - -100.08
   * - gain_1k
     - 68.707
     - 67.439
     - 66.207
     - 64.761
     - 70.86
   * - phase_margin_deg
     - 79.742
     - 89.235
     - 74.12
     - 81.792
     - 79.924
   * - ugf_mhz
     - 3.1999
     - 2.7321
     - 2.1841
     - 1.8283
     - 3.5874
   * - dc_gain_db
     - 68.707
     - 67.439
     - 66.207
     - 64.761
     - 70.86
   * - vout_dc
     - 0.59983
     - 0.59983
     - 0.59991
     - 0.59991
     - 0.59992


startup
~~~~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
     - fast_cold_high_bcs
   * - netlist
     - schematic
     - schematic
     - schematic
     - schematic
     - schematic
   * - iref_op_ua
     - 32.64
     - 26.485
     - 56.179
     - 45.521
     - 36.989
   * - ib_op_ua
     - 4.2159
     - 3.4046
     - 7.8167
     - 6.3262
     - 4.7636
   * - vx_v
     - 0.59813
     - 0.58844
     - 0.55102
     - 0.52596
     - 0.57541
   * - vref1_v
     - 0.60551
     - 0.592
     - 0.4101
     - 0.38674
     - 0.50312
   * - vref2_v
     - 0.84757
     - 0.8312
     - 0.62593
     - 0.59222
     - 0.73368
   * - vr2_end
     - 0.84757
     - 0.8312
     - 0.62593
     - 0.59222
     - 0.73368
   * - ib_end
     - 4.2159e-06
     - 3.4046e-06
     - 7.8167e-06
     - 6.3262e-06
     - 4.7636e-06
   * - t_vref2
     - 1.5938e-06
     - 2.0828e-06
     - 2.2428e-06
     - 2.7715e-06
     - 1.6459e-06
   * - t_ib
     - 2.0169e-06
     - 2.1924e-06
     - 2.0129e-06
     - 2.1165e-06
     - 1.691e-06
   * - t_settle_us
     - 2.0169
     - 2.1924
     - 2.2428
     - 2.7715
     - 1.6909


vco_temp
~~~~~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
     - fast_cold_high_bcs
   * - netlist
     - schematic
     - schematic
     - schematic
     - schematic
     - schematic
   * - vsup
     - 1.08
     - 1.08
     - 1.08
     - 1.08
     - 1.32
   * - tp
     - 4.656e-07..8.5589e-07
     - 6.1392e-07..1.255e-06
     - 4.1745e-07..8.4413e-07
     - 5.7034e-07..1.2021e-06
     - 4.3128e-07..8.6562e-07
   * - r1
     - 0.53868..0.60549
     - 0.51635..0.59198
     - 0.41005..0.49626
     - 0.38666..0.48197
     - 0.41909..0.50307
   * - xlow
     - 0.52314..0.59384
     - 0.49849..0.5756
     - 0.39559..0.48741
     - 0.3721..0.47068
     - 0.40394..0.49226
   * - vctrl_16mhz
     - 0.38393
     - 0.66942
     - 0.33147
     - 0.53084
     - 0.35569
   * - floor_mhz_m40
     - 11.684
     - 7.9678
     - 12.255
     - 8.5577
     - 12.127
   * - floor_mhz_27
     - 12.893
     - 8.3959
     - 12.271
     - 8.5688
     - 12.001
   * - floor_mhz_125
     - 12.841
     - 8.353
     - 11.847
     - 8.3189
     - 11.552
   * - f27_mhz
     - 16
     - 16
     - 16
     - 16
     - 16
   * - drift_pct
     - -8.5813
     - 1.8044
     - -4.1294
     - -1.8662
     - -2.6681
   * - drift_worst_temp_c
     - -40
     - 100
     - -40
     - -40
     - -40
   * - undershoot_mv
     - 15.542
     - 17.857
     - 14.466
     - 14.567
     - 15.147
   * - temperatures
     - 8
     - 8
     - 8
     - 8
     - 8
   * - temp_min_c
     - -40
     - -40
     - -40
     - -40
     - -40
   * - temp_max_c
     - 125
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
     - fast_cold_high_bcs
   * - netlist
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
   * - ref_ugf
     - 1.15e+07
     - 1.1196e+07
     - 8.5502e+06
     - 8.1256e+06
     - 1.4807e+07
   * - ref_ph
     - -111.09
     - -113.27
     - -114.11
     - -112.25
     - -129.39
   * - vco_ugf
     - 2.387e+06
     - 1.7823e+06
     - 2.9014e+06
     - 2.33e+06
     - 3.7661e+06
   * - vco_ph
     - -94.873
     - -86.897
     - -107.5
     - -99.768
     - -100.73
   * - ref_pm_deg
     - 68.911
     - 66.733
     - 65.891
     - 67.746
     - 50.608
   * - ref_ugf_mhz
     - 11.5
     - 11.196
     - 8.5502
     - 8.1256
     - 14.807
   * - vco_pm_deg
     - 85.127
     - 93.103
     - 72.498
     - 80.232
     - 79.272
   * - vco_ugf_mhz
     - 2.387
     - 1.7823
     - 2.9014
     - 2.33
     - 3.7661
   * - ref_ota_step_mv
     - 11.787
     - 10.808
     - 17.029
     - 15.463
     - 11.981
   * - ref_ota_overshoot_pct
     - 17.938
     - 15.15
     - 19.195
     - 15.64
     - 17.091
   * - ref_ota_alternations
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ref_ota_drift_pct
     - -0.11845
     - 1.2001
     - 1.0837
     - 0.10054
     - 0.058909


mismatch
~~~~~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
     - fast_cold_high_bcs
   * - netlist
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
   * - amp_zero
     - 0.5983..0.60179(sigma 0.00191)
     - 0.5983..0.60179(sigma 0.00191)
     - 0.6002..0.60348(sigma 0.00173)
     - 0.6002..0.60348(sigma 0.00173)
     - 0.59848..0.60192(sigma 0.00186)
   * - va_odd
     - 0.60034..0.60802(sigma 0.00392)
     - 0.59407..0.60225(sigma 0.00427)
     - 0.54679..0.54914(sigma 0.00121)
     - 0.53066..0.53323(sigma 0.00128)
     - 0.57695..0.58185(sigma 0.00246)
   * - vb_odd
     - 0.6023..0.608(sigma 0.00291)
     - 0.59576..0.60206(sigma 0.00315)
     - 0.54821..0.5508(sigma 0.00135)
     - 0.53199..0.53405(sigma 0.00103)
     - 0.57892..0.58226(sigma 0.00182)
   * - va_even
     - 0.60025..0.60782(sigma 0.00395)
     - 0.59632..0.60421(sigma 0.00425)
     - 0.54986..0.55255(sigma 0.00135)
     - 0.53138..0.534(sigma 0.00135)
     - 0.57677..0.58163(sigma 0.00247)
   * - vb_even
     - 0.60242..0.60772(sigma 0.00269)
     - 0.59823..0.60395(sigma 0.00286)
     - 0.55118..0.55362(sigma 0.00122)
     - 0.5326..0.53451(sigma 0.000954)
     - 0.579..0.58214(sigma 0.0017)
   * - amp_os_mv
     - -1.704..1.7908(sigma 1.91)
     - -1.704..1.7908(sigma 1.91)
     - 0.2014..3.4765(sigma 1.73)
     - 0.2014..3.4765(sigma 1.73)
     - -1.519..1.9225(sigma 1.86)
   * - bufa_os_mv
     - -0.12583..0.71296(sigma 0.453)
     - -0.12583..0.71296(sigma 0.453)
     - -0.11356..0.88289(sigma 0.538)
     - -0.11356..0.88289(sigma 0.538)
     - -0.021743..0.80235(sigma 0.443)
   * - bufb_os_mv
     - -0.038038..0.88682(sigma 0.52)
     - -0.038037..0.88682(sigma 0.52)
     - 0.041725..1.1022(sigma 0.594)
     - 0.041725..1.1022(sigma 0.594)
     - 0.071766..0.96456(sigma 0.508)
   * - va_v
     - 0.6003..0.60792(sigma 0.00394)
     - 0.59519..0.60323(sigma 0.00426)
     - 0.54832..0.55085(sigma 0.00127)
     - 0.53102..0.53361(sigma 0.00131)
     - 0.57686..0.58174(sigma 0.00246)
   * - vb_v
     - 0.60236..0.60786(sigma 0.0028)
     - 0.597..0.603(sigma 0.003)
     - 0.5497..0.55221(sigma 0.00127)
     - 0.5323..0.53428(sigma 0.00099)
     - 0.57896..0.5822(sigma 0.00176)
   * - fvc_share_pct
     - -0.010446..0.5984(sigma 0.306)
     - -0.037877..0.54292(sigma 0.292)
     - -0.048658..0.44761(sigma 0.25)
     - -0.052762..0.42897(sigma 0.243)
     - 0.0053544..0.60448(sigma 0.301)
   * - f_error_pct
     - 0.016018..0.47(sigma 0.234)
     - -0.028278..0.41324(sigma 0.225)
     - -0.37639..0.038205(sigma 0.211)
     - -0.40786..0.0058252(sigma 0.209)
     - 0.018047..0.44368(sigma 0.219)


lock
~~~~


.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_bcs
     - slow_cold_wcs
     - fast_hot_low_bcs
     - fast_hot_low_wcs
     - fast_cold_high_bcs
   * - netlist
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
   * - idd_loop_ua
     - 142.73
     - 128.04
     - 213.67
     - 183.49
     - 159.5
   * - supply_start_ua
     - 138.83
     - 114.26
     - 215.34
     - 176.57
     - 160.99
   * - vx_start_v
     - 0.59813
     - 0.58844
     - 0.55102
     - 0.52596
     - 0.57541
   * - vctrl_locked_v
     - 0.43219
     - 0.66993
     - 0.31531
     - 0.52563
     - 0.36882
   * - va_locked_v
     - 0.5942
     - 0.5903
     - 0.55138
     - 0.53009
     - 0.57424
   * - vb_locked_v
     - 0.59432
     - 0.59063
     - 0.55068
     - 0.53011
     - 0.57437
   * - t_vctrl_rise_us
     - 1.2268
     - 1.3218
     - 1.1467
     - 1.1571
     - 1.1437
   * - ib_ea_ua
     - 2.9341
     - 3.4834
     - 2.728
     - 3.133
     - 2.8371
   * - vctrl_headroom_v
     - 0.64781
     - 0.41007
     - 0.76469
     - 0.55437
     - 0.95118
   * - f_locked_mhz
     - 15.998
     - 15.996
     - 16.023
     - 15.988
     - 16.002
   * - t_lock_us
     - 4.5001
     - 4.0001
     - 6.5001
     - 7.0001
     - 4.0001
   * - overshoot_pct
     - 4.888
     - 0.26933
     - 1.1327
     - 0.026676
     - 10.567
   * - f_end_mhz
     - 16.319
     - 16.305
     - 16.32
     - 16.223
     - 16.32
   * - step_pct
     - 2.0067
     - 1.9307
     - 1.8559
     - 1.4734
     - 1.9894
   * - baseline_spread_pct
     - 0.087218
     - 0.0053061
     - 0.0017462
     - 0.11346
     - 0.16681
   * - clk_duty_pct
     - 48.998
     - 49.381
     - 47.831
     - 48.462
     - 46.662
   * - clk_duty_min_pct
     - 48.976
     - 49.375
     - 47.812
     - 48.446
     - 46.615
   * - clk_duty_max_pct
     - 49.038
     - 49.398
     - 47.855
     - 48.483
     - 46.7
   * - clk_rise_ns
     - 0.13345
     - 0.13284
     - 0.093934
     - 0.093783
     - 0.061799
   * - clk_fall_ns
     - 0.10609
     - 0.10591
     - 0.080213
     - 0.08021
     - 0.049119
   * - clk_edge_points
     - 9
     - 10
     - 9
     - 9
     - 9
   * - clk_periods
     - 15
     - 15
     - 15
     - 15
     - 15
   * - phase_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - event_reversals
     - 257
     - 233
     - 96
     - 101
     - 102
   * - time_points
     - 1.5172e+05
     - 1.4859e+05
     - 1.3778e+05
     - 1.3447e+05
     - 1.5032e+05
   * - rejected_points
     - 39812
     - 39221
     - 35917
     - 34454
     - 39206
   * - iterations
     - 5.0623e+05
     - 4.9381e+05
     - 4.6172e+05
     - 4.5065e+05
     - 5.0321e+05
   * - cpu_min
     - 13.533
     - 12.713
     - 11.667
     - 11.425
     - 13.794
   * - idd_events_ua
     - 2.3481
     - 2.3467
     - 3.7353
     - 3.7265
     - 3.0985
   * - idd_ua
     - 145.08
     - 130.39
     - 217.41
     - 187.22
     - 162.6
   * - model_f_locked_mhz
     - 16.0018
     - 15.9936
     - 15.986
     - 15.9421
     - 15.9989
   * - model_t_lock_us
     - 3.5
     - 5
     - 4.5
     - 3
     - 4
   * - model_overshoot_pct
     - 0.034215
     - 0.967462
     - 0.974824
     - 2.08776
     - 0.783082
   * - model_vctrl_locked_v
     - 0.432399
     - 0.670456
     - 0.314101
     - 0.523669
     - 0.36861
   * - model_error_pct
     - 0.0226911
     - -0.0139939
     - -0.229537
     - -0.283848
     - -0.0161394
   * - model_cpu_min
     - 1.48031
     - 1.36456
     - 1.44467
     - 1.44928
     - 1.74255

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
     - -8.60709 % (at least -4, at most 4) at slow_cold_bcs
   * - vco_temperature_drift
     - vco_temp
     - fast_hot_low_bcs
     - schematic
     - -4.12313 % (at least -4, at most 4) at fast_hot_low_bcs


These runs failed or gave no result, and count as failures:

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - What happened
   * - lock
     - slow_cold_wcs
     - not run (no log)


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
     - 3.1997e+06
     - 2.7321e+06
     - 2.184e+06
     - 1.8282e+06
   * - ph_ugf
     - -100.31
     - -90.806
     - -105.93
     - -98.248
   * - gain_1k
     - 68.707
     - 67.438
     - 66.207
     - 64.761
   * - phase_margin_deg
     - 79.693
     - 89.194
     - 74.072
     - 81.752
   * - ugf_mhz
     - 3.1997
     - 2.7321
     - 2.184
     - 1.8282
   * - dc_gain_db
     - 68.707
     - 67.438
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
     - 56.241
     - 45.598
   * - ib_op_ua
     - 4.2159
     - 3.4046
     - 7.8254
     - 6.3372
   * - vx_v
     - 0.59813
     - 0.58844
     - 0.55156
     - 0.52678
   * - vref1_v
     - 0.60551
     - 0.592
     - 0.41026
     - 0.38698
   * - vref2_v
     - 0.84757
     - 0.8312
     - 0.62631
     - 0.59279
   * - vr2_end
     - 0.84757
     - 0.8312
     - 0.62631
     - 0.59279
   * - ib_end
     - 4.2159e-06
     - 3.4046e-06
     - 7.8254e-06
     - 6.3372e-06
   * - t_vref2
     - 1.5707e-06
     - 2.0572e-06
     - 2.2336e-06
     - 2.764e-06
   * - t_ib
     - 2.0178e-06
     - 2.1903e-06
     - 1.9973e-06
     - 2.0986e-06
   * - t_settle_us
     - 2.0178
     - 2.1903
     - 2.2336
     - 2.764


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
     - 4.6515e-07..8.5536e-07
     - 6.139e-07..1.2544e-06
     - 4.1729e-07..8.4385e-07
     - 5.7025e-07..1.2019e-06
   * - r1
     - 0.53869..0.60549
     - 0.51637..0.59198
     - 0.41021..0.49626
     - 0.3869..0.48198
   * - xlow
     - 0.52326..0.59393
     - 0.49861..0.5757
     - 0.39574..0.48742
     - 0.37235..0.47071
   * - vctrl_16mhz
     - 0.3834
     - 0.66875
     - 0.33134
     - 0.53073
   * - floor_mhz_m40
     - 11.691
     - 7.9717
     - 12.26
     - 8.56
   * - floor_mhz_27
     - 12.902
     - 8.4001
     - 12.274
     - 8.5711
   * - floor_mhz_125
     - 12.851
     - 8.3574
     - 11.85
     - 8.32
   * - f27_mhz
     - 16
     - 16
     - 16
     - 15.999
   * - drift_pct
     - -8.6071
     - 1.8075
     - -4.1231
     - -1.8519
   * - drift_worst_temp_c
     - -40
     - 100
     - -40
     - -40
   * - undershoot_mv
     - 15.43
     - 17.759
     - 14.47
     - 14.554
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
     - 1.1502e+07
     - 1.1198e+07
     - 8.5686e+06
     - 8.1562e+06
   * - ref_ph
     - -111.1
     - -113.28
     - -114.17
     - -112.4
   * - vco_ugf
     - 2.387e+06
     - 1.7823e+06
     - 2.9049e+06
     - 2.3352e+06
   * - vco_ph
     - -94.873
     - -86.897
     - -107.49
     - -99.753
   * - ref_pm_deg
     - 68.899
     - 66.718
     - 65.83
     - 67.597
   * - ref_ugf_mhz
     - 11.502
     - 11.198
     - 8.5686
     - 8.1562
   * - vco_pm_deg
     - 85.127
     - 93.103
     - 72.507
     - 80.247
   * - vco_ugf_mhz
     - 2.387
     - 1.7823
     - 2.9049
     - 2.3352
   * - ref_ota_step_mv
     - 11.396
     - 10.43
     - 16.391
     - 14.884
   * - ref_ota_overshoot_pct
     - 17.976
     - 15.582
     - 19.324
     - 16.388
   * - ref_ota_alternations
     - 0
     - 0
     - 0
     - 0
   * - ref_ota_drift_pct
     - -0.088349
     - 1.028
     - 1.3222
     - 0.21951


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
     - 0.59846..0.60158(sigma 0.00165)
     - 0.59846..0.60158(sigma 0.00165)
     - 0.59997..0.60298(sigma 0.00156)
     - 0.59997..0.60298(sigma 0.00156)
   * - va_odd
     - 0.55566..0.56259(sigma 0.00356)
     - 0.54971..0.55706(sigma 0.00389)
     - 0.50875..0.5108(sigma 0.00105)
     - 0.49345..0.49554(sigma 0.00105)
   * - vb_odd
     - 0.55752..0.5626(sigma 0.00259)
     - 0.55125..0.55692(sigma 0.00283)
     - 0.51011..0.51234(sigma 0.00117)
     - 0.49471..0.49637(sigma 0.000841)
   * - va_even
     - 0.55568..0.56253(sigma 0.00362)
     - 0.55189..0.55902(sigma 0.0039)
     - 0.51127..0.51367(sigma 0.00121)
     - 0.49399..0.49617(sigma 0.00115)
   * - vb_even
     - 0.5577..0.56244(sigma 0.0024)
     - 0.55365..0.55879(sigma 0.00257)
     - 0.51257..0.51468(sigma 0.00106)
     - 0.49519..0.49671(sigma 0.000759)
   * - amp_os_mv
     - -1.544..1.5756(sigma 1.65)
     - -1.544..1.5756(sigma 1.65)
     - -0.0345..2.9752(sigma 1.56)
     - -0.0345..2.9752(sigma 1.56)
   * - bufa_os_mv
     - -0.12583..0.71296(sigma 0.453)
     - -0.12583..0.71296(sigma 0.453)
     - -0.11356..0.88289(sigma 0.538)
     - -0.11356..0.88289(sigma 0.538)
   * - bufb_os_mv
     - -0.038037..0.88682(sigma 0.52)
     - -0.038038..0.88682(sigma 0.52)
     - 0.041725..1.1022(sigma 0.594)
     - 0.041725..1.1022(sigma 0.594)
   * - va_v
     - 0.55567..0.56256(sigma 0.00359)
     - 0.5508..0.55804(sigma 0.00389)
     - 0.51001..0.51224(sigma 0.00111)
     - 0.49372..0.49585(sigma 0.0011)
   * - vb_v
     - 0.55761..0.56252(sigma 0.0025)
     - 0.55245..0.55785(sigma 0.0027)
     - 0.51134..0.51351(sigma 0.00111)
     - 0.49495..0.49654(sigma 0.000799)
   * - fvc_share_pct
     - -0.0062931..0.61398(sigma 0.311)
     - -0.033898..0.5587(sigma 0.297)
     - -0.04075..0.45763(sigma 0.251)
     - -0.046649..0.43827(sigma 0.244)
   * - f_error_pct
     - 0.077247..0.5136(sigma 0.237)
     - 0.025882..0.45727(sigma 0.229)
     - -0.28352..0.11499(sigma 0.21)
     - -0.31337..0.083926(sigma 0.206)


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
     - failed
     - schematic, extracted fvc_pair
     - schematic, extracted fvc_pair
   * - idd_avg
     - -0.00014407
     -  
     - -0.00021634
     - -0.00018634
   * - vdd_avg
     - 1.08
     -  
     - 1.08
     - 1.08
   * - vctrl_locked
     - 0.43241
     -  
     - 0.31529
     - 0.52847
   * - va_locked
     - 0.5501
     -  
     - 0.512
     - 0.49256
   * - vb_locked
     - 0.5497
     -  
     - 0.51179
     - 0.49039
   * - vx_start
     - 0.59813
     -  
     - 0.55156
     - 0.52679
   * - idd_start
     - -0.0001385
     -  
     - -0.00021559
     - -0.00017701
   * - t_vctrl_rise
     - 1.2745e-06
     -  
     - 1.1778e-06
     - 1.1653e-06
   * - ib_ea_avg
     - 2.7169e-06
     -  
     - 2.5327e-06
     - 2.9106e-06
   * - idd_ua
     - 144.07
     -  
     - 216.34
     - 186.34
   * - supply_start_ua
     - 138.5
     -  
     - 215.59
     - 177.01
   * - vx_start_v
     - 0.59813
     -  
     - 0.55156
     - 0.52679
   * - vctrl_locked_v
     - 0.43241
     -  
     - 0.31529
     - 0.52847
   * - va_locked_v
     - 0.5501
     -  
     - 0.512
     - 0.49256
   * - vb_locked_v
     - 0.5497
     -  
     - 0.51179
     - 0.49039
   * - t_vctrl_rise_us
     - 1.2745
     -  
     - 1.1778
     - 1.1653
   * - ib_ea_ua
     - 2.7169
     -  
     - 2.5327
     - 2.9106
   * - vctrl_headroom_v
     - 0.64759
     -  
     - 0.76471
     - 0.55153
   * - time_points
     - 1.2338e+05
     -  
     - 1.1044e+05
     - 1.0887e+05
   * - f_locked_mhz
     - 16.004
     -  
     - 16.013
     - 16.03
   * - t_lock_us
     - 7.0001
     -  
     - 5.5001
     - 8.5001
   * - overshoot_pct
     - 11.876
     -  
     - 0.91431
     - 2.1411
   * - f_end_mhz
     - 16.322
     -  
     - 16.326
     - 16.235
   * - step_pct
     - 1.9892
     -  
     - 1.9543
     - 1.2807
   * - baseline_spread_pct
     - 0.068671
     -  
     - 0.019414
     - 0.15163

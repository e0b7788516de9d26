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
     - -9.9065 % (at least -4, at most 4) at slow_cold_bcs


These runs failed or gave no result, and count as failures:

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - What happened
   * - lock
     - slow_cold_bcs
     - not run (no log)
   * - lock
     - slow_cold_wcs
     - not run (no log)
   * - lock
     - fast_hot_low_bcs
     - not run (no log)
   * - lock
     - fast_hot_low_wcs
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
     - 3.1994e+06
     - 2.732e+06
     - 2.1836e+06
     - 1.8281e+06
   * - ph_ugf
     - -100.39
     - -90.877
     - -106.01
     - -98.313
   * - gain_1k
     - 68.707
     - 67.438
     - 66.207
     - 64.761
   * - phase_margin_deg
     - 79.607
     - 89.123
     - 73.993
     - 81.687
   * - ugf_mhz
     - 3.1994
     - 2.732
     - 2.1836
     - 1.8281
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
     - 1.5867e-06
     - 2.0572e-06
     - 2.2633e-06
     - 2.7965e-06
   * - t_ib
     - 2.0183e-06
     - 2.1904e-06
     - 1.9974e-06
     - 2.0986e-06
   * - t_settle_us
     - 2.0183
     - 2.1904
     - 2.2633
     - 2.7965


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
     - 4.8849e-07..9.1267e-07
     - 6.1559e-07..1.3442e-06
     - 4.5068e-07..9.0078e-07
     - 6.2265e-07..1.2846e-06
   * - r1
     - 0.5387..0.60549
     - 0.51639..0.59199
     - 0.41024..0.4963
     - 0.38696..0.48203
   * - xlow
     - 0.52413..0.59519
     - 0.50011..0.57605
     - 0.39656..0.48809
     - 0.37309..0.47127
   * - f27_mhz
     - 16
     - 15.986
     - 16
     - 16
   * - f_m40_mhz
     - 14.415
     - 16.245
     - 15.401
     - 15.804
   * - f_125_mhz
     - 16.723
     - 15.657
     - 16.267
     - 15.858
   * - vctrl_16mhz
     - 0.37553
     - 0.81693
     - 0.32603
     - 0.59637
   * - drift_pct
     - -9.9065
     - -2.0556
     - -3.7456
     - -1.2213
   * - undershoot_mv
     - 14.576
     - 16.28
     - 13.681
     - 13.867
   * - floor_mhz_m40
     - 10.957
     - 7.4394
     - 11.46
     - 7.9753
   * - floor_mhz_27
     - 12.098
     - 7.8365
     - 11.467
     - 7.9814
   * - floor_mhz_125
     - 12.033
     - 7.788
     - 11.101
     - 7.7845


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
     - 1.1501e+07
     - 1.1198e+07
     - 8.5682e+06
     - 8.1559e+06
   * - ref_ph
     - -111.1
     - -113.28
     - -114.17
     - -112.4
   * - vco_ugf
     - 2.3807e+06
     - 1.7757e+06
     - 2.8701e+06
     - 2.2969e+06
   * - vco_ph
     - -96.236
     - -88.174
     - -109.27
     - -101.53
   * - ref_pm_deg
     - 68.9
     - 66.718
     - 65.83
     - 67.598
   * - ref_ugf_mhz
     - 11.501
     - 11.198
     - 8.5681
     - 8.1559
   * - vco_pm_deg
     - 83.764
     - 91.826
     - 70.733
     - 78.47
   * - vco_ugf_mhz
     - 2.3807
     - 1.7757
     - 2.8701
     - 2.2969
   * - ref_ota_step_mv
     - 11.396
     - 10.43
     - 16.391
     - 14.884
   * - ref_ota_overshoot_pct
     - 17.977
     - 15.582
     - 19.324
     - 16.389
   * - ref_ota_alternations
     - 0
     - 0
     - 0
     - 0
   * - ref_ota_drift_pct
     - -0.087931
     - 1.0279
     - 1.3225
     - 0.2192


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
     - schematic
     - schematic
     - schematic
     - schematic
   * - amp_zero
     - 0.59963..0.60026(sigma 0.000352)
     - 0.59963..0.60026(sigma 0.000352)
     - 0.6008..0.60129(sigma 0.000276)
     - 0.6008..0.60129(sigma 0.000276)
   * - va_odd
     - 0.62421..0.63458(sigma 0.00525)
     - 0.60561..0.616(sigma 0.0052)
     - 0.57111..0.57561(sigma 0.00252)
     - 0.54309..0.54712(sigma 0.00222)
   * - vb_odd
     - 0.62678..0.63496(sigma 0.00424)
     - 0.60789..0.61628(sigma 0.00422)
     - 0.57308..0.57676(sigma 0.00191)
     - 0.54493..0.54779(sigma 0.00159)
   * - va_even
     - 0.62452..0.63464(sigma 0.00513)
     - 0.60812..0.61811(sigma 0.005)
     - 0.57413..0.57892(sigma 0.00275)
     - 0.54381..0.548(sigma 0.00233)
   * - vb_even
     - 0.62693..0.63499(sigma 0.00412)
     - 0.61029..0.61839(sigma 0.00406)
     - 0.57604..0.57956(sigma 0.00197)
     - 0.54557..0.54847(sigma 0.0016)
   * - amp_os_mv
     - -0.3744..0.2591(sigma 0.352)
     - -0.3744..0.2591(sigma 0.352)
     - 0.8006..1.2935(sigma 0.276)
     - 0.8006..1.2935(sigma 0.276)
   * - bufa_os_mv
     - -1.3428..-0.60779(sigma 0.389)
     - -1.3428..-0.60779(sigma 0.389)
     - -1.3588..-0.51454(sigma 0.429)
     - -1.3588..-0.51454(sigma 0.429)
   * - bufb_os_mv
     - -0.95459..1.2323(sigma 1.21)
     - -0.95459..1.2323(sigma 1.21)
     - -0.90573..1.2581(sigma 1.18)
     - -0.90573..1.2581(sigma 1.18)
   * - va_v
     - 0.62436..0.63461(sigma 0.00519)
     - 0.60686..0.61706(sigma 0.0051)
     - 0.57262..0.57727(sigma 0.00264)
     - 0.54344..0.54756(sigma 0.00228)
   * - vb_v
     - 0.62686..0.63497(sigma 0.00418)
     - 0.60909..0.61734(sigma 0.00414)
     - 0.57456..0.57816(sigma 0.00193)
     - 0.54525..0.54803(sigma 0.0016)
   * - fvc_share_pct
     - 0.057388..0.39736(sigma 0.172)
     - 0.045672..0.3654(sigma 0.161)
     - 0.082734..0.33769(sigma 0.131)
     - 0.085607..0.33163(sigma 0.128)
   * - f_error_pct
     - 0.14601..0.75063(sigma 0.311)
     - 0.13683..0.72898(sigma 0.307)
     - -0.027094..0.50116(sigma 0.284)
     - -0.030142..0.50388(sigma 0.289)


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
     - failed
     - failed
     - failed
     - failed

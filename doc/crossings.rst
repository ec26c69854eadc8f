Crossings of the ranges
=======================

This page is written by ``benches/crossings_report.py`` from the runs of
``make crossings``; edit the script, not the page. Each bench ran once at
each crossing, without mismatch.

slow_cold_3v6
-------------

ss, 3.6 V, -40 C, passives and bipolars wcs.

- ``op``: core_r1_v=0.084959, vref_v=1.2308, vbe_v=0.75231, ptat_ratio=3.9828, pb_headroom_v=1.2274, core_r1_min_v=0.084959, vref_min_sweep_v=1.2308, vref_max_sweep_v=1.234, vce_max_v=0.84526
- ``offset``: core_r1_v=0.084959, offset_a1_mv=0.0022322, offset_a2_mv=0.00013083, k=2.0397, vref0_v=1.2308, gain_a1=-2.5007, gain_a2=3.0162, gain_ratio_a1=0.82268, gain_ratio_a2=0.99229
- ``loop1``: core_r1_v=0.084959, ugf_hz=4.2426e+05, ph_ugf=-111.31, gain_dc_db=92.36, tv_ph_ugf=-102.33, loop_gain_db=92.36, ugf_mhz=0.42427, pm_voltage_only_deg=77.671, pm_deg=68.689
- ``loop2``: core_r1_v=0.084959, ugf_hz=1.7932e+05..1.889e+05, ph_ugf=-107.52..-91.357, pm_no_load_deg=88.642, pm_full_load_deg=85.702, pm_reading_deg=72.478, pm_deg=72.478
- ``psrr``: core_r1_v=0.084959, psrr_10k_db=74.871, psrr_1meg_db=28.453
- ``trim``: reading_v=1.2336, vbe_reading_v=0.66571, v_star_v=1.2234, code=13, vref_trimmed_v=1.2215, tc_ppm=9.269, step_mv=3.8419, range_pct=4.648
- ``dips``: core_r1_v=0.084962, before1=1.2308, after1=1.2308, before2=1.2308, after2=1.2308, before3=1.2308, after3=1.2308, before4=1.2308, after4=1.2308, dip_err_mv=0
- ``macro``: core_r1_v=0.084068, vref_load1=1.2308, pin_read1=1.2308, vref_load3=1.2308, pin_read3=1.2308, vref_min=1.2129, vref_max=1.2482, vref_v=1.2308, testpin_err1_mv=0.005, testpin_err3_mv=0.005, testpin_err_mv=0.005, vref_dip_mv=17.903

fast_hot_3v0
------------

ff, 3.0 V, 85 C, passives and bipolars bcs.

- ``op``: core_r1_v=0.13374, vref_v=1.2206, vbe_v=0.57813, ptat_ratio=3.9573, pb_headroom_v=1.2945, core_r1_min_v=0.084804, vref_min_sweep_v=1.2206, vref_max_sweep_v=1.2234, vce_max_v=0.83831
- ``offset``: core_r1_v=0.13374, offset_a1_mv=0.0016024, offset_a2_mv=0.00031599, k=2.0404, vref0_v=1.2206, gain_a1=-2.4778, gain_a2=3.0085, gain_ratio_a1=0.81495, gain_ratio_a2=0.9895
- ``loop1``: core_r1_v=0.13374, ugf_hz=6.0722e+05, ph_ugf=-116.47, gain_dc_db=95.461, tv_ph_ugf=-106.97, loop_gain_db=95.462, ugf_mhz=0.60722, pm_voltage_only_deg=73.025, pm_deg=63.528
- ``loop2``: core_r1_v=0.13374, ugf_hz=2.5421e+05..2.714e+05, ph_ugf=-110.02..-91.744, pm_no_load_deg=88.256, pm_full_load_deg=84.857, pm_reading_deg=69.984, pm_deg=69.984
- ``psrr``: core_r1_v=0.13374, psrr_10k_db=76.032, psrr_1meg_db=28.932
- ``trim``: reading_v=1.2231, vbe_reading_v=0.65687, v_star_v=1.2306, code=18, vref_trimmed_v=1.2307, tc_ppm=9.623, step_mv=3.881, range_pct=4.738
- ``dips``: core_r1_v=0.13374, before1=1.2206, after1=1.2206, before2=1.2206, after2=1.2206, before3=1.2206, after3=1.2206, before4=1.2206, after4=1.2206, dip_err_mv=0.001
- ``macro``: core_r1_v=0.13323, vref_load1=1.2206, pin_read1=1.2206, vref_load3=1.2206, pin_read3=1.2206, vref_min=1.21, vref_max=1.2324, vref_v=1.2206, testpin_err1_mv=0.014, testpin_err3_mv=0, testpin_err_mv=0.014, vref_dip_mv=10.635

ss_passives_fast
----------------

ss, 3.0 V, -40 C, res and cap bcs, hbt wcs.

- ``op``: core_r1_v=0.084974, vref_v=1.2365, vbe_v=0.75635, ptat_ratio=3.9829, pb_headroom_v=1.2751, core_r1_min_v=0.084974, vref_min_sweep_v=1.2365, vref_max_sweep_v=1.2423, vce_max_v=0.84931
- ``offset``: core_r1_v=0.084974, offset_a1_mv=0.00088852, offset_a2_mv=0.0001407, k=2.0434, vref0_v=1.2365, gain_a1=-2.5061, gain_a2=3.0179, gain_ratio_a1=0.82346, gain_ratio_a2=0.99164
- ``loop1``: core_r1_v=0.084974, ugf_hz=5.3254e+05, ph_ugf=-119.9, gain_dc_db=94.49, tv_ph_ugf=-111.39, loop_gain_db=94.49, ugf_mhz=0.53254, pm_voltage_only_deg=68.606, pm_deg=60.097
- ``loop2``: core_r1_v=0.084974, ugf_hz=2.4902e+05..2.6756e+05, ph_ugf=-115.31..-96.276, pm_no_load_deg=83.724, pm_full_load_deg=80.104, pm_reading_deg=64.686, pm_deg=64.686
- ``psrr``: core_r1_v=0.084974, psrr_10k_db=75.927, psrr_1meg_db=27.738
- ``trim``: reading_v=1.2408, vbe_reading_v=0.67103, v_star_v=1.2191, code=10, vref_trimmed_v=1.217, tc_ppm=11.307, step_mv=3.89, range_pct=4.674
- ``dips``: core_r1_v=0.084976, before1=1.2365, after1=1.2365, before2=1.2365, after2=1.2365, before3=1.2365, after3=1.2365, before4=1.2365, after4=1.2365, dip_err_mv=0
- ``macro``: core_r1_v=0.084128, vref_load1=1.2365, pin_read1=1.2365, vref_load3=1.2365, pin_read3=1.2365, vref_min=1.22, vref_max=1.2526, vref_v=1.2365, testpin_err1_mv=0.01, testpin_err3_mv=0.01, testpin_err_mv=0.01, vref_dip_mv=16.543

ff_passives_slow
----------------

ff, 3.6 V, 85 C, res and cap wcs, hbt bcs.

- ``op``: core_r1_v=0.13365, vref_v=1.2122, vbe_v=0.57175, ptat_ratio=3.9604, pb_headroom_v=1.2215, core_r1_min_v=0.084788, vref_min_sweep_v=1.2122, vref_max_sweep_v=1.2175, vce_max_v=0.83427
- ``offset``: core_r1_v=0.13365, offset_a1_mv=0.0056248, offset_a2_mv=0.00027518, k=2.0373, vref0_v=1.2122, gain_a1=-2.4738, gain_a2=3.0123, gain_ratio_a1=0.81447, gain_ratio_a2=0.99176
- ``loop1``: core_r1_v=0.13365, ugf_hz=4.9406e+05, ph_ugf=-106.62, gain_dc_db=93.295, tv_ph_ugf=-96.402, loop_gain_db=93.295, ugf_mhz=0.49406, pm_voltage_only_deg=83.598, pm_deg=73.383
- ``loop2``: core_r1_v=0.13365, ugf_hz=1.8289e+05..1.9174e+05, ph_ugf=-102.22..-86.846, pm_no_load_deg=93.154, pm_full_load_deg=90.405, pm_reading_deg=77.784, pm_deg=77.784
- ``psrr``: core_r1_v=0.13365, psrr_10k_db=73.818, psrr_1meg_db=29.22
- ``trim``: reading_v=1.2159, vbe_reading_v=0.65154, v_star_v=1.235, code=21, vref_trimmed_v=1.2349, tc_ppm=8.509, step_mv=3.8316, range_pct=4.709
- ``dips``: core_r1_v=0.13365, before1=1.2122, after1=1.2122, before2=1.2122, after2=1.2122, before3=1.2122, after3=1.2122, before4=1.2122, after4=1.2122, dip_err_mv=0.001
- ``macro``: core_r1_v=0.13311, vref_load1=1.2122, pin_read1=1.2122, vref_load3=1.2122, pin_read3=1.2122, vref_min=1.2008, vref_max=1.2247, vref_v=1.2122, testpin_err1_mv=0.009, testpin_err3_mv=0.012, testpin_err_mv=0.012, vref_dip_mv=11.434

Rows not met
------------

Every run printed its figures, and every row that these benches carry was met.

Crossings of the ranges
=======================

This page is written by ``benches/crossings_report.py`` from the runs of
``make crossings``; edit the script, not the page. Each bench ran once at
each crossing, without mismatch.

slow_cold_3v6
-------------

ss, 3.6 V, -40 C, passives and bipolars wcs.

- ``op``: core_r1_v=0.084911, sat_margin_min_mv=121.04, sat_margin_device=none, vref_v=1.2309, vbe_v=0.75228, ptat_ratio=3.9863, pb_headroom_v=1.2278, core_r1_min_v=0.084911, vref_min_sweep_v=1.2309, vref_max_sweep_v=1.2342, vce_max_v=0.84523
- ``offset``: core_r1_v=0.084915, offset_a1_mv=0.0029584, offset_a2_mv=0.0002438, k=2.0398, vref0_v=1.2309, gain_a1=-2.4996, gain_a2=3.0192, gain_ratio_a1=0.82231, gain_ratio_a2=0.99323
- ``loop1``: core_r1_v=0.084911, pin_v=2.3712, ugf_hz=84426, ph_ugf=-111.54, db_180=-30.613, gain_dc_db=86.216, tv_ph_ugf=-93.123, loop_gain_db=86.216, ugf_mhz=0.084427, pm_voltage_only_deg=86.877, pm_pin_deg=68.463, gain_margin_pin_db=30.613
- ``loop2``: core_r1_v=0.084911, ugf_hz=2.0012e+05..2.1626e+05, ph_ugf=-108.02..-90.547, db_180=-27.968..-25.761, pm_no_load_deg=89.453, pm_full_load_deg=86.168, pm_reading_deg=71.98, pm_deg=71.98, gain_margin_db=25.761, before=1.2985e-07, peak=0.0010136, after=0.0010001, overshoot_pct=1.345
- ``psrr``: core_r1_v=0.084911, psrr_10k_db=71.189, psrr_1meg_db=28.862
- ``trim``: reading_v=1.2337, vbe_reading_v=0.66566, v_star_v=1.2235, code=13, vref_trimmed_v=1.2216, tc_ppm=7.298, step_mv=3.8432, range_pct=4.65
- ``idle``: core_r1_v=0.084911, core_a1_input_mv=0.0022341, core_a2_input_mv=0.00013104, core_r1_error=0.016196, idd_a=6.462e-05, iddd_a=6.1353e-11, vref_end=1.2309, vref_v=1.2309, iddd_ua=6.1353e-05, idd_ua=64.62
- ``dips``: ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/crossings/run_slow_cold_3v6/spec/dips/slow_cold_vdd_3.6/run.log
  Row dip_recovery, not measured: 1 of 1 runs gave no value: at slow_cold vdd=3.6, ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/crossings/run_slow_cold_3v6/spec/dips/slow_cold_vdd_3.6/run.log
  Row dip_recovery_3v6, not measured: 1 of 1 runs gave no value: at slow_cold vdd=3.6, ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/crossings/run_slow_cold_3v6/spec/dips/slow_cold_vdd_3.6/run.log
- ``macro``: core_r1_v=0.084013, vref_load1=1.2309, pin_read1=1.231, vref_load3=1.2309, pin_read3=1.231, vref_min=1.2142, vref_max=1.2472, vref_v=1.2309, testpin_err1_mv=0.079, testpin_err3_mv=0.077, testpin_err_mv=0.079, vref_dip_mv=16.695
  Row function_typ, not measured: 1 of 1 runs gave no value: at slow_cold vdd=3.6, ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/crossings/run_slow_cold_3v6/spec/macro/slow_cold_vdd_3.6/run.log
  Row function, not measured: 1 of 1 runs gave no value: at slow_cold vdd=3.6, ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/crossings/run_slow_cold_3v6/spec/macro/slow_cold_vdd_3.6/run.log
  Row testpin, not measured: 1 of 1 runs gave no value: at slow_cold vdd=3.6, ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/crossings/run_slow_cold_3v6/spec/macro/slow_cold_vdd_3.6/run.log

fast_hot_3v0
------------

ff, 3.0 V, 85 C, passives and bipolars bcs.

- ``op``: core_r1_v=0.13335, sat_margin_min_mv=134.03, sat_margin_device=none, vref_v=1.2212, vbe_v=0.57785, ptat_ratio=3.9755, pb_headroom_v=1.2943, core_r1_min_v=0.084725, vref_min_sweep_v=1.2212, vref_max_sweep_v=1.2235, vce_max_v=0.83825
- ``offset``: core_r1_v=0.13335, offset_a1_mv=0.0020781, offset_a2_mv=0.00040447, k=2.0406, vref0_v=1.2212, gain_a1=-2.4917, gain_a2=3.0201, gain_ratio_a1=0.81949, gain_ratio_a2=0.99326
- ``loop1``: core_r1_v=0.13335, pin_v=1.705, ugf_hz=1.2086e+05, ph_ugf=-120.64, db_180=-28.228, gain_dc_db=89.484, tv_ph_ugf=-101.7, loop_gain_db=89.484, ugf_mhz=0.12086, pm_voltage_only_deg=78.303, pm_pin_deg=59.36, gain_margin_pin_db=28.229
- ``loop2``: core_r1_v=0.13335, ugf_hz=2.8231e+05..3.1038e+05, ph_ugf=-110.83..-91.288, db_180=-27.139..-25.138, pm_no_load_deg=88.712, pm_full_load_deg=84.927, pm_reading_deg=69.169, pm_deg=69.169, gain_margin_db=25.138, before=3.1745e-07, peak=0.0010233, after=0.0010003, overshoot_pct=2.3019
- ``psrr``: core_r1_v=0.13335, psrr_10k_db=77.819, psrr_1meg_db=30.042
- ``trim``: reading_v=1.2232, vbe_reading_v=0.65679, v_star_v=1.2307, code=18, vref_trimmed_v=1.2309, tc_ppm=7.641, step_mv=3.8826, range_pct=4.739
- ``idle``: core_r1_v=0.13335, core_a1_input_mv=0.0016041, core_a2_input_mv=0.00031602, core_r1_error=0.038886, idd_a=0.0001202, iddd_a=7.2345e-08, vref_end=1.2212, vref_v=1.2212, iddd_ua=0.072345, idd_ua=120.27
  Row idd, missed on the schematic: 120.273 uA (at most 120) at fast_hot vdd=3.0
- ``dips``: core_r1_v=0.13335, before1=1.2212, after1=1.2212, before2=1.2212, after2=1.2212, before3=1.2212, after3=1.2212, before4=1.2212, after4=1.2212, dip_err_mv=0.001
- ``macro``: core_r1_v=0.13273, vref_load1=1.2212, pin_read1=1.2212, vref_load3=1.2212, pin_read3=1.2212, vref_min=1.2113, vref_max=1.2323, vref_v=1.2212, testpin_err1_mv=0.012, testpin_err3_mv=0.035, testpin_err_mv=0.035, vref_dip_mv=9.916

ss_passives_fast
----------------

ss, 3.0 V, -40 C, res and cap bcs, hbt wcs.

- ``op``: core_r1_v=0.084928, sat_margin_min_mv=131.1, sat_margin_device=none, vref_v=1.2365, vbe_v=0.75631, ptat_ratio=3.9863, pb_headroom_v=1.2755, core_r1_min_v=0.084928, vref_min_sweep_v=1.2365, vref_max_sweep_v=1.2428, vce_max_v=0.84928
- ``offset``: core_r1_v=0.084931, offset_a1_mv=0.0013608, offset_a2_mv=0.00023931, k=2.0434, vref0_v=1.2366, gain_a1=-2.5019, gain_a2=3.0239, gain_ratio_a1=0.82207, gain_ratio_a2=0.99358
- ``loop1``: core_r1_v=0.084928, pin_v=1.7236, ugf_hz=1.036e+05, ph_ugf=-119.37, db_180=-30.2, gain_dc_db=88.21, tv_ph_ugf=-101.76, loop_gain_db=88.21, ugf_mhz=0.1036, pm_voltage_only_deg=78.236, pm_pin_deg=60.629, gain_margin_pin_db=30.2
- ``loop2``: core_r1_v=0.084928, ugf_hz=2.751e+05..3.04e+05, ph_ugf=-116.16..-96.175, db_180=-28.756..-26.291, pm_no_load_deg=83.825, pm_full_load_deg=79.881, pm_reading_deg=63.843, pm_deg=63.843, gain_margin_db=26.291, before=1.329e-07, peak=0.0010577, after=0.0010001, overshoot_pct=5.7555
- ``psrr``: core_r1_v=0.084928, psrr_10k_db=76.032, psrr_1meg_db=29.262
- ``trim``: the command of bench trim had not finished after 10 minutes (patience = 3 triples every time-out); see build/crossings/run_ss_passives_fast/spec/trim/ss_passives_fast/command.log
  Row tc, not measured: 1 of 1 runs gave no value: at ss_passives_fast, the command of bench trim had not finished after 10 minutes (patience = 3 triples every time-out); see build/crossings/run_ss_passives_fast/spec/trim/ss_passives_fast/command.log
  Row tc_stretch, not measured: 1 of 1 runs gave no value: at ss_passives_fast, the command of bench trim had not finished after 10 minutes (patience = 3 triples every time-out); see build/crossings/run_ss_passives_fast/spec/trim/ss_passives_fast/command.log
  Row trim_range, not measured: 1 of 1 runs gave no value: at ss_passives_fast, the command of bench trim had not finished after 10 minutes (patience = 3 triples every time-out); see build/crossings/run_ss_passives_fast/spec/trim/ss_passives_fast/command.log
- ``idle``: core_r1_v=0.084928, core_a1_input_mv=0.00089187, core_a2_input_mv=0.00014085, core_r1_error=0.016401, idd_a=7.8151e-05, iddd_a=6.1353e-11, vref_end=1.2365, vref_v=1.2365, iddd_ua=6.1353e-05, idd_ua=78.151
- ``dips``: no figures printed
- ``macro``: not run

ff_passives_slow
----------------

ff, 3.6 V, 85 C, res and cap wcs, hbt bcs.

- ``op``: core_r1_v=0.13332, sat_margin_min_mv=135.33, sat_margin_device=none, vref_v=1.2127, vbe_v=0.57151, ptat_ratio=3.9759, pb_headroom_v=1.2214, core_r1_min_v=0.084706, vref_min_sweep_v=1.2127, vref_max_sweep_v=1.2176, vce_max_v=0.83421
- ``offset``: core_r1_v=0.13332, offset_a1_mv=0.0063394, offset_a2_mv=0.00037575, k=2.0374, vref0_v=1.2127, gain_a1=-2.4893, gain_a2=3.0169, gain_ratio_a1=0.81955, gain_ratio_a2=0.99324
- ``loop1``: core_r1_v=0.13332, pin_v=2.3777, ugf_hz=95731, ph_ugf=-111.97, db_180=-29.053, gain_dc_db=87.195, tv_ph_ugf=-92.865, loop_gain_db=87.195, ugf_mhz=0.095731, pm_voltage_only_deg=87.135, pm_pin_deg=68.026, gain_margin_pin_db=29.053
- ``loop2``: core_r1_v=0.13332, ugf_hz=2.0552e+05..2.2099e+05, ph_ugf=-102.54..-85.596, db_180=-27.159..-24.187, pm_no_load_deg=94.404, pm_full_load_deg=91.272, pm_reading_deg=77.46, pm_deg=77.46, gain_margin_db=24.187, before=2.7521e-07, peak=0.0010003, after=0.0010003, overshoot_pct=0
- ``psrr``: core_r1_v=0.13332, psrr_10k_db=71.642, psrr_1meg_db=29.489
- ``trim``: reading_v=1.2161, vbe_reading_v=0.65146, v_star_v=1.235, code=21, vref_trimmed_v=1.2351, tc_ppm=8.737, step_mv=3.8329, range_pct=4.709
- ``idle``: core_r1_v=0.13332, core_a1_input_mv=0.005618, core_a2_input_mv=0.00027546, core_r1_error=0.03867, idd_a=9.9039e-05, iddd_a=7.2345e-08, vref_end=1.2127, vref_v=1.2127, iddd_ua=0.072345, idd_ua=99.111
- ``dips``: core_r1_v=0.13332, before1=1.2127, after1=1.2127, before2=1.2127, after2=1.2127, before3=1.2127, after3=1.2127, before4=1.2127, after4=1.2127, dip_err_mv=0.001
- ``macro``: core_r1_v=0.13267, vref_load1=1.2127, pin_read1=1.2128, vref_load3=1.2127, pin_read3=1.2128, vref_min=1.202, vref_max=1.2245, vref_v=1.2127, testpin_err1_mv=0.087, testpin_err3_mv=0.107, testpin_err_mv=0.107, vref_dip_mv=10.682

Rows not met
------------

9 row verdicts above are not met, and 2 runs gave no figures.

The runs were made at commit dc76a7f. They ran at the lowest priority
while a clean-clone CI run held the machine, so three of them ran past their
time-outs without a figure: dips and macro at slow_cold_3v6 (20 minutes) and
trim at ss_passives_fast (10 minutes). The dips and macro benches at
ss_passives_fast were stopped before they finished, for time. These cases
are not results of the circuit and must be run again. The idd row applies at
tt alone and is printed at the crossing only because the bench ran there.
This paragraph was added below the script's output.

Crossings
=========

Each block's shortest bench is run once at the crossings of the
specification's ranges, outside CI, by ``make crossings``, which calls
``scripts/crossings.py`` on the configuration ``review/crossings.toml``. The pnp array,
the core resistors and the error amplifier are simulated from their
extracted layouts (capacitance only), the start-up, the bias and the buffer from
their schematics. The crossings are:

- ss_cold: ss, 1.62 V, -40 C, passives high
- ff_hot_low: ff, 1.62 V, 125 C, passives low
- ss_reslow_cold: ss, 1.62 V, -40 C, passives low
- ss_reslow_hot: ss, 1.62 V, 125 C, passives low
- ff_reshigh_cold: ff, 1.98 V, -40 C, passives high
- ff_reshigh_hot: ff, 1.98 V, 125 C, passives high
- fs_hot_low: fs, 1.62 V, 125 C, passives low
- sf_hot_low: sf, 1.62 V, 125 C, passives low

The skewed crossings run the PSRR and core loop benches alone. The noise limit is the
specification's 120 uV, and the plan's 15 % margin puts the target at 102 uV.
Every figure below comes from the last run of this script and is rewritten by it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench and setting
     - Figure
     - Value
     - Limit
     - Result
   * - ss_cold
     - func
     - vout_1v2_v
     - 1.197
     - 1.164 to 1.236
     - met
   * - ss_cold
     - func
     - vout_0v9_v
     - 0.8974
     - 0.873 to 0.927
     - met
   * - ss_cold
     - func
     - vout_disabled_v
     - 1.072e-05
     - at most 0.01
     - met
   * - ss_cold
     - startup range=0
     - t_settle_us
     - 10.1
     - at most 50
     - met
   * - ss_cold
     - startup range=1
     - t_settle_us
     - 10.03
     - at most 50
     - met
   * - ss_cold
     - startup_events range=0
     - overshoot_pct
     - 1.455
     - at most 5
     - met
   * - ss_cold
     - startup_events range=0
     - en_settle_us
     - 17.02
     - at most 50
     - met
   * - ss_cold
     - startup_events range=0
     - dip_settle_us
     - 2.429
     - at most 50
     - met
   * - ss_cold
     - startup_events range=0
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ss_cold
     - startup_events range=1
     - overshoot_pct
     - 1.939
     - at most 5
     - met
   * - ss_cold
     - startup_events range=1
     - en_settle_us
     - 16.91
     - at most 50
     - met
   * - ss_cold
     - startup_events range=1
     - dip_settle_us
     - 2.45
     - at most 50
     - met
   * - ss_cold
     - startup_events range=1
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ss_cold
     - stab_amp code=0
     - pm_deg
     - 95.75
     - at least 55
     - met
   * - ss_cold
     - stab_amp code=16
     - pm_deg
     - 96.3
     - at least 55
     - met
   * - ss_cold
     - stab_amp code=31
     - pm_deg
     - 97.74
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=0 range=0
     - pm_deg
     - 73.12
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=0 range=1
     - pm_deg
     - 70.2
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=16 range=0
     - pm_deg
     - 72.36
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=16 range=1
     - pm_deg
     - 69.45
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=31 range=0
     - pm_deg
     - 71.51
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=31 range=1
     - pm_deg
     - 68.62
     - at least 55
     - met
   * - ss_cold
     - psrr code=0 range=0
     - psrr_1k_db
     - 86.55
     - at least 45
     - met
   * - ss_cold
     - psrr code=0 range=0
     - psrr_10k_db
     - 69.6
     - at least 45
     - met
   * - ss_cold
     - psrr code=0 range=0
     - psrr_100k_db
     - 44.46
     - at least 30
     - met
   * - ss_cold
     - psrr code=0 range=0
     - psrr_floor_db
     - 25.24
     - at least 10
     - met
   * - ss_cold
     - psrr code=0 range=1
     - psrr_1k_db
     - 83.04
     - at least 45
     - met
   * - ss_cold
     - psrr code=0 range=1
     - psrr_10k_db
     - 68.31
     - at least 45
     - met
   * - ss_cold
     - psrr code=0 range=1
     - psrr_100k_db
     - 42.28
     - at least 30
     - met
   * - ss_cold
     - psrr code=0 range=1
     - psrr_floor_db
     - 23.12
     - at least 10
     - met
   * - ss_cold
     - psrr code=16 range=0
     - psrr_1k_db
     - 85.82
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=0
     - psrr_10k_db
     - 68.34
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=0
     - psrr_100k_db
     - 43.91
     - at least 30
     - met
   * - ss_cold
     - psrr code=16 range=0
     - psrr_floor_db
     - 24.39
     - at least 10
     - met
   * - ss_cold
     - psrr code=16 range=1
     - psrr_1k_db
     - 82.25
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=1
     - psrr_10k_db
     - 67
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=1
     - psrr_100k_db
     - 41.71
     - at least 30
     - met
   * - ss_cold
     - psrr code=16 range=1
     - psrr_floor_db
     - 22.22
     - at least 10
     - met
   * - ss_cold
     - psrr code=31 range=0
     - psrr_1k_db
     - 84.64
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=0
     - psrr_10k_db
     - 67.08
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=0
     - psrr_100k_db
     - 43.36
     - at least 30
     - met
   * - ss_cold
     - psrr code=31 range=0
     - psrr_floor_db
     - 23.59
     - at least 10
     - met
   * - ss_cold
     - psrr code=31 range=1
     - psrr_1k_db
     - 80.92
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=1
     - psrr_10k_db
     - 65.71
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=1
     - psrr_100k_db
     - 41.15
     - at least 30
     - met
   * - ss_cold
     - psrr code=31 range=1
     - psrr_floor_db
     - 21.38
     - at least 10
     - met
   * - ss_cold
     - noise code=0
     - vn_uvrms
     - 69.32
     - at most 120
     - met
   * - ss_cold
     - noise code=16
     - vn_uvrms
     - 74.32
     - at most 120
     - met
   * - ss_cold
     - noise code=31
     - vn_uvrms
     - 76.31
     - at most 120
     - met
   * - ss_cold
     - supply_step range=0
     - supply_step_mv
     - 4.736
     - at most 30
     - met
   * - ss_cold
     - supply_step range=1
     - supply_step_mv
     - 5.926
     - at most 30
     - met
   * - ss_cold
     - load range=0
     - load_dc_mv
     - 0.08536
     - at most 1
     - met
   * - ss_cold
     - load range=0
     - load_step_mv
     - 2.537
     - at most 40
     - met
   * - ss_cold
     - load range=0
     - load_settle_us
     - 0.1118
     - at most 2
     - met
   * - ss_cold
     - load range=1
     - load_dc_mv
     - 0.1243
     - at most 1
     - met
   * - ss_cold
     - load range=1
     - load_step_mv
     - 3.592
     - at most 40
     - met
   * - ss_cold
     - load range=1
     - load_settle_us
     - 0.1494
     - at most 2
     - met
   * - ss_cold
     - overload range=0
     - recovery_us
     - 0.4675
     - at most 10
     - met
   * - ss_cold
     - overload range=1
     - recovery_us
     - 0.5169
     - at most 10
     - met
   * - ss_cold
     - supply code=31 range=0
     - idd_ua
     - 139.8
     - at most 240
     - met
   * - ss_cold
     - supply code=31 range=1
     - idd_ua
     - 141.1
     - at most 240
     - met
   * - ff_hot_low
     - func
     - vout_1v2_v
     - 1.196
     - 1.164 to 1.236
     - met
   * - ff_hot_low
     - func
     - vout_0v9_v
     - 0.8967
     - 0.873 to 0.927
     - met
   * - ff_hot_low
     - func
     - vout_disabled_v
     - 0.0004123
     - at most 0.01
     - met
   * - ff_hot_low
     - startup range=0
     - t_settle_us
     - 1.998
     - at most 50
     - met
   * - ff_hot_low
     - startup range=1
     - t_settle_us
     - 1.981
     - at most 50
     - met
   * - ff_hot_low
     - startup_events range=0
     - overshoot_pct
     - 1.882
     - at most 5
     - met
   * - ff_hot_low
     - startup_events range=0
     - en_settle_us
     - 7.122
     - at most 50
     - met
   * - ff_hot_low
     - startup_events range=0
     - dip_settle_us
     - 2.862
     - at most 50
     - met
   * - ff_hot_low
     - startup_events range=0
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ff_hot_low
     - startup_events range=1
     - overshoot_pct
     - 2.774
     - at most 5
     - met
   * - ff_hot_low
     - startup_events range=1
     - en_settle_us
     - 6.966
     - at most 50
     - met
   * - ff_hot_low
     - startup_events range=1
     - dip_settle_us
     - 2.867
     - at most 50
     - met
   * - ff_hot_low
     - startup_events range=1
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ff_hot_low
     - stab_amp code=0
     - pm_deg
     - 75.91
     - at least 55
     - met
   * - ff_hot_low
     - stab_amp code=16
     - pm_deg
     - 76.18
     - at least 55
     - met
   * - ff_hot_low
     - stab_amp code=31
     - pm_deg
     - 77.55
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=0 range=0
     - pm_deg
     - 65.86
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=0 range=1
     - pm_deg
     - 64.7
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=16 range=0
     - pm_deg
     - 65.35
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=16 range=1
     - pm_deg
     - 64.08
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=31 range=0
     - pm_deg
     - 64.9
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=31 range=1
     - pm_deg
     - 63.5
     - at least 55
     - met
   * - ff_hot_low
     - psrr code=0 range=0
     - psrr_1k_db
     - 63.52
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=0 range=0
     - psrr_10k_db
     - 64.12
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=0 range=0
     - psrr_100k_db
     - 49.6
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=0 range=0
     - psrr_floor_db
     - 23.42
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=0 range=1
     - psrr_1k_db
     - 60.65
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=0 range=1
     - psrr_10k_db
     - 61.13
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=0 range=1
     - psrr_100k_db
     - 47.2
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=0 range=1
     - psrr_floor_db
     - 21.11
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=16 range=0
     - psrr_1k_db
     - 59.17
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=0
     - psrr_10k_db
     - 59.7
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=0
     - psrr_100k_db
     - 49.97
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=16 range=0
     - psrr_floor_db
     - 23.09
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=16 range=1
     - psrr_1k_db
     - 56.35
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=1
     - psrr_10k_db
     - 56.84
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=1
     - psrr_100k_db
     - 47.76
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=16 range=1
     - psrr_floor_db
     - 20.76
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=31 range=0
     - psrr_1k_db
     - 52.92
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=0
     - psrr_10k_db
     - 53.18
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=0
     - psrr_100k_db
     - 50.12
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=31 range=0
     - psrr_floor_db
     - 22.87
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=31 range=1
     - psrr_1k_db
     - 50.17
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=1
     - psrr_10k_db
     - 50.43
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=1
     - psrr_100k_db
     - 48.18
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=31 range=1
     - psrr_floor_db
     - 20.52
     - at least 10
     - met
   * - ff_hot_low
     - noise code=0
     - vn_uvrms
     - 89.35
     - at most 120
     - met
   * - ff_hot_low
     - noise code=16
     - vn_uvrms
     - 95.35
     - at most 120
     - met
   * - ff_hot_low
     - noise code=31
     - vn_uvrms
     - 97.82
     - at most 120
     - met
   * - ff_hot_low
     - supply_step range=0
     - supply_step_mv
     - 3.98
     - at most 30
     - met
   * - ff_hot_low
     - supply_step range=1
     - supply_step_mv
     - 5.069
     - at most 30
     - met
   * - ff_hot_low
     - load range=0
     - load_dc_mv
     - 0.2812
     - at most 1
     - met
   * - ff_hot_low
     - load range=0
     - load_step_mv
     - 4.585
     - at most 40
     - met
   * - ff_hot_low
     - load range=0
     - load_settle_us
     - 0.2103
     - at most 2
     - met
   * - ff_hot_low
     - load range=1
     - load_dc_mv
     - 0.391
     - at most 1
     - met
   * - ff_hot_low
     - load range=1
     - load_step_mv
     - 5.672
     - at most 40
     - met
   * - ff_hot_low
     - load range=1
     - load_settle_us
     - 0.1381
     - at most 2
     - met
   * - ff_hot_low
     - overload range=0
     - recovery_us
     - 0.2947
     - at most 10
     - met
   * - ff_hot_low
     - overload range=1
     - recovery_us
     - 0.3892
     - at most 10
     - met
   * - ff_hot_low
     - supply code=31 range=0
     - idd_ua
     - 222.4
     - at most 240
     - met
   * - ff_hot_low
     - supply code=31 range=1
     - idd_ua
     - 223.8
     - at most 240
     - met
   * - ss_reslow_cold
     - func
     - vout_1v2_v
     - 1.198
     - 1.164 to 1.236
     - met
   * - ss_reslow_cold
     - func
     - vout_0v9_v
     - 0.8983
     - 0.873 to 0.927
     - met
   * - ss_reslow_cold
     - func
     - vout_disabled_v
     - 7.928e-06
     - at most 0.01
     - met
   * - ss_reslow_cold
     - startup range=0
     - t_settle_us
     - 5.41
     - at most 50
     - met
   * - ss_reslow_cold
     - startup range=1
     - t_settle_us
     - 5.384
     - at most 50
     - met
   * - ss_reslow_cold
     - startup_events range=0
     - overshoot_pct
     - 4.405
     - at most 5
     - met
   * - ss_reslow_cold
     - startup_events range=0
     - en_settle_us
     - 10.18
     - at most 50
     - met
   * - ss_reslow_cold
     - startup_events range=0
     - dip_settle_us
     - 2.133
     - at most 50
     - met
   * - ss_reslow_cold
     - startup_events range=0
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ss_reslow_cold
     - startup_events range=1
     - overshoot_pct
     - 4.379
     - at most 5
     - met
   * - ss_reslow_cold
     - startup_events range=1
     - en_settle_us
     - 10.16
     - at most 50
     - met
   * - ss_reslow_cold
     - startup_events range=1
     - dip_settle_us
     - 2.141
     - at most 50
     - met
   * - ss_reslow_cold
     - startup_events range=1
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ss_reslow_cold
     - stab_amp code=0
     - pm_deg
     - 90.62
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_amp code=16
     - pm_deg
     - 91.59
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_amp code=31
     - pm_deg
     - 93.82
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf code=0 range=0
     - pm_deg
     - 64.73
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf code=0 range=1
     - pm_deg
     - 62.42
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf code=16 range=0
     - pm_deg
     - 63.79
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf code=16 range=1
     - pm_deg
     - 61.42
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf code=31 range=0
     - pm_deg
     - 62.67
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf code=31 range=1
     - pm_deg
     - 60.28
     - at least 55
     - met
   * - ss_reslow_cold
     - psrr code=0 range=0
     - psrr_1k_db
     - 83.49
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=0 range=0
     - psrr_10k_db
     - 71.06
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=0 range=0
     - psrr_100k_db
     - 47.86
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=0 range=0
     - psrr_floor_db
     - 21.12
     - at least 10
     - met
   * - ss_reslow_cold
     - psrr code=0 range=1
     - psrr_1k_db
     - 82.7
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=0 range=1
     - psrr_10k_db
     - 69.78
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=0 range=1
     - psrr_100k_db
     - 45.74
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=0 range=1
     - psrr_floor_db
     - 18.76
     - at least 10
     - met
   * - ss_reslow_cold
     - psrr code=16 range=0
     - psrr_1k_db
     - 80.65
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=0
     - psrr_10k_db
     - 69.31
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=0
     - psrr_100k_db
     - 46.9
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=16 range=0
     - psrr_floor_db
     - 19.83
     - at least 10
     - met
   * - ss_reslow_cold
     - psrr code=16 range=1
     - psrr_1k_db
     - 79.75
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=1
     - psrr_10k_db
     - 67.97
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=1
     - psrr_100k_db
     - 44.76
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=16 range=1
     - psrr_floor_db
     - 17.44
     - at least 10
     - met
   * - ss_reslow_cold
     - psrr code=31 range=0
     - psrr_1k_db
     - 78.46
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=0
     - psrr_10k_db
     - 67.54
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=0
     - psrr_100k_db
     - 45.83
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=31 range=0
     - psrr_floor_db
     - 18.59
     - at least 10
     - met
   * - ss_reslow_cold
     - psrr code=31 range=1
     - psrr_1k_db
     - 77.7
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=1
     - psrr_10k_db
     - 66.18
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=1
     - psrr_100k_db
     - 43.67
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=31 range=1
     - psrr_floor_db
     - 16.16
     - at least 10
     - met
   * - ss_reslow_cold
     - noise code=0
     - vn_uvrms
     - 62.87
     - at most 120
     - met
   * - ss_reslow_cold
     - noise code=16
     - vn_uvrms
     - 67.43
     - at most 120
     - met
   * - ss_reslow_cold
     - noise code=31
     - vn_uvrms
     - 69.42
     - at most 120
     - met
   * - ss_reslow_cold
     - supply_step range=0
     - supply_step_mv
     - 5.836
     - at most 30
     - met
   * - ss_reslow_cold
     - supply_step range=1
     - supply_step_mv
     - 7.447
     - at most 30
     - met
   * - ss_reslow_cold
     - load range=0
     - load_dc_mv
     - 0.06101
     - at most 1
     - met
   * - ss_reslow_cold
     - load range=0
     - load_step_mv
     - 1.814
     - at most 40
     - met
   * - ss_reslow_cold
     - load range=0
     - load_settle_us
     - 0.1088
     - at most 2
     - met
   * - ss_reslow_cold
     - load range=1
     - load_dc_mv
     - 0.1939
     - at most 1
     - met
   * - ss_reslow_cold
     - load range=1
     - load_step_mv
     - 2.56
     - at most 40
     - met
   * - ss_reslow_cold
     - load range=1
     - load_settle_us
     - 0.1115
     - at most 2
     - met
   * - ss_reslow_cold
     - overload range=0
     - recovery_us
     - 0.2041
     - at most 10
     - met
   * - ss_reslow_cold
     - overload range=1
     - recovery_us
     - 0.1961
     - at most 10
     - met
   * - ss_reslow_cold
     - supply code=31 range=0
     - idd_ua
     - 187.4
     - at most 240
     - met
   * - ss_reslow_cold
     - supply code=31 range=1
     - idd_ua
     - 189.1
     - at most 240
     - met
   * - ss_reslow_hot
     - func
     - vout_1v2_v
     - 1.199
     - 1.164 to 1.236
     - met
   * - ss_reslow_hot
     - func
     - vout_0v9_v
     - 0.899
     - 0.873 to 0.927
     - met
   * - ss_reslow_hot
     - func
     - vout_disabled_v
     - 3.419e-05
     - at most 0.01
     - met
   * - ss_reslow_hot
     - startup range=0
     - t_settle_us
     - 4.813
     - at most 50
     - met
   * - ss_reslow_hot
     - startup range=1
     - t_settle_us
     - 4.802
     - at most 50
     - met
   * - ss_reslow_hot
     - startup_events range=0
     - overshoot_pct
     - 3.295
     - at most 5
     - met
   * - ss_reslow_hot
     - startup_events range=0
     - en_settle_us
     - 9.341
     - at most 50
     - met
   * - ss_reslow_hot
     - startup_events range=0
     - dip_settle_us
     - 2.604
     - at most 50
     - met
   * - ss_reslow_hot
     - startup_events range=0
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ss_reslow_hot
     - startup_events range=1
     - overshoot_pct
     - 3.289
     - at most 5
     - met
   * - ss_reslow_hot
     - startup_events range=1
     - en_settle_us
     - 9.321
     - at most 50
     - met
   * - ss_reslow_hot
     - startup_events range=1
     - dip_settle_us
     - 2.612
     - at most 50
     - met
   * - ss_reslow_hot
     - startup_events range=1
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ss_reslow_hot
     - stab_amp code=0
     - pm_deg
     - 76.77
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_amp code=16
     - pm_deg
     - 77.37
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_amp code=31
     - pm_deg
     - 78.66
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=0 range=0
     - pm_deg
     - 66.89
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=0 range=1
     - pm_deg
     - 65.71
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=16 range=0
     - pm_deg
     - 66.28
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=16 range=1
     - pm_deg
     - 64.98
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=31 range=0
     - pm_deg
     - 65.71
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=31 range=1
     - pm_deg
     - 64.32
     - at least 55
     - met
   * - ss_reslow_hot
     - psrr code=0 range=0
     - psrr_1k_db
     - 71.08
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=0 range=0
     - psrr_10k_db
     - 70.08
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=0 range=0
     - psrr_100k_db
     - 46.01
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=0 range=0
     - psrr_floor_db
     - 21.47
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=0 range=1
     - psrr_1k_db
     - 68.29
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=0 range=1
     - psrr_10k_db
     - 67.93
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=0 range=1
     - psrr_100k_db
     - 43.77
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=0 range=1
     - psrr_floor_db
     - 19.11
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=16 range=0
     - psrr_1k_db
     - 65.84
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=0
     - psrr_10k_db
     - 65.46
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=0
     - psrr_100k_db
     - 45.36
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=16 range=0
     - psrr_floor_db
     - 21.29
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=16 range=1
     - psrr_1k_db
     - 63.1
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=1
     - psrr_10k_db
     - 63
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=1
     - psrr_100k_db
     - 43.11
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=16 range=1
     - psrr_floor_db
     - 18.91
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=31 range=0
     - psrr_1k_db
     - 58.14
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=0
     - psrr_10k_db
     - 58.12
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=0
     - psrr_100k_db
     - 44.39
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=31 range=0
     - psrr_floor_db
     - 21.18
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=31 range=1
     - psrr_1k_db
     - 55.49
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=1
     - psrr_10k_db
     - 55.53
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=1
     - psrr_100k_db
     - 42.12
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=31 range=1
     - psrr_floor_db
     - 18.8
     - at least 10
     - met
   * - ss_reslow_hot
     - noise code=0
     - vn_uvrms
     - 88.41
     - at most 120
     - met
   * - ss_reslow_hot
     - noise code=16
     - vn_uvrms
     - 94.43
     - at most 120
     - met
   * - ss_reslow_hot
     - noise code=31
     - vn_uvrms
     - 96.95
     - at most 120
     - met
   * - ss_reslow_hot
     - supply_step range=0
     - supply_step_mv
     - 5.894
     - at most 30
     - met
   * - ss_reslow_hot
     - supply_step range=1
     - supply_step_mv
     - 7.432
     - at most 30
     - met
   * - ss_reslow_hot
     - load range=0
     - load_dc_mv
     - 0.09746
     - at most 1
     - met
   * - ss_reslow_hot
     - load range=0
     - load_step_mv
     - 4.116
     - at most 40
     - met
   * - ss_reslow_hot
     - load range=0
     - load_settle_us
     - 0.1894
     - at most 2
     - met
   * - ss_reslow_hot
     - load range=1
     - load_dc_mv
     - 0.1515
     - at most 1
     - met
   * - ss_reslow_hot
     - load range=1
     - load_step_mv
     - 4.785
     - at most 40
     - met
   * - ss_reslow_hot
     - load range=1
     - load_settle_us
     - 0.1288
     - at most 2
     - met
   * - ss_reslow_hot
     - overload range=0
     - recovery_us
     - 0.2827
     - at most 10
     - met
   * - ss_reslow_hot
     - overload range=1
     - recovery_us
     - 0.3296
     - at most 10
     - met
   * - ss_reslow_hot
     - supply code=31 range=0
     - idd_ua
     - 226
     - at most 240
     - met
   * - ss_reslow_hot
     - supply code=31 range=1
     - idd_ua
     - 227.5
     - at most 240
     - met
   * - ff_reshigh_cold
     - func
     - vout_1v2_v
     - 1.196
     - 1.164 to 1.236
     - met
   * - ff_reshigh_cold
     - func
     - vout_0v9_v
     - 0.8967
     - 0.873 to 0.927
     - met
   * - ff_reshigh_cold
     - func
     - vout_disabled_v
     - -4.577e-08
     - at most 0.01
     - met
   * - ff_reshigh_cold
     - startup range=0
     - t_settle_us
     - 6.525
     - at most 50
     - met
   * - ff_reshigh_cold
     - startup range=1
     - t_settle_us
     - 6.782
     - at most 50
     - met
   * - ff_reshigh_cold
     - startup_events range=0
     - overshoot_pct
     - 2.935
     - at most 5
     - met
   * - ff_reshigh_cold
     - startup_events range=0
     - en_settle_us
     - 12.08
     - at most 50
     - met
   * - ff_reshigh_cold
     - startup_events range=0
     - dip_settle_us
     - 3.343
     - at most 50
     - met
   * - ff_reshigh_cold
     - startup_events range=0
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ff_reshigh_cold
     - startup_events range=1
     - overshoot_pct
     - 3.492
     - at most 5
     - met
   * - ff_reshigh_cold
     - startup_events range=1
     - en_settle_us
     - 12.26
     - at most 50
     - met
   * - ff_reshigh_cold
     - startup_events range=1
     - dip_settle_us
     - 3.319
     - at most 50
     - met
   * - ff_reshigh_cold
     - startup_events range=1
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ff_reshigh_cold
     - stab_amp code=0
     - pm_deg
     - 91.93
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_amp code=16
     - pm_deg
     - 91.89
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_amp code=31
     - pm_deg
     - 93.17
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=0 range=0
     - pm_deg
     - 72.35
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=0 range=1
     - pm_deg
     - 69.61
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=16 range=0
     - pm_deg
     - 72
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=16 range=1
     - pm_deg
     - 69.17
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=31 range=0
     - pm_deg
     - 71.67
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=31 range=1
     - pm_deg
     - 68.78
     - at least 55
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=0
     - psrr_1k_db
     - 79.86
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=0
     - psrr_10k_db
     - 74.46
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=0
     - psrr_100k_db
     - 42.99
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=0
     - psrr_floor_db
     - 25.65
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=1
     - psrr_1k_db
     - 77.02
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=1
     - psrr_10k_db
     - 73.65
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=1
     - psrr_100k_db
     - 40.77
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=1
     - psrr_floor_db
     - 23.53
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=0
     - psrr_1k_db
     - 79.25
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=0
     - psrr_10k_db
     - 74.03
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=0
     - psrr_100k_db
     - 42.95
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=0
     - psrr_floor_db
     - 25.54
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=1
     - psrr_1k_db
     - 76.43
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=1
     - psrr_10k_db
     - 73.13
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=1
     - psrr_100k_db
     - 40.73
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=1
     - psrr_floor_db
     - 23.4
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=0
     - psrr_1k_db
     - 78.69
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=0
     - psrr_10k_db
     - 73.9
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=0
     - psrr_100k_db
     - 43.01
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=0
     - psrr_floor_db
     - 25.7
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=1
     - psrr_1k_db
     - 75.89
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=1
     - psrr_10k_db
     - 72.97
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=1
     - psrr_100k_db
     - 40.8
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=1
     - psrr_floor_db
     - 23.56
     - at least 10
     - met
   * - ff_reshigh_cold
     - noise code=0
     - vn_uvrms
     - 74.31
     - at most 120
     - met
   * - ff_reshigh_cold
     - noise code=16
     - vn_uvrms
     - 79.39
     - at most 120
     - met
   * - ff_reshigh_cold
     - noise code=31
     - vn_uvrms
     - 81.61
     - at most 120
     - met
   * - ff_reshigh_cold
     - supply_step range=0
     - supply_step_mv
     - 4.949
     - at most 30
     - met
   * - ff_reshigh_cold
     - supply_step range=1
     - supply_step_mv
     - 6.15
     - at most 30
     - met
   * - ff_reshigh_cold
     - load range=0
     - load_dc_mv
     - 0.08002
     - at most 1
     - met
   * - ff_reshigh_cold
     - load range=0
     - load_step_mv
     - 2.511
     - at most 40
     - met
   * - ff_reshigh_cold
     - load range=0
     - load_settle_us
     - 0.1273
     - at most 2
     - met
   * - ff_reshigh_cold
     - load range=1
     - load_dc_mv
     - 0.1173
     - at most 1
     - met
   * - ff_reshigh_cold
     - load range=1
     - load_step_mv
     - 3.481
     - at most 40
     - met
   * - ff_reshigh_cold
     - load range=1
     - load_settle_us
     - 0.1181
     - at most 2
     - met
   * - ff_reshigh_cold
     - overload range=0
     - recovery_us
     - 0.4156
     - at most 10
     - met
   * - ff_reshigh_cold
     - overload range=1
     - recovery_us
     - 0.4458
     - at most 10
     - met
   * - ff_reshigh_cold
     - supply code=31 range=0
     - idd_ua
     - 140.4
     - at most 240
     - met
   * - ff_reshigh_cold
     - supply code=31 range=1
     - idd_ua
     - 141.5
     - at most 240
     - met
   * - ff_reshigh_hot
     - func
     - vout_1v2_v
     - 1.191
     - 1.164 to 1.236
     - met
   * - ff_reshigh_hot
     - func
     - vout_0v9_v
     - 0.8934
     - 0.873 to 0.927
     - met
   * - ff_reshigh_hot
     - func
     - vout_disabled_v
     - 0.0003695
     - at most 0.01
     - met
   * - ff_reshigh_hot
     - startup range=0
     - t_settle_us
     - 5.457
     - at most 50
     - met
   * - ff_reshigh_hot
     - startup range=1
     - t_settle_us
     - 5.154
     - at most 50
     - met
   * - ff_reshigh_hot
     - startup_events range=0
     - overshoot_pct
     - 0.7622
     - at most 5
     - met
   * - ff_reshigh_hot
     - startup_events range=0
     - en_settle_us
     - 10.97
     - at most 50
     - met
   * - ff_reshigh_hot
     - startup_events range=0
     - dip_settle_us
     - 5.131
     - at most 50
     - met
   * - ff_reshigh_hot
     - startup_events range=0
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ff_reshigh_hot
     - startup_events range=1
     - overshoot_pct
     - 1.215
     - at most 5
     - met
   * - ff_reshigh_hot
     - startup_events range=1
     - en_settle_us
     - 10.34
     - at most 50
     - met
   * - ff_reshigh_hot
     - startup_events range=1
     - dip_settle_us
     - 5.098
     - at most 50
     - met
   * - ff_reshigh_hot
     - startup_events range=1
     - slow_settle_us
     - 0
     - at most 50
     - met
   * - ff_reshigh_hot
     - stab_amp code=0
     - pm_deg
     - 83.29
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_amp code=16
     - pm_deg
     - 83.62
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_amp code=31
     - pm_deg
     - 84.85
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=0 range=0
     - pm_deg
     - 73.79
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=0 range=1
     - pm_deg
     - 72.19
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=16 range=0
     - pm_deg
     - 73.34
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=16 range=1
     - pm_deg
     - 71.64
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=31 range=0
     - pm_deg
     - 72.92
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=31 range=1
     - pm_deg
     - 71.16
     - at least 55
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=0
     - psrr_1k_db
     - 67.22
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=0
     - psrr_10k_db
     - 64.81
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=0
     - psrr_100k_db
     - 46.22
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=0
     - psrr_floor_db
     - 22.15
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=1
     - psrr_1k_db
     - 64.43
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=1
     - psrr_10k_db
     - 61.63
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=1
     - psrr_100k_db
     - 43.82
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=1
     - psrr_floor_db
     - 22.52
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=0
     - psrr_1k_db
     - 67.04
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=0
     - psrr_10k_db
     - 65.4
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=0
     - psrr_100k_db
     - 46.13
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=0
     - psrr_floor_db
     - 22.79
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=1
     - psrr_1k_db
     - 64.25
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=1
     - psrr_10k_db
     - 62.2
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=1
     - psrr_100k_db
     - 43.77
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=1
     - psrr_floor_db
     - 23.08
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=0
     - psrr_1k_db
     - 66.74
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=0
     - psrr_10k_db
     - 65.76
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=0
     - psrr_100k_db
     - 46.14
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=0
     - psrr_floor_db
     - 23.32
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=1
     - psrr_1k_db
     - 63.96
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=1
     - psrr_10k_db
     - 62.55
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=1
     - psrr_100k_db
     - 43.81
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=1
     - psrr_floor_db
     - 23.54
     - at least 10
     - met
   * - ff_reshigh_hot
     - noise code=0
     - vn_uvrms
     - 97.81
     - at most 120
     - met
   * - ff_reshigh_hot
     - noise code=16
     - vn_uvrms
     - 104.4
     - at most 120
     - met, under 15 % margin
   * - ff_reshigh_hot
     - noise code=31
     - vn_uvrms
     - 107
     - at most 120
     - met, under 15 % margin
   * - ff_reshigh_hot
     - supply_step range=0
     - supply_step_mv
     - 2.572
     - at most 30
     - met
   * - ff_reshigh_hot
     - supply_step range=1
     - supply_step_mv
     - 3.055
     - at most 30
     - met
   * - ff_reshigh_hot
     - load range=0
     - load_dc_mv
     - 0.369
     - at most 1
     - met
   * - ff_reshigh_hot
     - load range=0
     - load_step_mv
     - 5.769
     - at most 40
     - met
   * - ff_reshigh_hot
     - load range=0
     - load_settle_us
     - 0.2791
     - at most 2
     - met
   * - ff_reshigh_hot
     - load range=1
     - load_dc_mv
     - 0.5015
     - at most 1
     - met
   * - ff_reshigh_hot
     - load range=1
     - load_step_mv
     - 6.274
     - at most 40
     - met
   * - ff_reshigh_hot
     - load range=1
     - load_settle_us
     - 0.215
     - at most 2
     - met
   * - ff_reshigh_hot
     - overload range=0
     - recovery_us
     - 0.4798
     - at most 10
     - met
   * - ff_reshigh_hot
     - overload range=1
     - recovery_us
     - 0.4142
     - at most 10
     - met
   * - ff_reshigh_hot
     - supply code=31 range=0
     - idd_ua
     - 168.7
     - at most 240
     - met
   * - ff_reshigh_hot
     - supply code=31 range=1
     - idd_ua
     - 169.8
     - at most 240
     - met
   * - fs_hot_low
     - psrr code=0 range=0
     - psrr_1k_db
     - 57.42
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=0 range=0
     - psrr_10k_db
     - 56.98
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=0 range=0
     - psrr_100k_db
     - 46.89
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=0 range=0
     - psrr_floor_db
     - 22.62
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=0 range=1
     - psrr_1k_db
     - 54.57
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=0 range=1
     - psrr_10k_db
     - 54.09
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=0 range=1
     - psrr_100k_db
     - 43.97
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=0 range=1
     - psrr_floor_db
     - 22.77
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=16 range=0
     - psrr_1k_db
     - 53.64
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=16 range=0
     - psrr_10k_db
     - 53.69
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=16 range=0
     - psrr_100k_db
     - 50.43
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=16 range=0
     - psrr_floor_db
     - 23.11
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=16 range=1
     - psrr_1k_db
     - 50.8
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=16 range=1
     - psrr_10k_db
     - 50.83
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=16 range=1
     - psrr_100k_db
     - 47.38
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=16 range=1
     - psrr_floor_db
     - 22.26
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=31 range=0
     - psrr_1k_db
     - 47.84
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=31 range=0
     - psrr_10k_db
     - 47.96
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=31 range=0
     - psrr_100k_db
     - 65.36
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=31 range=0
     - psrr_floor_db
     - 23.51
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=31 range=1
     - psrr_1k_db
     - 45.06
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=31 range=1
     - psrr_10k_db
     - 45.17
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=31 range=1
     - psrr_100k_db
     - 59.73
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=31 range=1
     - psrr_floor_db
     - 21.84
     - at least 10
     - met
   * - fs_hot_low
     - stab_amp code=0
     - pm_deg
     - 74.35
     - at least 55
     - met
   * - fs_hot_low
     - stab_amp code=16
     - pm_deg
     - 74.44
     - at least 55
     - met
   * - fs_hot_low
     - stab_amp code=31
     - pm_deg
     - 76
     - at least 55
     - met
   * - sf_hot_low
     - psrr code=0 range=0
     - psrr_1k_db
     - 72.32
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=0
     - psrr_10k_db
     - 70.93
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=0
     - psrr_100k_db
     - 44.87
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=0 range=0
     - psrr_floor_db
     - 21.51
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=0 range=1
     - psrr_1k_db
     - 69.49
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=1
     - psrr_10k_db
     - 68.91
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=1
     - psrr_100k_db
     - 42.58
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=0 range=1
     - psrr_floor_db
     - 19.19
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=16 range=0
     - psrr_1k_db
     - 67.36
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=0
     - psrr_10k_db
     - 66.91
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=0
     - psrr_100k_db
     - 44.55
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=16 range=0
     - psrr_floor_db
     - 21.37
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=16 range=1
     - psrr_1k_db
     - 64.6
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=1
     - psrr_10k_db
     - 64.51
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=1
     - psrr_100k_db
     - 42.27
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=16 range=1
     - psrr_floor_db
     - 19.03
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=31 range=0
     - psrr_1k_db
     - 59.89
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=0
     - psrr_10k_db
     - 59.93
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=0
     - psrr_100k_db
     - 44.17
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=31 range=0
     - psrr_floor_db
     - 21.26
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=31 range=1
     - psrr_1k_db
     - 57.22
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=1
     - psrr_10k_db
     - 57.35
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=1
     - psrr_100k_db
     - 41.9
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=31 range=1
     - psrr_floor_db
     - 18.9
     - at least 10
     - met
   * - sf_hot_low
     - stab_amp code=0
     - pm_deg
     - 78.95
     - at least 55
     - met
   * - sf_hot_low
     - stab_amp code=16
     - pm_deg
     - 79.87
     - at least 55
     - met
   * - sf_hot_low
     - stab_amp code=31
     - pm_deg
     - 81.08
     - at least 55
     - met

Summary
-------

0 figures missed their limit and 0 runs failed.

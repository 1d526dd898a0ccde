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

The skewed crossings run the PSRR bench alone. The noise limit is the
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
     - 1.196
     - 1.164 to 1.236
     - met
   * - ss_cold
     - func
     - vout_0v9_v
     - 0.8972
     - 0.873 to 0.927
     - met
   * - ss_cold
     - func
     - vout_disabled_v
     - 5.968e-06
     - at most 0.01
     - met
   * - ss_cold
     - startup range=0
     - t_settle_us
     - 2.075
     - at most 50
     - met
   * - ss_cold
     - startup range=1
     - t_settle_us
     - 2.069
     - at most 50
     - met
   * - ss_cold
     - stab_amp code=0
     - pm_deg
     - 100.9
     - at least 55
     - met
   * - ss_cold
     - stab_amp code=16
     - pm_deg
     - 101.4
     - at least 55
     - met
   * - ss_cold
     - stab_amp code=31
     - pm_deg
     - 102.6
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=0 range=0
     - pm_deg
     - 71.7
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=0 range=1
     - pm_deg
     - 69.11
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=16 range=0
     - pm_deg
     - 70.89
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=16 range=1
     - pm_deg
     - 68.23
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=31 range=0
     - pm_deg
     - 70.02
     - at least 55
     - met
   * - ss_cold
     - stab_buf code=31 range=1
     - pm_deg
     - 67.32
     - at least 55
     - met
   * - ss_cold
     - psrr code=0 range=0
     - psrr_1k_db
     - 70.52
     - at least 45
     - met
   * - ss_cold
     - psrr code=0 range=0
     - psrr_10k_db
     - 66.02
     - at least 45
     - met
   * - ss_cold
     - psrr code=0 range=0
     - psrr_100k_db
     - 47.55
     - at least 30
     - met
   * - ss_cold
     - psrr code=0 range=0
     - psrr_floor_db
     - 18.91
     - at least 10
     - met
   * - ss_cold
     - psrr code=0 range=1
     - psrr_1k_db
     - 66.03
     - at least 45
     - met
   * - ss_cold
     - psrr code=0 range=1
     - psrr_10k_db
     - 62.45
     - at least 45
     - met
   * - ss_cold
     - psrr code=0 range=1
     - psrr_100k_db
     - 44.58
     - at least 30
     - met
   * - ss_cold
     - psrr code=0 range=1
     - psrr_floor_db
     - 18.11
     - at least 10
     - met
   * - ss_cold
     - psrr code=16 range=0
     - psrr_1k_db
     - 69.31
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=0
     - psrr_10k_db
     - 65.15
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=0
     - psrr_100k_db
     - 46.83
     - at least 30
     - met
   * - ss_cold
     - psrr code=16 range=0
     - psrr_floor_db
     - 18.72
     - at least 10
     - met
   * - ss_cold
     - psrr code=16 range=1
     - psrr_1k_db
     - 64.71
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=1
     - psrr_10k_db
     - 61.42
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=1
     - psrr_100k_db
     - 43.75
     - at least 30
     - met
   * - ss_cold
     - psrr code=16 range=1
     - psrr_floor_db
     - 17.73
     - at least 10
     - met
   * - ss_cold
     - psrr code=31 range=0
     - psrr_1k_db
     - 67.96
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=0
     - psrr_10k_db
     - 64.27
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=0
     - psrr_100k_db
     - 46.22
     - at least 30
     - met
   * - ss_cold
     - psrr code=31 range=0
     - psrr_floor_db
     - 18.62
     - at least 10
     - met
   * - ss_cold
     - psrr code=31 range=1
     - psrr_1k_db
     - 63.27
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=1
     - psrr_10k_db
     - 60.37
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=1
     - psrr_100k_db
     - 43.02
     - at least 30
     - met
   * - ss_cold
     - psrr code=31 range=1
     - psrr_floor_db
     - 17.41
     - at least 10
     - met
   * - ss_cold
     - noise code=0
     - vn_uvrms
     - 69.74
     - at most 120
     - met
   * - ss_cold
     - noise code=16
     - vn_uvrms
     - 74.75
     - at most 120
     - met
   * - ss_cold
     - noise code=31
     - vn_uvrms
     - 76.8
     - at most 120
     - met
   * - ss_cold
     - supply_step range=0
     - supply_step_mv
     - 4.077
     - at most 30
     - met
   * - ss_cold
     - supply_step range=1
     - supply_step_mv
     - 5.237
     - at most 30
     - met
   * - ss_cold
     - load range=0
     - load_dc_mv
     - 0.1641
     - at most 1
     - met
   * - ss_cold
     - load range=0
     - load_step_mv
     - 5.264
     - at most 40
     - met
   * - ss_cold
     - load range=0
     - load_settle_us
     - 0.1818
     - at most 2
     - met
   * - ss_cold
     - load range=1
     - load_dc_mv
     - 0.1791
     - at most 1
     - met
   * - ss_cold
     - load range=1
     - load_step_mv
     - 8.039
     - at most 40
     - met
   * - ss_cold
     - load range=1
     - load_settle_us
     - 0.1868
     - at most 2
     - met
   * - ss_cold
     - supply code=31 range=0
     - idd_ua
     - 145.2
     - at most 240
     - met
   * - ss_cold
     - supply code=31 range=1
     - idd_ua
     - 149.2
     - at most 240
     - met
   * - ff_hot_low
     - func
     - vout_1v2_v
     - 1.193
     - 1.164 to 1.236
     - met
   * - ff_hot_low
     - func
     - vout_0v9_v
     - 0.8948
     - 0.873 to 0.927
     - met
   * - ff_hot_low
     - func
     - vout_disabled_v
     - 0.0004212
     - at most 0.01
     - met
   * - ff_hot_low
     - startup range=0
     - t_settle_us
     - 0.03312
     - at most 50
     - met
   * - ff_hot_low
     - startup range=1
     - t_settle_us
     - 0.03747
     - at most 50
     - met
   * - ff_hot_low
     - stab_amp code=0
     - pm_deg
     - 88.78
     - at least 55
     - met
   * - ff_hot_low
     - stab_amp code=16
     - pm_deg
     - 89.04
     - at least 55
     - met
   * - ff_hot_low
     - stab_amp code=31
     - pm_deg
     - 90.25
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=0 range=0
     - pm_deg
     - 64.64
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=0 range=1
     - pm_deg
     - 64.31
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=16 range=0
     - pm_deg
     - 63.93
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=16 range=1
     - pm_deg
     - 63.45
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=31 range=0
     - pm_deg
     - 63.22
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf code=31 range=1
     - pm_deg
     - 62.54
     - at least 55
     - met
   * - ff_hot_low
     - psrr code=0 range=0
     - psrr_1k_db
     - 56.38
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=0 range=0
     - psrr_10k_db
     - 56.26
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=0 range=0
     - psrr_100k_db
     - 50.02
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=0 range=0
     - psrr_floor_db
     - 20.2
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=0 range=1
     - psrr_1k_db
     - 53.71
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=0 range=1
     - psrr_10k_db
     - 53.61
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=0 range=1
     - psrr_100k_db
     - 47.94
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=0 range=1
     - psrr_floor_db
     - 20.88
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=16 range=0
     - psrr_1k_db
     - 53.5
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=0
     - psrr_10k_db
     - 53.42
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=0
     - psrr_100k_db
     - 48.34
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=16 range=0
     - psrr_floor_db
     - 20.6
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=16 range=1
     - psrr_1k_db
     - 50.77
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=1
     - psrr_10k_db
     - 50.7
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=1
     - psrr_100k_db
     - 46.09
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=16 range=1
     - psrr_floor_db
     - 20.96
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=31 range=0
     - psrr_1k_db
     - 49.55
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=0
     - psrr_10k_db
     - 49.5
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=0
     - psrr_100k_db
     - 45.66
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=31 range=0
     - psrr_floor_db
     - 20.96
     - at least 10
     - met
   * - ff_hot_low
     - psrr code=31 range=1
     - psrr_1k_db
     - 46.77
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=1
     - psrr_10k_db
     - 46.72
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=1
     - psrr_100k_db
     - 43.19
     - at least 30
     - met
   * - ff_hot_low
     - psrr code=31 range=1
     - psrr_floor_db
     - 20.79
     - at least 10
     - met
   * - ff_hot_low
     - noise code=0
     - vn_uvrms
     - 89.6
     - at most 120
     - met
   * - ff_hot_low
     - noise code=16
     - vn_uvrms
     - 95.63
     - at most 120
     - met
   * - ff_hot_low
     - noise code=31
     - vn_uvrms
     - 98.21
     - at most 120
     - met
   * - ff_hot_low
     - supply_step range=0
     - supply_step_mv
     - 3.769
     - at most 30
     - met
   * - ff_hot_low
     - supply_step range=1
     - supply_step_mv
     - 4.513
     - at most 30
     - met
   * - ff_hot_low
     - load range=0
     - load_dc_mv
     - 0.7373
     - at most 1
     - met
   * - ff_hot_low
     - load range=0
     - load_step_mv
     - 7.393
     - at most 40
     - met
   * - ff_hot_low
     - load range=0
     - load_settle_us
     - 0.2048
     - at most 2
     - met
   * - ff_hot_low
     - load range=1
     - load_dc_mv
     - 0.5835
     - at most 1
     - met
   * - ff_hot_low
     - load range=1
     - load_step_mv
     - 6.558
     - at most 40
     - met
   * - ff_hot_low
     - load range=1
     - load_settle_us
     - 0.1406
     - at most 2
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
     - 227.2
     - at most 240
     - met
   * - ss_reslow_cold
     - func
     - vout_1v2_v
     - 1.197
     - 1.164 to 1.236
     - met
   * - ss_reslow_cold
     - func
     - vout_0v9_v
     - 0.8981
     - 0.873 to 0.927
     - met
   * - ss_reslow_cold
     - func
     - vout_disabled_v
     - 5.779e-06
     - at most 0.01
     - met
   * - ss_reslow_cold
     - startup range=0
     - t_settle_us
     - 0.3785
     - at most 50
     - met
   * - ss_reslow_cold
     - startup range=1
     - t_settle_us
     - 0.3732
     - at most 50
     - met
   * - ss_reslow_cold
     - stab_amp code=0
     - pm_deg
     - 97.44
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_amp code=16
     - pm_deg
     - 98.16
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_amp code=31
     - pm_deg
     - 99.72
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf code=0 range=0
     - pm_deg
     - 57.19
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf code=0 range=1
     - pm_deg
     - 53.45
     - at least 55
     - missed
   * - ss_reslow_cold
     - stab_buf code=16 range=0
     - pm_deg
     - 55.39
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf code=16 range=1
     - pm_deg
     - 51.14
     - at least 55
     - missed
   * - ss_reslow_cold
     - stab_buf code=31 range=0
     - pm_deg
     - 53.47
     - at least 55
     - missed
   * - ss_reslow_cold
     - stab_buf code=31 range=1
     - pm_deg
     - 48.71
     - at least 55
     - missed
   * - ss_reslow_cold
     - psrr code=0 range=0
     - psrr_1k_db
     - 67.5
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=0 range=0
     - psrr_10k_db
     - 64.72
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=0 range=0
     - psrr_100k_db
     - 47.62
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=0 range=0
     - psrr_floor_db
     - 12.51
     - at least 10
     - met
   * - ss_reslow_cold
     - psrr code=0 range=1
     - psrr_1k_db
     - 58.54
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=0 range=1
     - psrr_10k_db
     - 57.12
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=0 range=1
     - psrr_100k_db
     - 42.33
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=0 range=1
     - psrr_floor_db
     - 8.804
     - at least 10
     - missed
   * - ss_reslow_cold
     - psrr code=16 range=0
     - psrr_1k_db
     - 65.85
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=0
     - psrr_10k_db
     - 63.35
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=0
     - psrr_100k_db
     - 46.54
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=16 range=0
     - psrr_floor_db
     - 11.85
     - at least 10
     - met
   * - ss_reslow_cold
     - psrr code=16 range=1
     - psrr_1k_db
     - 56.72
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=1
     - psrr_10k_db
     - 55.46
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=1
     - psrr_100k_db
     - 41.05
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=16 range=1
     - psrr_floor_db
     - 7.488
     - at least 10
     - missed
   * - ss_reslow_cold
     - psrr code=31 range=0
     - psrr_1k_db
     - 64.08
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=0
     - psrr_10k_db
     - 61.91
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=0
     - psrr_100k_db
     - 45.5
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=31 range=0
     - psrr_floor_db
     - 11.25
     - at least 10
     - met
   * - ss_reslow_cold
     - psrr code=31 range=1
     - psrr_1k_db
     - 54.95
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=1
     - psrr_10k_db
     - 53.84
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=1
     - psrr_100k_db
     - 39.85
     - at least 30
     - met
   * - ss_reslow_cold
     - psrr code=31 range=1
     - psrr_floor_db
     - 6.289
     - at least 10
     - missed
   * - ss_reslow_cold
     - noise code=0
     - vn_uvrms
     - 63.3
     - at most 120
     - met
   * - ss_reslow_cold
     - noise code=16
     - vn_uvrms
     - 67.88
     - at most 120
     - met
   * - ss_reslow_cold
     - noise code=31
     - vn_uvrms
     - 69.91
     - at most 120
     - met
   * - ss_reslow_cold
     - supply_step range=0
     - supply_step_mv
     - 5.77
     - at most 30
     - met
   * - ss_reslow_cold
     - supply_step range=1
     - supply_step_mv
     - 8.733
     - at most 30
     - met
   * - ss_reslow_cold
     - load range=0
     - load_dc_mv
     - 0.1372
     - at most 1
     - met
   * - ss_reslow_cold
     - load range=0
     - load_step_mv
     - 9.614
     - at most 40
     - met
   * - ss_reslow_cold
     - load range=0
     - load_settle_us
     - 0.3427
     - at most 2
     - met
   * - ss_reslow_cold
     - load range=1
     - load_dc_mv
     - 0.2313
     - at most 1
     - met
   * - ss_reslow_cold
     - load range=1
     - load_step_mv
     - 15.66
     - at most 40
     - met
   * - ss_reslow_cold
     - load range=1
     - load_settle_us
     - 0.436
     - at most 2
     - met
   * - ss_reslow_cold
     - supply code=31 range=0
     - idd_ua
     - 193.7
     - at most 240
     - met
   * - ss_reslow_cold
     - supply code=31 range=1
     - idd_ua
     - 199.1
     - at most 240
     - met
   * - ss_reslow_hot
     - func
     - vout_1v2_v
     - 1.197
     - 1.164 to 1.236
     - met
   * - ss_reslow_hot
     - func
     - vout_0v9_v
     - 0.898
     - 0.873 to 0.927
     - met
   * - ss_reslow_hot
     - func
     - vout_disabled_v
     - 3.579e-05
     - at most 0.01
     - met
   * - ss_reslow_hot
     - startup range=0
     - t_settle_us
     - 0.03785
     - at most 50
     - met
   * - ss_reslow_hot
     - startup range=1
     - t_settle_us
     - 0.04494
     - at most 50
     - met
   * - ss_reslow_hot
     - stab_amp code=0
     - pm_deg
     - 88.48
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_amp code=16
     - pm_deg
     - 88.97
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_amp code=31
     - pm_deg
     - 90.05
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=0 range=0
     - pm_deg
     - 65.56
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=0 range=1
     - pm_deg
     - 65.22
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=16 range=0
     - pm_deg
     - 64.81
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=16 range=1
     - pm_deg
     - 64.35
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=31 range=0
     - pm_deg
     - 64.07
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf code=31 range=1
     - pm_deg
     - 63.5
     - at least 55
     - met
   * - ss_reslow_hot
     - psrr code=0 range=0
     - psrr_1k_db
     - 64.29
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=0 range=0
     - psrr_10k_db
     - 63.36
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=0 range=0
     - psrr_100k_db
     - 49.65
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=0 range=0
     - psrr_floor_db
     - 19.91
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=0 range=1
     - psrr_1k_db
     - 61.52
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=0 range=1
     - psrr_10k_db
     - 60.72
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=0 range=1
     - psrr_100k_db
     - 47.56
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=0 range=1
     - psrr_floor_db
     - 20.58
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=16 range=0
     - psrr_1k_db
     - 61.32
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=0
     - psrr_10k_db
     - 60.65
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=0
     - psrr_100k_db
     - 48.34
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=16 range=0
     - psrr_floor_db
     - 20.33
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=16 range=1
     - psrr_1k_db
     - 58.47
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=1
     - psrr_10k_db
     - 57.9
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=1
     - psrr_100k_db
     - 46.13
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=16 range=1
     - psrr_floor_db
     - 20.72
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=31 range=0
     - psrr_1k_db
     - 57.31
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=0
     - psrr_10k_db
     - 56.88
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=0
     - psrr_100k_db
     - 46.38
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=31 range=0
     - psrr_floor_db
     - 20.7
     - at least 10
     - met
   * - ss_reslow_hot
     - psrr code=31 range=1
     - psrr_1k_db
     - 54.41
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=1
     - psrr_10k_db
     - 54.02
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=1
     - psrr_100k_db
     - 44.02
     - at least 30
     - met
   * - ss_reslow_hot
     - psrr code=31 range=1
     - psrr_floor_db
     - 20.63
     - at least 10
     - met
   * - ss_reslow_hot
     - noise code=0
     - vn_uvrms
     - 89.04
     - at most 120
     - met
   * - ss_reslow_hot
     - noise code=16
     - vn_uvrms
     - 95.1
     - at most 120
     - met
   * - ss_reslow_hot
     - noise code=31
     - vn_uvrms
     - 97.75
     - at most 120
     - met
   * - ss_reslow_hot
     - supply_step range=0
     - supply_step_mv
     - 3.974
     - at most 30
     - met
   * - ss_reslow_hot
     - supply_step range=1
     - supply_step_mv
     - 4.777
     - at most 30
     - met
   * - ss_reslow_hot
     - load range=0
     - load_dc_mv
     - 0.2172
     - at most 1
     - met
   * - ss_reslow_hot
     - load range=0
     - load_step_mv
     - 6.154
     - at most 40
     - met
   * - ss_reslow_hot
     - load range=0
     - load_settle_us
     - 0.1931
     - at most 2
     - met
   * - ss_reslow_hot
     - load range=1
     - load_dc_mv
     - 0.2314
     - at most 1
     - met
   * - ss_reslow_hot
     - load range=1
     - load_step_mv
     - 5.766
     - at most 40
     - met
   * - ss_reslow_hot
     - load range=1
     - load_settle_us
     - 0.1358
     - at most 2
     - met
   * - ss_reslow_hot
     - supply code=31 range=0
     - idd_ua
     - 227.4
     - at most 240
     - met
   * - ss_reslow_hot
     - supply code=31 range=1
     - idd_ua
     - 232.3
     - at most 240
     - met
   * - ff_reshigh_cold
     - func
     - vout_1v2_v
     - 1.195
     - 1.164 to 1.236
     - met
   * - ff_reshigh_cold
     - func
     - vout_0v9_v
     - 0.8965
     - 0.873 to 0.927
     - met
   * - ff_reshigh_cold
     - func
     - vout_disabled_v
     - 7.018e-06
     - at most 0.01
     - met
   * - ff_reshigh_cold
     - startup range=0
     - t_settle_us
     - -0.1306
     - at most 50
     - met
   * - ff_reshigh_cold
     - startup range=1
     - t_settle_us
     - -0.1812
     - at most 50
     - met
   * - ff_reshigh_cold
     - stab_amp code=0
     - pm_deg
     - 98.64
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_amp code=16
     - pm_deg
     - 98.58
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_amp code=31
     - pm_deg
     - 99.82
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=0 range=0
     - pm_deg
     - 71.99
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=0 range=1
     - pm_deg
     - 69.67
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=16 range=0
     - pm_deg
     - 71.58
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=16 range=1
     - pm_deg
     - 69.22
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=31 range=0
     - pm_deg
     - 71.21
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf code=31 range=1
     - pm_deg
     - 68.81
     - at least 55
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=0
     - psrr_1k_db
     - 72.22
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=0
     - psrr_10k_db
     - 69.81
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=0
     - psrr_100k_db
     - 52.96
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=0
     - psrr_floor_db
     - 24.29
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=1
     - psrr_1k_db
     - 69.64
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=1
     - psrr_10k_db
     - 67.65
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=1
     - psrr_100k_db
     - 51.35
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=1
     - psrr_floor_db
     - 24.79
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=0
     - psrr_1k_db
     - 71.69
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=0
     - psrr_10k_db
     - 69.36
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=0
     - psrr_100k_db
     - 52.62
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=0
     - psrr_floor_db
     - 24.42
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=1
     - psrr_1k_db
     - 69.12
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=1
     - psrr_10k_db
     - 67.18
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=1
     - psrr_100k_db
     - 50.98
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=1
     - psrr_floor_db
     - 24.89
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=0
     - psrr_1k_db
     - 71.21
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=0
     - psrr_10k_db
     - 69.05
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=0
     - psrr_100k_db
     - 52.61
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=0
     - psrr_floor_db
     - 24.55
     - at least 10
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=1
     - psrr_1k_db
     - 68.63
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=1
     - psrr_10k_db
     - 66.85
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=1
     - psrr_100k_db
     - 50.98
     - at least 30
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=1
     - psrr_floor_db
     - 25
     - at least 10
     - met
   * - ff_reshigh_cold
     - noise code=0
     - vn_uvrms
     - 74.52
     - at most 120
     - met
   * - ff_reshigh_cold
     - noise code=16
     - vn_uvrms
     - 79.6
     - at most 120
     - met
   * - ff_reshigh_cold
     - noise code=31
     - vn_uvrms
     - 81.86
     - at most 120
     - met
   * - ff_reshigh_cold
     - supply_step range=0
     - supply_step_mv
     - 2.951
     - at most 30
     - met
   * - ff_reshigh_cold
     - supply_step range=1
     - supply_step_mv
     - 3.379
     - at most 30
     - met
   * - ff_reshigh_cold
     - load range=0
     - load_dc_mv
     - 0.1709
     - at most 1
     - met
   * - ff_reshigh_cold
     - load range=0
     - load_step_mv
     - 4.727
     - at most 40
     - met
   * - ff_reshigh_cold
     - load range=0
     - load_settle_us
     - 0.1844
     - at most 2
     - met
   * - ff_reshigh_cold
     - load range=1
     - load_dc_mv
     - 0.1769
     - at most 1
     - met
   * - ff_reshigh_cold
     - load range=1
     - load_step_mv
     - 4.534
     - at most 40
     - met
   * - ff_reshigh_cold
     - load range=1
     - load_settle_us
     - 0.1346
     - at most 2
     - met
   * - ff_reshigh_cold
     - supply code=31 range=0
     - idd_ua
     - 143.9
     - at most 240
     - met
   * - ff_reshigh_cold
     - supply code=31 range=1
     - idd_ua
     - 147.9
     - at most 240
     - met
   * - ff_reshigh_hot
     - func
     - vout_1v2_v
     - 1.189
     - 1.164 to 1.236
     - met
   * - ff_reshigh_hot
     - func
     - vout_0v9_v
     - 0.8919
     - 0.873 to 0.927
     - met
   * - ff_reshigh_hot
     - func
     - vout_disabled_v
     - 0.0003929
     - at most 0.01
     - met
   * - ff_reshigh_hot
     - startup range=0
     - t_settle_us
     - -0.2746
     - at most 50
     - met
   * - ff_reshigh_hot
     - startup range=1
     - t_settle_us
     - -0.2846
     - at most 50
     - met
   * - ff_reshigh_hot
     - stab_amp code=0
     - pm_deg
     - 93.02
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_amp code=16
     - pm_deg
     - 93.28
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_amp code=31
     - pm_deg
     - 94.35
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=0 range=0
     - pm_deg
     - 73.31
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=0 range=1
     - pm_deg
     - 72.16
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=16 range=0
     - pm_deg
     - 72.61
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=16 range=1
     - pm_deg
     - 71.4
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=31 range=0
     - pm_deg
     - 71.9
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf code=31 range=1
     - pm_deg
     - 70.6
     - at least 55
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=0
     - psrr_1k_db
     - 59.74
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=0
     - psrr_10k_db
     - 59.47
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=0
     - psrr_100k_db
     - 49.8
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=0
     - psrr_floor_db
     - 18.47
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=1
     - psrr_1k_db
     - 57.26
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=1
     - psrr_10k_db
     - 57.05
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=1
     - psrr_100k_db
     - 48.04
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=1
     - psrr_floor_db
     - 19.98
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=0
     - psrr_1k_db
     - 59.45
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=0
     - psrr_10k_db
     - 59.18
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=0
     - psrr_100k_db
     - 49.61
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=0
     - psrr_floor_db
     - 19.14
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=1
     - psrr_1k_db
     - 56.96
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=1
     - psrr_10k_db
     - 56.75
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=1
     - psrr_100k_db
     - 47.84
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=1
     - psrr_floor_db
     - 20.51
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=0
     - psrr_1k_db
     - 59.08
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=0
     - psrr_10k_db
     - 58.83
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=0
     - psrr_100k_db
     - 49.61
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=0
     - psrr_floor_db
     - 19.68
     - at least 10
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=1
     - psrr_1k_db
     - 56.57
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=1
     - psrr_10k_db
     - 56.37
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=1
     - psrr_100k_db
     - 47.84
     - at least 30
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=1
     - psrr_floor_db
     - 20.94
     - at least 10
     - met
   * - ff_reshigh_hot
     - noise code=0
     - vn_uvrms
     - 97.79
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
     - 107.1
     - at most 120
     - met, under 15 % margin
   * - ff_reshigh_hot
     - supply_step range=0
     - supply_step_mv
     - 2.882
     - at most 30
     - met
   * - ff_reshigh_hot
     - supply_step range=1
     - supply_step_mv
     - 3.327
     - at most 30
     - met
   * - ff_reshigh_hot
     - load range=0
     - load_dc_mv
     - 3.163
     - at most 1
     - missed
   * - ff_reshigh_hot
     - load range=0
     - load_step_mv
     - 14.84
     - at most 40
     - met
   * - ff_reshigh_hot
     - load range=0
     - load_settle_us
     - 0.222
     - at most 2
     - met
   * - ff_reshigh_hot
     - load range=1
     - load_dc_mv
     - 1.387
     - at most 1
     - missed
   * - ff_reshigh_hot
     - load range=1
     - load_step_mv
     - 9.933
     - at most 40
     - met
   * - ff_reshigh_hot
     - load range=1
     - load_settle_us
     - 0.1847
     - at most 2
     - met
   * - ff_reshigh_hot
     - supply code=31 range=0
     - idd_ua
     - 168.4
     - at most 240
     - met
   * - ff_reshigh_hot
     - supply code=31 range=1
     - idd_ua
     - 172
     - at most 240
     - met
   * - fs_hot_low
     - psrr code=0 range=0
     - psrr_1k_db
     - 50.6
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=0 range=0
     - psrr_10k_db
     - 50.57
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=0 range=0
     - psrr_100k_db
     - 47.8
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=0 range=0
     - psrr_floor_db
     - 19.36
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=0 range=1
     - psrr_1k_db
     - 47.97
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=0 range=1
     - psrr_10k_db
     - 47.95
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=0 range=1
     - psrr_100k_db
     - 45.52
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=0 range=1
     - psrr_floor_db
     - 20.09
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=16 range=0
     - psrr_1k_db
     - 47.67
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=16 range=0
     - psrr_10k_db
     - 47.64
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=16 range=0
     - psrr_100k_db
     - 45.55
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=16 range=0
     - psrr_floor_db
     - 19.81
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=16 range=1
     - psrr_1k_db
     - 44.98
     - at least 45
     - missed
   * - fs_hot_low
     - psrr code=16 range=1
     - psrr_10k_db
     - 44.96
     - at least 45
     - missed
   * - fs_hot_low
     - psrr code=16 range=1
     - psrr_100k_db
     - 43.1
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=16 range=1
     - psrr_floor_db
     - 20.19
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=31 range=0
     - psrr_1k_db
     - 43.69
     - at least 45
     - missed
   * - fs_hot_low
     - psrr code=31 range=0
     - psrr_10k_db
     - 43.67
     - at least 45
     - missed
   * - fs_hot_low
     - psrr code=31 range=0
     - psrr_100k_db
     - 42.16
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=31 range=0
     - psrr_floor_db
     - 20.23
     - at least 10
     - met
   * - fs_hot_low
     - psrr code=31 range=1
     - psrr_1k_db
     - 40.95
     - at least 45
     - missed
   * - fs_hot_low
     - psrr code=31 range=1
     - psrr_10k_db
     - 40.94
     - at least 45
     - missed
   * - fs_hot_low
     - psrr code=31 range=1
     - psrr_100k_db
     - 39.54
     - at least 30
     - met
   * - fs_hot_low
     - psrr code=31 range=1
     - psrr_floor_db
     - 20.01
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=0 range=0
     - psrr_1k_db
     - 65.66
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=0
     - psrr_10k_db
     - 64.52
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=0
     - psrr_100k_db
     - 50.11
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=0 range=0
     - psrr_floor_db
     - 20.82
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=0 range=1
     - psrr_1k_db
     - 62.85
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=1
     - psrr_10k_db
     - 61.9
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=1
     - psrr_100k_db
     - 48.06
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=0 range=1
     - psrr_floor_db
     - 21.39
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=16 range=0
     - psrr_1k_db
     - 62.92
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=0
     - psrr_10k_db
     - 62.1
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=0
     - psrr_100k_db
     - 49
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=16 range=0
     - psrr_floor_db
     - 21.14
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=16 range=1
     - psrr_1k_db
     - 60.04
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=1
     - psrr_10k_db
     - 59.34
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=1
     - psrr_100k_db
     - 46.85
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=16 range=1
     - psrr_floor_db
     - 21.48
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=31 range=0
     - psrr_1k_db
     - 59.24
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=0
     - psrr_10k_db
     - 58.71
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=0
     - psrr_100k_db
     - 47.4
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=31 range=0
     - psrr_floor_db
     - 21.41
     - at least 10
     - met
   * - sf_hot_low
     - psrr code=31 range=1
     - psrr_1k_db
     - 56.28
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=1
     - psrr_10k_db
     - 55.82
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=1
     - psrr_100k_db
     - 45.11
     - at least 30
     - met
   * - sf_hot_low
     - psrr code=31 range=1
     - psrr_floor_db
     - 21.37
     - at least 10
     - met

Summary
-------

15 figures missed their limit and 0 runs failed.

- stab_buf at ss_reslow_cold code=0 range=1: pm_deg = 53.453
- stab_buf at ss_reslow_cold code=16 range=1: pm_deg = 51.137
- stab_buf at ss_reslow_cold code=31 range=0: pm_deg = 53.465
- stab_buf at ss_reslow_cold code=31 range=1: pm_deg = 48.714
- psrr at ss_reslow_cold code=0 range=1: psrr_floor_db = 8.8039
- psrr at ss_reslow_cold code=16 range=1: psrr_floor_db = 7.4881
- psrr at ss_reslow_cold code=31 range=1: psrr_floor_db = 6.289
- load at ff_reshigh_hot range=0: load_dc_mv = 3.1634
- load at ff_reshigh_hot range=1: load_dc_mv = 1.3867
- psrr at fs_hot_low code=16 range=1: psrr_1k_db = 44.977
- psrr at fs_hot_low code=16 range=1: psrr_10k_db = 44.957
- psrr at fs_hot_low code=31 range=0: psrr_1k_db = 43.69
- psrr at fs_hot_low code=31 range=0: psrr_10k_db = 43.673
- psrr at fs_hot_low code=31 range=1: psrr_1k_db = 40.951
- psrr at fs_hot_low code=31 range=1: psrr_10k_db = 40.936

Crossings
=========

Each block's shortest bench is run once at the crossings of the
specification's ranges, outside CI, by ``make crossings``, which calls
``scripts/crossings.py`` on the configuration ``review/crossings.toml``. The pnp array,
the core resistors and the error amplifier are simulated from their
extracted layouts (capacitance only), the start-up and the buffer from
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
     - 1.198
     - 1.164 to 1.236
     - met
   * - ss_cold
     - func
     - vout_0v9_v
     - 0.8983
     - 0.873 to 0.927
     - met
   * - ss_cold
     - func
     - vout_disabled_v
     - 5.559e-08
     - at most 0.01
     - met
   * - ss_cold
     - startup range=0
     - t_settle_us
     - 0.7726
     - at most 50
     - met
   * - ss_cold
     - startup range=1
     - t_settle_us
     - 0.7836
     - at most 50
     - met
   * - ss_cold
     - stab_amp code=0
     - pm_deg
     - 93.94
     - at least 55
     - met
   * - ss_cold
     - stab_amp code=16
     - pm_deg
     - 89.21
     - at least 55
     - met
   * - ss_cold
     - stab_amp code=31
     - pm_deg
     - 93.48
     - at least 55
     - met
   * - ss_cold
     - stab_buf range=0
     - pm_deg
     - 87.64
     - at least 55
     - met
   * - ss_cold
     - stab_buf range=1
     - pm_deg
     - 80.34
     - at least 55
     - met
   * - ss_cold
     - psrr code=0 range=0
     - psrr_1k_db
     - 58.62
     - at least 45
     - met
   * - ss_cold
     - psrr code=0 range=1
     - psrr_1k_db
     - 56.01
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=0
     - psrr_1k_db
     - 60.04
     - at least 45
     - met
   * - ss_cold
     - psrr code=16 range=1
     - psrr_1k_db
     - 57.33
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=0
     - psrr_1k_db
     - 60.05
     - at least 45
     - met
   * - ss_cold
     - psrr code=31 range=1
     - psrr_1k_db
     - 57.29
     - at least 45
     - met
   * - ss_cold
     - noise code=0
     - vn_uvrms
     - 70.61
     - at most 120
     - met
   * - ss_cold
     - noise code=16
     - vn_uvrms
     - 75.25
     - at most 120
     - met
   * - ss_cold
     - noise code=31
     - vn_uvrms
     - 76.89
     - at most 120
     - met
   * - ff_hot_low
     - func
     - vout_1v2_v
     - 1.202
     - 1.164 to 1.236
     - met
   * - ff_hot_low
     - func
     - vout_0v9_v
     - 0.9014
     - 0.873 to 0.927
     - met
   * - ff_hot_low
     - func
     - vout_disabled_v
     - 0.0007914
     - at most 0.01
     - met
   * - ff_hot_low
     - startup range=0
     - t_settle_us
     - 0.1478
     - at most 50
     - met
   * - ff_hot_low
     - startup range=1
     - t_settle_us
     - 0.2935
     - at most 50
     - met
   * - ff_hot_low
     - stab_amp code=0
     - pm_deg
     - 81.52
     - at least 55
     - met
   * - ff_hot_low
     - stab_amp code=16
     - pm_deg
     - 74.38
     - at least 55
     - met
   * - ff_hot_low
     - stab_amp code=31
     - pm_deg
     - 80.11
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf range=0
     - pm_deg
     - 73.34
     - at least 55
     - met
   * - ff_hot_low
     - stab_buf range=1
     - pm_deg
     - 67.65
     - at least 55
     - met
   * - ff_hot_low
     - psrr code=0 range=0
     - psrr_1k_db
     - 59.53
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=0 range=1
     - psrr_1k_db
     - 56.15
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=0
     - psrr_1k_db
     - 59.49
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=16 range=1
     - psrr_1k_db
     - 55.21
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=0
     - psrr_1k_db
     - 58.3
     - at least 45
     - met
   * - ff_hot_low
     - psrr code=31 range=1
     - psrr_1k_db
     - 52.76
     - at least 45
     - met
   * - ff_hot_low
     - noise code=0
     - vn_uvrms
     - 82.95
     - at most 120
     - met
   * - ff_hot_low
     - noise code=16
     - vn_uvrms
     - 88.67
     - at most 120
     - met
   * - ff_hot_low
     - noise code=31
     - vn_uvrms
     - 90.73
     - at most 120
     - met
   * - ss_reslow_cold
     - func
     - vout_1v2_v
     - 1.199
     - 1.164 to 1.236
     - met
   * - ss_reslow_cold
     - func
     - vout_0v9_v
     - 0.8992
     - 0.873 to 0.927
     - met
   * - ss_reslow_cold
     - func
     - vout_disabled_v
     - 6.234e-08
     - at most 0.01
     - met
   * - ss_reslow_cold
     - startup range=0
     - t_settle_us
     - 0.1529
     - at most 50
     - met
   * - ss_reslow_cold
     - startup range=1
     - t_settle_us
     - 0.1641
     - at most 50
     - met
   * - ss_reslow_cold
     - stab_amp code=0
     - pm_deg
     - 81.3
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_amp code=16
     - pm_deg
     - 74.26
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_amp code=31
     - pm_deg
     - 80.16
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf range=0
     - pm_deg
     - 75.83
     - at least 55
     - met
   * - ss_reslow_cold
     - stab_buf range=1
     - pm_deg
     - 70.51
     - at least 55
     - met
   * - ss_reslow_cold
     - psrr code=0 range=0
     - psrr_1k_db
     - 63.26
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=0 range=1
     - psrr_1k_db
     - 60.35
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=0
     - psrr_1k_db
     - 64.9
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=16 range=1
     - psrr_1k_db
     - 61.69
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=0
     - psrr_1k_db
     - 64.9
     - at least 45
     - met
   * - ss_reslow_cold
     - psrr code=31 range=1
     - psrr_1k_db
     - 61.53
     - at least 45
     - met
   * - ss_reslow_cold
     - noise code=0
     - vn_uvrms
     - 64.25
     - at most 120
     - met
   * - ss_reslow_cold
     - noise code=16
     - vn_uvrms
     - 68.47
     - at most 120
     - met
   * - ss_reslow_cold
     - noise code=31
     - vn_uvrms
     - 70.17
     - at most 120
     - met
   * - ss_reslow_hot
     - func
     - vout_1v2_v
     - 1.201
     - 1.164 to 1.236
     - met
   * - ss_reslow_hot
     - func
     - vout_0v9_v
     - 0.9008
     - 0.873 to 0.927
     - met
   * - ss_reslow_hot
     - func
     - vout_disabled_v
     - 3.364e-05
     - at most 0.01
     - met
   * - ss_reslow_hot
     - startup range=0
     - t_settle_us
     - 0.2558
     - at most 50
     - met
   * - ss_reslow_hot
     - startup range=1
     - t_settle_us
     - 0.3135
     - at most 50
     - met
   * - ss_reslow_hot
     - stab_amp code=0
     - pm_deg
     - 82.56
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_amp code=16
     - pm_deg
     - 75.22
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_amp code=31
     - pm_deg
     - 80.25
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf range=0
     - pm_deg
     - 73.39
     - at least 55
     - met
   * - ss_reslow_hot
     - stab_buf range=1
     - pm_deg
     - 67.75
     - at least 55
     - met
   * - ss_reslow_hot
     - psrr code=0 range=0
     - psrr_1k_db
     - 62.77
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=0 range=1
     - psrr_1k_db
     - 59.63
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=0
     - psrr_1k_db
     - 63.67
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=16 range=1
     - psrr_1k_db
     - 59.66
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=0
     - psrr_1k_db
     - 62.53
     - at least 45
     - met
   * - ss_reslow_hot
     - psrr code=31 range=1
     - psrr_1k_db
     - 57.47
     - at least 45
     - met
   * - ss_reslow_hot
     - noise code=0
     - vn_uvrms
     - 81.5
     - at most 120
     - met
   * - ss_reslow_hot
     - noise code=16
     - vn_uvrms
     - 87.26
     - at most 120
     - met
   * - ss_reslow_hot
     - noise code=31
     - vn_uvrms
     - 89.35
     - at most 120
     - met
   * - ff_reshigh_cold
     - func
     - vout_1v2_v
     - 1.197
     - 1.164 to 1.236
     - met
   * - ff_reshigh_cold
     - func
     - vout_0v9_v
     - 0.8981
     - 0.873 to 0.927
     - met
   * - ff_reshigh_cold
     - func
     - vout_disabled_v
     - 4.44e-08
     - at most 0.01
     - met
   * - ff_reshigh_cold
     - startup range=0
     - t_settle_us
     - 0.9582
     - at most 50
     - met
   * - ff_reshigh_cold
     - startup range=1
     - t_settle_us
     - 0.9698
     - at most 50
     - met
   * - ff_reshigh_cold
     - stab_amp code=0
     - pm_deg
     - 94.27
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_amp code=16
     - pm_deg
     - 89.85
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_amp code=31
     - pm_deg
     - 94.34
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf range=0
     - pm_deg
     - 87.71
     - at least 55
     - met
   * - ff_reshigh_cold
     - stab_buf range=1
     - pm_deg
     - 80.35
     - at least 55
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=0
     - psrr_1k_db
     - 58.14
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=0 range=1
     - psrr_1k_db
     - 55.64
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=0
     - psrr_1k_db
     - 59.35
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=16 range=1
     - psrr_1k_db
     - 56.83
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=0
     - psrr_1k_db
     - 59.3
     - at least 45
     - met
   * - ff_reshigh_cold
     - psrr code=31 range=1
     - psrr_1k_db
     - 56.77
     - at least 45
     - met
   * - ff_reshigh_cold
     - noise code=0
     - vn_uvrms
     - 74.05
     - at most 120
     - met
   * - ff_reshigh_cold
     - noise code=16
     - vn_uvrms
     - 78.79
     - at most 120
     - met
   * - ff_reshigh_cold
     - noise code=31
     - vn_uvrms
     - 80.65
     - at most 120
     - met
   * - ff_reshigh_hot
     - func
     - vout_1v2_v
     - 1.198
     - 1.164 to 1.236
     - met
   * - ff_reshigh_hot
     - func
     - vout_0v9_v
     - 0.8985
     - 0.873 to 0.927
     - met
   * - ff_reshigh_hot
     - func
     - vout_disabled_v
     - 0.0007218
     - at most 0.01
     - met
   * - ff_reshigh_hot
     - startup range=0
     - t_settle_us
     - 0.9467
     - at most 50
     - met
   * - ff_reshigh_hot
     - startup range=1
     - t_settle_us
     - 0.9514
     - at most 50
     - met
   * - ff_reshigh_hot
     - stab_amp code=0
     - pm_deg
     - 95.18
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_amp code=16
     - pm_deg
     - 90.56
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_amp code=31
     - pm_deg
     - 95.1
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf range=0
     - pm_deg
     - 85.84
     - at least 55
     - met
   * - ff_reshigh_hot
     - stab_buf range=1
     - pm_deg
     - 78.54
     - at least 55
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=0
     - psrr_1k_db
     - 57.01
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=0 range=1
     - psrr_1k_db
     - 54.53
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=0
     - psrr_1k_db
     - 57.81
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=16 range=1
     - psrr_1k_db
     - 55.31
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=0
     - psrr_1k_db
     - 57.67
     - at least 45
     - met
   * - ff_reshigh_hot
     - psrr code=31 range=1
     - psrr_1k_db
     - 55.13
     - at least 45
     - met
   * - ff_reshigh_hot
     - noise code=0
     - vn_uvrms
     - 90.28
     - at most 120
     - met
   * - ff_reshigh_hot
     - noise code=16
     - vn_uvrms
     - 96.53
     - at most 120
     - met
   * - ff_reshigh_hot
     - noise code=31
     - vn_uvrms
     - 98.54
     - at most 120
     - met
   * - fs_hot_low
     - psrr code=0 range=0
     - psrr_1k_db
     - 54.17
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=0 range=1
     - psrr_1k_db
     - 50.86
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=16 range=0
     - psrr_1k_db
     - 52.76
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=16 range=1
     - psrr_1k_db
     - 48.8
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=31 range=0
     - psrr_1k_db
     - 50.18
     - at least 45
     - met
   * - fs_hot_low
     - psrr code=31 range=1
     - psrr_1k_db
     - 45.41
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=0
     - psrr_1k_db
     - 63.97
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=0 range=1
     - psrr_1k_db
     - 60.91
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=0
     - psrr_1k_db
     - 66.1
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=16 range=1
     - psrr_1k_db
     - 62.12
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=0
     - psrr_1k_db
     - 66.32
     - at least 45
     - met
   * - sf_hot_low
     - psrr code=31 range=1
     - psrr_1k_db
     - 61.16
     - at least 45
     - met

Summary
-------

0 figures missed their limit and 0 runs failed.

Crossings
=========

Each block's shortest bench runs once at the corners where transistors,
passives, supply and temperature part ways, outside CI. The configuration is
sweeps/crossings.toml, run by ``make crossings``, and it holds the channel's own
limits at every crossing. The figures below come from ``make crossings`` on
the tree of commit 97cf7f7, whose verdict was SIGNOFF FAIL with 7 of 8 rows
met (446 s for the spec check on 8 cores, shared with other runs): the
follower margin of tia_opamp misses its 60 deg at the three fast crossings,
as it does at ff_hot in CI. Later commits change no bench or block that the
crossings run. Every block bench now biases its op-amp from the bias block at
the crossing, as in CI.

tia_opamp is simulated from its extracted layout, and bias, diffamp and
range_network from their schematics. The range network is a copy of its
schematic with every Rf unit's body length scaled by the corner's ``rftc``,
because ngspice drops the kit's temperature coefficient of res_xhigh_po and
keeps the kit's sheet resistance over a corner parameter. The copy carries no
extracted capacitance, so its Cf reads about 6 % below the drawn one (0.505 pF
against 0.537 pF for the 10 Mohm range at the slow corner), and bw_10m reads
high by about that much against the extracted channel (27.99 kHz here,
26.32 kHz in CI at ss_cold).

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Rf factor
   * - slow
     - ss
     - 3.0 V
     - 0 C
     - high
     - 1
   * - fast_low_supply
     - ff
     - 3.0 V
     - 70 C
     - low
     - 1
   * - slow_mos_low_rc_hot
     - ss
     - 3.0 V
     - 70 C
     - low
     - 1
   * - fast_mos_high_rc_cold
     - ff
     - 3.6 V
     - 0 C
     - high
     - 1
   * - slow_rf_tc
     - ss
     - 3.0 V
     - 0 C
     - high
     - 1.067
   * - fast_rf_tc
     - ff
     - 3.6 V
     - 70 C
     - low
     - 0.901

Results
-------

Phase margin is the lowest of the 36 points (both ranges, 4 and 10 pF, nine
vclamp values); the tia GBW and follower margin are the lowest over the
common mode in 0.1 V steps with the handover's centre.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rf10 (Mohm)
     - bw_10m (kHz)
     - bw_1m (kHz)
     - Phase margin (deg)
     - tia GBW (MHz)
     - Follower margin (deg)
     - diffamp margin (deg)
     - tia bias (uA)
     - Switch leakage (pA)
   * - slow
     - 11.50
     - 27.99
     - 277.1
     - 71.6
     - 15.97
     - 68.8
     - 76.5
     - 7.38
     - 0.003
   * - fast_low_supply
     - 8.50
     - 48.22
     - 509.2
     - 68.0
     - 29.67
     - 54.4
     - 62.2
     - 14.69
     - 0.389
   * - slow_mos_low_rc_hot
     - 8.50
     - 48.18
     - 505.0
     - 68.9
     - 30.76
     - 55.8
     - 62.6
     - 15.28
     - 0.259
   * - fast_mos_high_rc_cold
     - 11.50
     - 28.00
     - 278.3
     - 71.5
     - 15.74
     - 70.3
     - 75.9
     - 7.38
     - 0.004
   * - slow_rf_tc
     - 12.27
     - 26.37
     - 258.4
     - 72.5
     - 15.97
     - 68.8
     - 76.5
     - 7.38
     - 0.002
   * - fast_rf_tc
     - 7.66
     - 53.17
     - 570.9
     - 66.7
     - 30.29
     - 54.2
     - 61.9
     - 15.00
     - 0.396
   * - limit
     -
     - at least 20
     - at least 200
     - at least 55
     - at least 15
     - at least 60
     - at least 55
     - 5 to 20
     - at most 1

No block stopped working at a crossing. tia_opamp's follower margin misses
its 60 deg at fast_low_supply (54.4 deg), slow_mos_low_rc_hot (55.8 deg) and
fast_rf_tc (54.2 deg), where the bias block gives it 14.7 to 15.3 uA; it is
the same miss as tia_follower_margin at ff_hot in CI and stands on the
pending list for the next revision of tia_opamp and the bias block, so no
row of its own was added. tia_gbw is lowest at fast_mos_high_rc_cold
(15.74 MHz), where the MIM Miller capacitors are high and the bias block
gives 7.4 uA. With the drawn Cf, bw_10m at slow_rf_tc is estimated at
24.8 kHz (26.37 kHz scaled by 0.505/0.537), above its limit.

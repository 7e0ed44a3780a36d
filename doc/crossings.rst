Crossings
=========

Each block's shortest bench runs once at the corners where transistors,
passives, supply and temperature part ways, outside CI. The configuration is
sweeps/crossings.toml, run by ``make crossings``, and it holds the channel's own
limits at every crossing. The figures below come from ``make crossings`` on
the tree of commit 1dfda9c, whose verdict was SIGNOFF PASS with 8 of 8 rows met
(176 s on 8 cores).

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
vclamp values).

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
     - 279.9
     - 72.0
     - 21.08
     - 67.6
     - 73.0
     - 7.38
     - 0.003
   * - fast_low_supply
     - 8.50
     - 48.16
     - 514.2
     - 69.0
     - 20.37
     - 64.2
     - 62.9
     - 14.69
     - 0.389
   * - slow_mos_low_rc_hot
     - 8.50
     - 48.10
     - 507.6
     - 69.7
     - 20.60
     - 65.4
     - 63.0
     - 15.28
     - 0.258
   * - fast_mos_high_rc_cold
     - 11.50
     - 27.99
     - 280.0
     - 71.8
     - 21.10
     - 65.7
     - 72.7
     - 7.38
     - 0.004
   * - slow_rf_tc
     - 12.27
     - 26.37
     - 260.8
     - 73.0
     - 21.08
     - 67.6
     - 73.0
     - 7.38
     - 0.002
   * - fast_rf_tc
     - 7.66
     - 53.17
     - 584.0
     - 66.8
     - 20.59
     - 62.9
     - 62.6
     - 15.00
     - 0.395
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

No block stopped working and no row was missed at a crossing, so no crossing
became a row of its own. With the drawn Cf, bw_10m at slow_rf_tc is estimated
at 24.8 kHz (26.37 kHz scaled by 0.505/0.537), above its limit. The lowest
margin is the follower margin of tia_opamp at fast_rf_tc, 2.9 deg above its
limit; it is the same figure as at ff_hot in CI, because the coefficient moves
only Rf.

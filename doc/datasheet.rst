doupatch
========

doupatch is one voltage-clamp channel of a multi-well planar patch-clamp
chip, delivered as transistor-level IP in SKY130 on g5v0d10v5 devices. It
holds the electrode pin ``in`` at the command potential ``vclamp`` and turns
the whole-cell current into a voltage on a reference level,

    vout - vref = iin Rf      (iin flows into the pin ``in``)

with Rf = 10 Mohm or 1 Mohm selected by the ``rng`` pin. It runs from 3.0 V to
3.6 V over 0 C to 70 C and reaches 3.37 pA rms input noise from 1 Hz to
5 kHz on the 10 Mohm range at the typical corner (extracted core, run R4
below).

A transimpedance amplifier (TIA) holds ``in`` at ``vclamp`` through the
selected feedback resistor. Its op-amp has complementary input pairs in weak
inversion, and a current switch steers the PMOS tail current into the NMOS
tail once the common mode passes a reference that tracks the NMOS threshold.
The switch's mirror ratio is set from the slope factors of the pair devices,
which keeps the summed gm flat over the whole command range. A difference
amplifier removes the command from the TIA output, so the output carries the
cell current alone.

::

    vclamp ────────────────┬─────────────────────────────────┐
                           │ inp                             │ vclamp
    in ──●──────── inn ─[tia_opamp]─ out ──● tia_out ──[diffamp]── out
         │                     │ ibias     │              │ vref │ ibias
         └── in [range_network] out ───────┘              │      │
                    │ rng                      vref ──────┘      │
    rng ────────────┘                                            │
             [bias] ── ibias_tia ──> tia_opamp, ibias_da ────────┘

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V
   * - in
     - analog in
     - electrode, held at vclamp
   * - vclamp
     - analog in
     - command potential, 0.3 V to vdd - 0.3 V
   * - vref
     - analog in
     - output reference, vdd/2
   * - rng
     - digital in
     - low selects 10 Mohm, high selects 1 Mohm
   * - out
     - analog out
     - vref + iin Rf

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdd
     - 3.0 V to 3.6 V, ramps of 1 us to 1 ms
   * - temperature
     - 0 C to 70 C
   * - vclamp
     - 0.3 V to vdd - 0.3 V, from a source of 1 kohm or less
   * - vref
     - vdd/2, from a source of 100 ohm or less
   * - rng
     - CMOS levels, 0 or vdd
   * - electrode capacitance on ``in``
     - 4 pF typical, stable to 10 pF
   * - load on ``out``
     - 20 pF

Every figure below was simulated with these sources and loads around the
channel. The process corners are tt (3.3 V, 27 C), ss_cold (slow transistors,
resistors and capacitors high, 3.0 V, 0 C) and ff_hot (fast transistors,
resistors and capacitors low, 3.6 V, 70 C).

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Corner (range)
     - Margin
     - Source
   * - noise
     - input noise, 10 Mohm, 1 Hz to 5 kHz, 4 pF
     - at most 6 pA
     - 3.93 pA
     - ff_hot (2.98 to 3.93)
     - 2.07 pA
     - extracted
   * - noise_typ
     - input noise at tt (stretch)
     - at most 4 pA
     - 3.37 pA
     - tt
     - 0.63 pA
     - extracted
   * - bw_10m
     - -3 dB bandwidth, 10 Mohm, 4 pF
     - at least 20 kHz
     - 26.3 kHz
     - ss_cold (26.3 to 44.6)
     - 6.3 kHz
     - extracted
   * - bw_1m
     - -3 dB bandwidth, 1 Mohm, 4 pF
     - at least 200 kHz
     - 263 kHz
     - ss_cold (263 to 473)
     - 63 kHz
     - extracted
   * - phase_margin
     - loop phase margin, both ranges, 4 and 10 pF, vclamp 0.3 V to vdd - 0.3 V
     - at least 55 deg
     - 70.6 deg
     - ff_hot, 1 Mohm, 10 pF (70.6 to 89.6)
     - 15.6 deg
     - extracted
   * - gm_flatness
     - input-pair gm deviation over common mode
     - at most 20 %
     - 4.45 %
     - tt (4.17 to 4.45)
     - 15.5 %
     - extracted tia_opamp
   * - gm_flatness_mismatch
     - the same, ten mismatch samples at tt
     - at most 20 %
     - 4.95 %
     - tt sample 2 (4.08 to 4.95)
     - 15.0 %
     - extracted tia_opamp
   * - input_bias
     - input bias at 70 C with switch leakage, both ranges
     - at most 5 pA
     - 0.214 pA
     - ff_hot (0.201 to 0.214)
     - 4.79 pA
     - extracted range_network and tia_opamp
   * - input_bias_loop
     - input bias at 70 C in the closed loop, 10 Mohm, vclamp at vref
     - at most 5 pA
     - 0.194 pA
     - ff_hot (0.194 to 0.194)
     - 4.81 pA
     - extracted
   * - supply_current
     - supply current, idle
     - at most 850 uA
     - 649 uA
     - tt
     - 201 uA
     - extracted
   * - cell_cm_typ
     - model-cell Cm, 10 Mohm, with and without leak, ten samples
     - 20.9 to 23.1 pF
     - 22.18 pF
     - tt sample 2 (21.96 to 22.18)
     - 0.92 pF
     - extracted
   * - cell_cm
     - model-cell Cm at every corner
     - 15.4 to 28.6 pF
     - 25.34 pF
     - ss_cold (18.70 to 25.34)
     - 3.26 pF
     - extracted
   * - startup
     - settling after a 1 us and a 1 ms supply ramp
     - at most 500 us
     - 109 us
     - ss_cold (52 to 109)
     - 391 us
     - extracted
   * - diffamp_margin
     - difference amplifier phase margin
     - at least 55 deg
     - 62.6 deg
     - ff_hot (62.6 to 73.0)
     - 7.6 deg
     - schematic
   * - model_bw
     - model 10 Mohm bandwidth against the transistors, three commands
     - at most 10 %
     - 1.29 %
     - ss_cold (0.79 to 1.29)
     - 8.7 %
     - model against extracted
   * - nonlinearity
     - nonlinearity over +-100 nA, 10 Mohm (stretch)
     - at most 0.1 %
     - 0.022 %
     - ss_cold (0.012 to 0.022)
     - 0.078 %
     - extracted
   * - offset_sigma
     - untrimmed output offset, mismatch sigma (stretch)
     - reported
     - 2.98 mV
     - tt, 20 samples
     -
     - extracted
   * - range_ratio_sigma
     - range ratio, relative mismatch sigma (stretch)
     - reported
     - 0.31 %
     - tt, 20 samples
     -
     - extracted
   * - rf_10m_typ
     - 10 Mohm Rf, range_network alone
     - 9.9 to 10.1 Mohm
     - 10.001 Mohm
     - tt
     - 0.099 Mohm
     - extracted range_network
   * - rf_1m_typ
     - 1 Mohm Rf, range_network alone
     - 0.99 to 1.01 Mohm
     - 0.99999 Mohm
     - tt
     - 0.0100 Mohm
     - extracted range_network
   * - switch_leak
     - unselected-range current at 70 C, range_network alone
     - at most 1 pA
     - 0.395 pA
     - ff_hot (0.258 to 0.395)
     - 0.605 pA
     - extracted range_network
   * - tia_gbw
     - tia_opamp GBW, lowest over common mode
     - at least 15 MHz
     - 20.6 MHz
     - ff_hot (20.6 to 21.4)
     - 5.6 MHz
     - extracted tia_opamp
   * - tia_gbw_hot
     - tia_opamp GBW at ff_hot
     - at least 20 MHz
     - 20.6 MHz
     - ff_hot
     - 0.59 MHz
     - extracted tia_opamp
   * - tia_follower_margin
     - tia_opamp follower margin into 5 pF
     - at least 60 deg
     - 62.9 deg
     - ff_hot (62.9 to 67.6)
     - 2.9 deg
     - extracted tia_opamp
   * - diffamp_noise
     - diffamp noise against sqrt(6 4kTR + 9 en^2), 20 to 100 kHz
     - at most 5 %
     - 0.13 %
     - ss_cold (0.02 to 0.13)
     - 4.87 %
     - schematic
   * - model_bw_10m
     - the model's own 10 Mohm bandwidth
     - at least 20 kHz
     - 26.1 kHz
     - ss_cold (26.1 to 44.8)
     - 6.1 kHz
     - model

The Source column says what was simulated. "Extracted" means that tia_opamp
and range_network are simulated from their extracted layouts (capacitance
only) and bias and diffamp from their schematics, with the channel's two wire
estimates between the blocks. "Schematic" means the block's schematic with
junction areas and estimated wire loads. "Model" means model/doupatch.va with
parameters from block runs at the same corner. Margin is the distance of the
worst figure from its limit.

Every figure in the table comes from one run, R4: ``bash .ci/run`` on a
fresh clone of commit cb46b2b with an empty HOME, which ran the tests, ``make
layout`` and ``signoff run`` on the three configurations and exited 0 in
15 min 18 s on 8 cores.
Its verdicts were SIGNOFF PASS for signoff/doupatch.toml, with both planted
circuit faults caught, and SIGNOFF PASS for signoff/range_network.toml and
signoff/tia_opamp.toml, with zero DRC errors, an LVS match and the layout
fault caught. Rows from noise to range_ratio_sigma are the specification's,
the rest are the project's own block checks. Limits written "reported" have
no bound.

Figures beyond the rows
-----------------------

These come from ``make sweep`` on commit d2b5cc2 (30 min of simulation with
three runs at a time), on the extracted core at the three corners, unless
marked. Every result file is under doc/sweeps with the command that made it.

Stability over the whole command range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 10 pF electrode and vclamp from 0.3 V to vdd - 0.3 V in 100 mV
steps, the lowest loop phase margin is:

.. list-table::
   :header-rows: 1

   * - Range
     - tt
     - ss_cold
     - ff_hot
   * - 1 Mohm
     - 71.9 deg at 3.0 V
     - 73.3 deg at 1.6 V
     - 70.6 deg at 3.3 V
   * - 10 Mohm
     - 88.3 deg at 1.9 V
     - 86.9 deg at 1.6 V
     - 88.4 deg at 1.5 V

The crossover lies near 1.1 to 1.3 MHz at ff_hot. Voltage injection and a
two-injection measurement agree within 0.04 deg there (see the design
review, DR7).

Input-pair gm
~~~~~~~~~~~~~

In 10 mV steps of common mode, tia_opamp's summed gm stays within 4.48 % of
its mid-supply value at tt (worst at 1.38 V), 4.23 % at ss_cold and 4.17 % at
ff_hot. The peak near 1.4 V is the handover from the PMOS to the NMOS pair.

Noise against the command
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - vclamp
     - tt
     - ss_cold
     - ff_hot
   * - 0.3 V
     - 3.24 pA
     - 2.88 pA
     - 3.77 pA
   * - vref
     - 3.37 pA
     - 2.98 pA
     - 3.93 pA
   * - vdd - 0.3 V
     - 3.59 pA
     - 3.14 pA
     - 4.16 pA

Input noise, 10 Mohm range, 1 Hz to 5 kHz, 4 pF electrode. The highest,
4.16 pA, is below the 6 pA limit.

Usable current
~~~~~~~~~~~~~~

The TIA output swings to within a few millivolts of the rails, so the current
that the channel can clamp before ``in`` moves by 1 mV is about
vclamp/Rf towards the lower rail and (vdd - vclamp)/Rf towards the upper one.
Full scale of +-100 nA on the 10 Mohm range is reachable only near vref.

.. list-table::
   :header-rows: 1

   * - Range, vclamp
     - tt
     - ss_cold
     - ff_hot
   * - 10 Mohm, 0.3 V
     - +30.4 / -300 nA
     - +26.4 / -235 nA
     - +35.4 / -387 nA
   * - 10 Mohm, vref
     - +-165 nA
     - +-131 nA
     - +-212 nA
   * - 10 Mohm, vdd - 0.3 V
     - +300 / -30.8 nA
     - +235 / -26.7 nA
     - +387 / -35.6 nA
   * - 1 Mohm, 0.3 V
     - +303 / -2997 nA
     - +263 / -2347 nA
     - +353 / -3863 nA
   * - 1 Mohm, vref
     - +-1650 nA
     - +-1305 nA
     - +-2115 nA
   * - 1 Mohm, vdd - 0.3 V
     - +2993 / -309 nA
     - +2344 / -267 nA
     - +3865 / -357 nA

Positive current flows into ``in``. The current at which ``out`` leaves its
straight line by 1 mV, which adds the output's own clipping, is in
doc/sweeps/sweep_current; its smallest value is -510 nA at vref at ss_cold on
the 1 Mohm range.

Clamp error and command feedthrough
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clamp error ``in - vclamp`` (vclamp at the pin) with no cell moves with
the command as the input pairs hand over:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - clamp error, vclamp 0.3 V to vdd - 0.3 V
     - +0.94 to -1.18 mV
     - +0.43 to -1.12 mV
     - +1.28 to -1.43 mV
   * - feedthrough per 10 mV step, 10 Mohm
     - 0.82 to 6.91 pA
     - -0.26 to 5.49 pA
     - 1.34 to 14.3 pA
   * - feedthrough per 10 mV step, 1 Mohm
     - 8.4 to 69.3 pA
     - -2.4 to 55.1 pA
     - 13.6 to 143 pA

The feedthrough is the change of ``out`` for a 10 mV command step, divided by
the nominal Rf, read as the slope of ``out`` against vclamp at 1 mHz with no
cell. It shows as false current on every command step: a 10 mV step near
vclamp = 1.4 V reads 5 to 7 pA on the 10 Mohm range at tt and ss_cold, two
thirds of the 10 pA that the 1 Gohm membrane draws, and the worst point is
14.3 pA at vclamp = 0.3 V at ff_hot. Part of it is the clamp error's slope and
the rest comes from the output offset's own change with the command (8.4 mV
from 0.3 V to 2.7 V at ff_hot), which was attributed to the difference
amplifier without probing it. A membrane resistance fitted from small steps
should be corrected with these figures, or the steps placed away from the
handover near 1.4 V.

vclamp pin current
~~~~~~~~~~~~~~~~~~

The vclamp pin feeds the difference amplifier's resistor network as well as
the TIA, so it draws (2 vclamp - vref)/(3 R) with R = 200 kohm nominal. The
clamp sweep's operating points read it through the 1 kohm source of the
bench:

.. list-table::
   :header-rows: 1

   * - vclamp
     - tt
     - ss_cold
     - ff_hot
   * - 0.3 V
     - -1.74 uA
     - -1.34 uA
     - -2.26 uA
   * - vdd - 0.3 V
     - +7.23 uA
     - +5.81 uA
     - +9.06 uA

A source impedance Rs on the pin moves the holding potential of ``in`` and
the subtraction of the difference amplifier together by the pin current times
Rs, so it shows as a command error, not as current: up to 9.1 mV through
1 kohm at ff_hot. Drive vclamp from well below 1 kohm where the holding
potential must be exact. These figures come from a rerun of the clamp sweep
alone, ``make sweep SWEEPS=sweep_clamp`` on commit e1bbdd7, whose other
figures equal those of the full sweep.

Input bias
----------

Input bias is the current that flows into ``in`` with no cell, at 70 C where
it is largest. The kit's models of the g5v0d10v5 devices carry no gate
leakage, so the op-amp's input gate draws nothing and every figure here is
junction and channel leakage. The bias bench sums the port currents of
range_network alone, with ``in`` at vclamp and the range network's output at
0.3 V, vclamp and vdd - 0.3 V, both ranges and three commands, and the current
into tia_opamp's inverting input as a follower. The largest of these is the
input_bias row. The unselected range's transmission gate dominates (the
switch_leak row). The closed-loop cross-check (input_bias_loop), the voltage over
the selected Rf in the running channel divided by Rf, reads the block sums
of 0.194 pA within 0.1 %. Leakage doubles about every 8 K (the model bench's fit
between 27 C and 70 C), so at 27 C the bias is about 40 times smaller. A
real gate oxide leaks too, which the kit does not model.

The vclamp pin is not a high-impedance input; its current is listed under
Figures beyond the rows.

Rf temperature coefficient
--------------------------

ngspice drops the temperature coefficient of the kit's res_xhigh_po body, so
every transistor figure above takes Rf at its 25 C value. The kit's law is
tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 from 25 C, with rs the corner's
sheet resistance, which gives Rf +6.7 % at 0 C with the resistors high and
-9.9 % at 70 C with them low. The figures it moves are listed here as
estimates.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, 0 C
     - ff_hot, 70 C
     - Source
   * - 10 Mohm bandwidth
     - 24.4 kHz (26.1 without)
     - 49.8 kHz (44.8 without)
     - model, R4
   * - 1 Mohm bandwidth
     - 241 kHz (259 without)
     - 561 kHz (496 without)
     - model, R4
   * - 10 Mohm bandwidth, drawn Cf
     - 24.8 kHz
     -
     - schematic crossing scaled by the drawn Cf, doc/crossings.rst
   * - loop phase margin, lowest
     - 73.0 deg
     - 66.8 deg
     - schematic crossings with Rf scaled, doc/crossings.rst

Both bandwidths stay above their limits with the coefficient. The cell bench
reads Cm in proportion to Rf through the nominal Rf it assumes, so an
untrimmed channel reads the 22 pF cell about 7 % high at 0 C and 10 % low at
70 C on top of the resistor corner. The 4kT/Rf noise of the 10 Mohm range
rises as Rf falls: at ff_hot, Rf's own share goes from 3.34 pA to 3.52 pA, and
the channel's noise from 3.93 pA to an estimated 4.08 pA, below the 6 pA
limit (an estimate from the R4 figure and the kit's law).

Model
-----

model/doupatch.va is the channel as equations for OpenVAF and ngspice. It
holds ``in`` at ``vclamp`` through a one-pole amplifier of dc gain a0 and
unity-gain frequency gbw, with the selected Rf parallel Cf in its feedback,
the input capacitance cin and the input current noise and leakage on ``in``,
and an ideal difference stage, vout = vclamp + vref - vtia. Rf carries the
kit's temperature law, tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 from 25 C,
when tc = 1. The model leaves out the difference amplifier's bandwidth, the
output swing, the supply current and the vclamp pin's current.

The model bench takes every parameter from block runs at the corner it is
given, in the same command: Rf and Cf of each range from range_network alone,
gbw and cin from tia_opamp alone, the noise densities from a fit of Sw + Sf/f
to the channel's .noise, and the leakage from range_network's off-branch
current at 70 C and 27 C. a0 is fixed at 1e5.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - rf10 (Mohm)
     - 10.001
     - 11.500
     - 8.499
   * - cf10 (pF)
     - 0.481
     - 0.537
     - 0.429
   * - rf1 (Mohm)
     - 1.0000
     - 1.1501
     - 0.8499
   * - cf1 (pF)
     - 0.530
     - 0.594
     - 0.470
   * - gbw (MHz)
     - 21.40
     - 21.08
     - 20.59
   * - cin (pF)
     - 1.489
     - 1.561
     - 1.472
   * - nwhite (fA^2/Hz)
     - 2119
     - 1664
     - 2869
   * - nflicker (fA^2, at 1 Hz)
     - 1.12e5
     - 0.76e5
     - 1.73e5
   * - ileak at 70 C (pA)
     - 0.308
     - 0.258
     - 0.395
   * - tdouble (K)
     - 7.97
     - 7.63
     - 8.41
   * - tc1 (ppm/K)
     - -2470
     - -2620
     - -2320
   * - 10 Mohm bandwidth, model (kHz)
     - 33.61
     - 26.06
     - 44.76
   * - 10 Mohm bandwidth, transistors at vref (kHz)
     - 33.79
     - 26.32
     - 44.57
   * - bw_err_pct, three commands (%)
     - 0.97
     - 1.29
     - 0.79
   * - 1 Mohm bandwidth, model (kHz)
     - 347.7
     - 258.5
     - 496.3
   * - 1 Mohm error, three commands (%)
     - 2.6
     - 3.4
     - 6.5
   * - 10 Mohm bandwidth, model with Rf's coefficient (kHz)
     - 33.78
     - 24.40
     - 49.82
   * - 1 Mohm bandwidth, model with Rf's coefficient (kHz)
     - 349.6
     - 240.7
     - 561.2

Parameters and bandwidths come from the model bench in R4.

The model's 10 Mohm bandwidth agrees with the transistor channel within
1.3 % at every corner, against the 10 % limit of the model row. The
1 Mohm range agrees within 6.5 %, where the difference amplifier's own
bandwidth, which the model leaves out, starts to count.

The long recording (``make record``, at commit 855df81) drives the model cell from the
tt card with the coefficient on for 2 s: 1 s at vref, then twenty +10 mV
pulses of 20 ms every 50 ms, with input noise from seeded trrandom sources (a
white source and nine Lorentzian sections from 0.3 Hz, two a decade, summing
to the fitted 1/f density). Averaged over the pulses, the record reads
Cm = 21.96 pF and Rm = 1012 Mohm without the leak and Cm = 21.94 pF and
Rm = 91.8 Mohm with it (100 Mohm parallel 1 Gohm is 90.9 Mohm). The baseline
reads 3.39 pA and 3.46 pA rms from 1 Hz to 5 kHz, within 3 % of the noise
row's 3.37 pA. The result is doc/records/record.txt.

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Source
   * - tia_opamp
     - 38447 um2 (195 x 197 um)
     - drawn, layout/tia_opamp.tcl
   * - range_network
     - 10131 um2 (114 x 89 um)
     - drawn, layout/range_network.tcl
   * - bias
     - about 12700 um2
     - estimate
   * - diffamp
     - about 48700 um2
     - estimate
   * - channel
     - about 0.11 mm2
     - estimate

bias and diffamp are not drawn. Their estimates take the summed area of their
devices (gate area of each transistor, MIM plate area, resistor body area:
3630 um2 for bias and 13930 um2 for diffamp) times 3.5, the ratio of drawn
area to summed device area of the two drawn cells (38447 um2 to 11053 um2 for
tia_opamp, 10131 um2 to 2928 um2 for range_network). The channel's estimate
adds the four cells and no space for wiring between them.

Misses and open items
---------------------

No row of the specification is missed in R4, and the pending list is empty.
The items below are not misses of a row, but limits of what was built, run
or modelled.

* Two of the project's own rows have thin margins at ff_hot on the extracted
  tia_opamp: its GBW is 20.59 MHz against 20 MHz (tia_gbw_hot), and its
  follower margin into 5 pF is 62.9 deg against 60 deg. The channel's own
  loop keeps 70.6 deg at the same corner.
* bias and diffamp are not drawn, as the specification asks only for
  tia_opamp and range_network, so their area and the channel's are
  estimates, and the channel benches simulate them from their schematics.
* The clamp error moves with the command as the input pairs hand over
  (see Figures beyond the rows). It is reported and has not been reduced.
* The model leaves out the difference amplifier's bandwidth, the output
  swing, the supply current and the vclamp pin's current. Its noise
  densities do not follow Rf's coefficient when tc = 1, and its white plus
  1/f fit departs from the channel's spectrum by up to 17 % at single
  frequencies (7 % rms over the band). a0 is fixed at 1e5, not taken from a
  block run.
* The long record synthesises 1/f noise from 0.3 Hz up, so noise below
  about 0.3 Hz is missing from it.
* The kit's models carry no gate leakage, so the input bias figures hold
  junction and channel leakage alone.
* signoff notes that some operating points of the loop, linearity and
  biasloop benches came from ngspice's transient fallback, which the
  benches set to 1 ms from power-on, past the longest start-up of 109 us.

Curves
------

.. image:: plots/transimpedance.png

.. image:: plots/noise.png

.. image:: plots/cell.png

.. image:: plots/gm.png

.. image:: plots/record.png

.. image:: plots/tia_opamp.png

.. image:: plots/range_network.png

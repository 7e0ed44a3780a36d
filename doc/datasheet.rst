doupatch
========

doupatch is one voltage-clamp channel of a multi-well planar patch-clamp
chip, delivered as transistor-level IP in SKY130 on g5v0d10v5 devices. It
holds the electrode pin ``in`` at the command potential ``vclamp`` and turns
the whole-cell current into a voltage on a reference level,

    vout - vref = iin Rf      (iin flows into the pin ``in``)

with Rf = 10 Mohm or 1 Mohm selected by the ``rng`` pin. It runs from 3.0 V to
3.6 V over 0 C to 70 C and reaches 3.35 pA rms input noise from 1 Hz to
5 kHz on the 10 Mohm range at the typical corner (extracted core, run R9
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

Rows of the specification:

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
     - 3.91 pA
     - ff_hot (2.96 to 3.91)
     - 2.09 pA
     - extracted
   * - noise_typ
     - input noise at tt (stretch)
     - at most 4 pA
     - 3.35 pA
     - tt
     - 0.65 pA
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
     - 260 kHz
     - ss_cold (260 to 465)
     - 60 kHz
     - extracted
   * - phase_margin
     - loop phase margin, both ranges, 4 and 10 pF, vclamp 0.3 V to vdd - 0.3 V
     - at least 55 deg
     - 70.5 deg
     - ff_hot, 1 Mohm, 10 pF (70.5 to 90.0)
     - 15.5 deg
     - extracted
   * - gm_flatness
     - input-pair gm deviation over common mode
     - at most 20 %
     - 8.38 %
     - ff_hot (3.04 to 8.38)
     - 11.6 %
     - extracted tia_opamp
   * - input_bias
     - input bias at 70 C with switch leakage, both ranges
     - at most 5 pA
     - 0.214 pA
     - ff_hot (0.201 to 0.214)
     - 4.79 pA
     - extracted range_network and tia_opamp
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
     - 21.92 pF
     - tt sample 6 (21.92 to 22.07)
     - 1.02 pF
     - extracted
   * - cell_cm
     - model-cell Cm at every corner
     - 15.4 to 28.6 pF
     - 25.37 pF
     - ss_cold (18.71 to 25.37)
     - 3.23 pF
     - extracted
   * - startup
     - settling after a 1 us and a 1 ms supply ramp
     - at most 500 us
     - 108 us
     - ss_cold (53 to 108)
     - 392 us
     - extracted
   * - diffamp_margin
     - difference amplifier phase margin
     - at least 55 deg
     - 61.9 deg
     - ff_hot (61.9 to 76.5)
     - 6.9 deg
     - schematic
   * - model_bw
     - model 10 Mohm bandwidth against the transistors, three commands
     - at most 10 %
     - 1.06 %
     - ss_cold (0.96 to 1.06)
     - 8.94 %
     - model against extracted
   * - nonlinearity
     - nonlinearity over +-100 nA, 10 Mohm (stretch)
     - at most 0.1 %
     - 0.023 %
     - ss_cold (0.013 to 0.023)
     - 0.077 %
     - extracted
   * - offset_sigma
     - untrimmed output offset, mismatch sigma (stretch)
     - reported
     - 2.80 mV
     - tt, 20 samples
     - 
     - extracted
   * - range_ratio_sigma
     - range ratio, relative mismatch sigma (stretch)
     - reported
     - 0.39 %
     - tt, 20 samples
     - 
     - extracted

Rows of the project, each from a finding of the design review:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Corner (range)
     - Margin
     - Source
   * - gm_flatness_mismatch
     - gm_flatness, ten mismatch samples at tt
     - at most 20 %
     - 5.18 %
     - tt sample 1 (3.67 to 5.18)
     - 14.8 %
     - extracted tia_opamp
   * - input_bias_loop
     - input bias at 70 C in the closed loop, 10 Mohm, vclamp at vref
     - at most 5 pA
     - 0.194 pA
     - ss_cold (0.194 to 0.194)
     - 4.81 pA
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
     - 16.0 MHz
     - ss_cold, 1.2 V (16.0 to 30.3)
     - 0.97 MHz
     - extracted tia_opamp
   * - tia_gbw_hot
     - tia_opamp GBW at ff_hot
     - at least 20 MHz
     - 30.3 MHz
     - ff_hot
     - 10.3 MHz
     - extracted tia_opamp
   * - tia_follower_margin
     - tia_opamp follower margin into 5 pF, lowest over common mode
     - at least 60 deg
     - 54.2 deg
     - ff_hot, 3.3 V (54.2 to 68.8)
     - missed by 5.8 deg (pending)
     - extracted tia_opamp
   * - diffamp_noise
     - diffamp noise against sqrt(6 4kTR + 9 en^2), 20 to 100 kHz
     - at most 5 %
     - 0.21 %
     - ss_cold (0.02 to 0.21)
     - 4.79 %
     - schematic
   * - model_bw_10m
     - the model's own 10 Mohm bandwidth
     - at least 20 kHz
     - 26.2 kHz
     - ss_cold (26.2 to 44.4)
     - 6.2 kHz
     - model
   * - handover_done
     - vref - 0.2 V less the common mode where the switch carries 90 % of the tail
     - at least 0 mV
     - 64 mV
     - ss_cold (64 to 345)
     - 64 mV
     - extracted tia_opamp
   * - feedthrough_window
     - command feedthrough per 10 mV, 10 Mohm, at vref - 0.2 V, vref and vref + 0.2 V
     - at most 0.5 pA
     - 0.126 pA
     - ss_cold (0.016 to 0.126)
     - 0.374 pA
     - extracted
   * - feedthrough_range
     - the same at 0.3 V, the handover's centre and vdd - 0.3 V
     - at most 3 pA
     - 0.779 pA
     - ff_hot (0.334 to 0.779)
     - 2.22 pA
     - extracted
   * - feedthrough_sigma
     - feedthrough at vref, mismatch sigma (stretch)
     - reported
     - 0.86 pA
     - tt, 10 samples
     - 
     - extracted
   * - diffamp_cmrr
     - difference amplifier op-amp CMRR over vclamp
     - at least 80 dB
     - 90.6 dB
     - ff_hot (90.6 to 105.9)
     - 10.6 dB
     - schematic
   * - offset_systematic
     - output offset with no current, nominal devices
     - -1 to 1 mV
     - -0.20 mV
     - ff_hot (-0.20 to -0.06)
     - 0.80 mV
     - extracted
   * - supply_rejection
     - supply ripple read as input current, 1 Hz to 5 kHz, 10 Mohm
     - at most 1 pA/mV
     - 3.85 pA/mV
     - ss_cold (2.94 to 3.85)
     - missed by 2.85 pA/mV (pending)
     - extracted

The Source column says what was simulated. "Extracted" means that tia_opamp
and range_network are simulated from their extracted layouts (capacitance
only) and bias and diffamp from their schematics, with the channel's two wire
estimates between the blocks. "Schematic" means the block's schematic with
junction areas and estimated wire loads. "Model" means model/doupatch.va with
parameters from block runs at the same corner. Margin is the distance of the
worst figure from its limit. Limits written "reported" have no bound, and
every row with a limit is met but the two marked pending. Every op-amp row
is measured with the current that the bias block gives at the same corner,
every picoampere figure of an operating point or transient at tolerances
that resolve it, and every output figure as out - vref at the pins.

Every figure in the tables comes from one run, R9: ``bash .ci/run`` on a
fresh clone of commit 692d327 with an empty HOME, which ran the tests,
``make layout`` and ``signoff run`` on the three configurations and exited 0
in 23 min 25 s on 8 cores. Its verdicts were SIGNOFF OPEN for
signoff/doupatch.toml, whose only failed rows, supply_rejection and
tia_follower_margin, stand on the pending list (see Misses), with both
planted circuit faults caught, and SIGNOFF PASS for
signoff/range_network.toml and signoff/tia_opamp.toml, with zero DRC errors,
an LVS match and the layout fault caught. The channel rows hold for the
sources and loads of the bench environment above; the block rows
(gm_flatness, tia_gbw, tia_follower_margin, handover_done, rf_10m_typ,
rf_1m_typ, switch_leak, diffamp_margin, diffamp_cmrr, diffamp_noise) hold
for each block alone on its own bench, biased from the bias block.

Figures beyond the rows
-----------------------

These come from ``make sweep`` on the circuit of run R9 (the loop, gm,
noise and clamp sweeps on commit 97cf7f7, the usable current and overload
sweeps on commit 8645fb1, as doc/sweeps describes), on the extracted core at
the three corners, unless marked. Every result file is under doc/sweeps with
the command that made it.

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
     - 71.7 deg at 3.0 V
     - 73.0 deg at 2.7 V
     - 70.5 deg at 3.3 V
   * - 10 Mohm
     - 88.4 deg at 1.9 V
     - 87.0 deg at 1.6 V
     - 88.5 deg at 2.3 V

The crossover lies near 1.1 to 1.3 MHz at ff_hot. Voltage injection and a
two-injection measurement agree within 0.04 deg there (see the design
review, DR7).

Input-pair gm
~~~~~~~~~~~~~

In 10 mV steps of common mode, with the bias block's current at each corner,
tia_opamp's summed gm stays within 4.81 % of its mid-supply value at tt
(worst at 1.11 V), 3.08 % at ss_cold and 8.38 % at ff_hot. The peak near
1.1 V to 1.2 V is the handover from the PMOS to the NMOS pair, which
completes below vref - 0.2 V at every corner; it grows with the bias
current, which the block spreads from 7.4 uA at ss_cold to 15.0 uA at
ff_hot.

Noise against the command
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - vclamp
     - tt
     - ss_cold
     - ff_hot
   * - 0.3 V
     - not recorded
     - not recorded
     - not recorded
   * - vref
     - 3.35 pA
     - 2.96 pA
     - 3.91 pA
   * - vdd - 0.3 V
     - 3.41 pA
     - 3.02 pA
     - 3.96 pA

Input noise, 10 Mohm range, 1 Hz to 5 kHz, 4 pF electrode. At 0.3 V the noise
deck stops on an ngspice error at every corner (see doc/sweeps); a trial with
another stepping read 3.25 pA there at tt, and the previous circuit read
3.24 pA at tt and 3.77 pA at ff_hot.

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
     - +30.4 / -301 nA
     - +26.3 / -236 nA
     - +35.4 / -388 nA
   * - 10 Mohm, vref
     - +165 / -166 nA
     - +131 / -131 nA
     - +212 / -213 nA
   * - 10 Mohm, vdd - 0.3 V
     - +300 / -31.0 nA
     - +235 / -26.9 nA
     - +388 / -36.5 nA
   * - 1 Mohm, 0.3 V
     - +303 / -2998 nA
     - +263 / -2347 nA
     - +356 / -3874 nA
   * - 1 Mohm, vref
     - +1648 / -1653 nA
     - +1304 / -1307 nA
     - +2113 / -2121 nA
   * - 1 Mohm, vdd - 0.3 V
     - +2995 / -308 nA
     - +2345 / -267 nA
     - +3871 / -363 nA

Positive current flows into ``in``. The current at which ``out`` leaves its
straight line by 1 mV, which adds the output's own clipping, is in
doc/sweeps/sweep_current; its smallest value is -513 nA at vref at ss_cold on
the 1 Mohm range.

Overload recovery
~~~~~~~~~~~~~~~~~

With the electrode in the bath (10 Mohm from ``in`` to vref beside the 4 pF
electrode) on the 10 Mohm range, a command held for 1 ms at 0.3 V or at
vdd - 0.3 V saturates the TIA. After the command returns to vref, ``in``
is back within 1 mV of its holding potential and ``out`` within 100 uV of
its final value after:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``in``, from 0.3 V / from vdd - 0.3 V
     - 20.0 / 21.3 us
     - 21.0 / 21.9 us
     - 18.4 / 20.4 us
   * - ``out``, from 0.3 V / from vdd - 0.3 V
     - 61.2 / 62.6 us
     - 73.7 / 74.6 us
     - 49.9 / 51.9 us

These come from the overload sweep of ``make sweep``, a transient with a
20 ns maximum step whose every resistor-chain node is checked at every time
point. The channel does not latch. With a 50 ns step one run at ss_cold ended
on a false state of the chain, kilovolts off, which is a simulation artefact
and was caught by that check.

Seal test and command feedthrough
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A seal test steps the command by a few millivolts with the electrode sealed
on a cell or in the open well and reads the seal resistance from the current
step. Any change of ``out`` with the command that is not a current at ``in``
reads as false current, the command feedthrough. It is given here as the
apparent current of a 10 mV step on the 10 Mohm range with no cell, that is
10 mV times the slope of out - vref at the pins against the vclamp source at
1 mHz over the nominal Rf. A positive figure moves ``out`` up on a positive
step, the opposite of a seal's current, so a seal reads that much low. A
10 Gohm seal carries 1 pA per 10 mV and a 1 Gohm seal 10 pA.

.. list-table::
   :header-rows: 1

   * - vclamp
     - tt
     - ss_cold
     - ff_hot
   * - 0.3 V
     - -0.007 pA
     - -0.016 pA
     - 0.040 pA
   * - handover centre
     - -0.427 pA (1.184 V)
     - -0.333 pA (1.200 V)
     - -0.779 pA (1.185 V)
   * - vref - 0.2 V
     - -0.017 pA
     - -0.126 pA
     - 0.016 pA
   * - vref
     - -0.009 pA
     - -0.017 pA
     - 0.016 pA
   * - vref + 0.2 V
     - -0.009 pA
     - -0.015 pA
     - 0.014 pA
   * - vdd - 0.3 V
     - -0.022 pA
     - -0.017 pA
     - -0.166 pA

These are the feedthrough bench's points in R9, on the extracted core. The
bench finds the handover's centre at each corner as the peak of the TIA's own
offset slope. Within 200 mV of vref the feedthrough is at most 0.13 pA, so a
1 Gohm seal reads within 1.3 % and a 10 Gohm seal within 13 % of its value on
a typical channel. Read against ground, as the bench did before R9, the
bench's 100 ohm vref source added the difference amplifier's vref current to
these figures (0.157 pA at vref at tt) and hid part of the handover's step.
Three changes brought the feedthrough down from 3.7 to 6.4 pA there and up
to 14.3 pA over the range (the same bench, read against ground, on the
circuit of commit fec2712):

* tia_opamp's summing stage has equal cascodes on both sides. With the right
  ones half the size of the left ones, the folding nodes sat at different
  voltages and the TIA's offset stepped by 1.2 to 2.0 mV across the pairs'
  handover; it now steps by 0.06 to 0.18 mV.
* The current switch's reference moved down by 0.26 V, so the switch carries
  90 % of the tail at 1.23 V at tt, 1.27 V at ss_cold and 1.19 V at ff_hot,
  below vref - 0.2 V at every corner, and holding potentials near the bath
  see the NMOS pair alone.
* The difference amplifier's op-amp has a cascoded input pair and a load
  mirror at the second stage's current density. Its CMRR over the command
  range is 90.6 to 105.9 dB (diffamp_cmrr, with the bias block's current),
  against 49 to 59 dB before.

Mismatch adds a random feedthrough that is larger than the systematic one.
Over ten samples at tt its sigma at vref is 0.86 pA per 10 mV
(feedthrough_sigma, R9). The TIA's share, read from the offset slope at the
same point, stays under 0.04 pA in every sample, so the sigma comes from the
difference amplifier: its six 200 kohm res_high_po (1.41 um by 867 um) differ
by about 0.1 % each, which leaves a common-mode gain of that order. Inside
the handover, near 1.2 V, the two pairs' random offsets differ as well, which
the kit's pair mismatch puts at about 0.4 mV sigma over the handover's width;
the samples do not cover that point. Halving the sigma needs four times the
resistor area, about 29,000 um2 of resistor body against 7,300 um2 today, and
a third of it nine times, about 66,000 um2, more than half the channel's
estimated area. The instrument should therefore measure each channel's
feedthrough with the well open, with nothing but the electrode's own
capacitance on ``in``, and subtract it from every seal and membrane reading
of that channel.

The clamp error ``in - vclamp`` with no cell and the feedthrough on both
ranges against vclamp in 100 mV steps are recorded by ``make sweep`` in
doc/sweeps/sweep_clamp:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - clamp error, vclamp 0.3 V to vdd - 0.3 V
     - -0.030 to +0.082 mV
     - -0.010 to +0.054 mV
     - -0.126 to +0.159 mV
   * - feedthrough per 10 mV step, 10 Mohm
     - -0.25 to +0.16 pA
     - -0.18 to +0.13 pA
     - -0.59 to +0.23 pA
   * - feedthrough per 10 mV step, 1 Mohm
     - -2.35 to +1.77 pA
     - -1.64 to +1.54 pA
     - -5.70 to +2.44 pA

The feedthrough's negative peak lies at 1.2 V, in the handover. The curve on
the 10 Mohm range is plotted under Curves.

Supply rejection
~~~~~~~~~~~~~~~~

Ripple on vdd reads as input current, because it reaches ``in`` and flows
through Rf. On the 10 Mohm range with vclamp at vref (psrr bench, R9, read as
out - vref):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - at 1 kHz
     - 0.67 pA/mV
     - 0.78 pA/mV
     - 0.59 pA/mV
   * - worst from 1 Hz to 5 kHz (at 5 kHz)
     - 3.31 pA/mV
     - 3.85 pA/mV
     - 2.94 pA/mV

The project's row asks for at most 1 pA/mV up to 5 kHz and is missed (see
Misses). The ripple enters through tia_opamp: its folding nodes a1 and a2
follow vdd, because the PMOS cascodes' bias is taken from a diode to vdd, and
they couple into ``in`` through the gate-drain capacitance of the NMOS input
pair, which serves every holding potential near vref. The current rises with
frequency. The difference amplifier's own share is about 0.001 pA/mV. A
supply with less than 0.3 mV of ripple in the band keeps this term under
1 pA on the 10 Mohm range.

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
potential must be exact. These figures come from the clamp sweep of the
same ``make sweep``; they equal those of the previous circuit to the last
digit shown, because the difference amplifier's resistors set them.

vref pin current
~~~~~~~~~~~~~~~~

The vref pin feeds the difference amplifier's R4 and R6 network, so it draws
(vref - inp)/R4 with inp = (vclamp + vref)/3, which falls as the command
rises. The clamp sweep reads it through the bench's 100 ohm source at each
point (``make sweep`` on commit 97cf7f7, doc/sweeps/sweep_clamp):

.. list-table::
   :header-rows: 1

   * - vclamp
     - tt
     - ss_cold
     - ff_hot
   * - 0.3 V
     - 5.00 uA
     - 4.03 uA
     - 6.25 uA
   * - vdd - 0.3 V
     - 0.51 uA
     - 0.46 uA
     - 0.59 uA
   * - slope
     - -1.66 uA/V
     - -1.49 uA/V
     - -1.89 uA/V

The channel's own output is read against its vref pin, so a source
impedance on vref does not enter out - vref. Where channels share vref and
the outputs are read against a reference taken before vref's source
impedance Rs, a 10 mV command step on one channel moves every other reading
by 10 mV times the slope times Rs, over Rf: 17 nA times Rs at tt, which is
0.17 pA on 10 Mohm for Rs = 100 ohm. For at most 0.1 pA a stepping channel
at ff_hot, Rs must stay under 50 ohm divided by the number of channels that
step together.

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
     - 24.5 kHz (26.2 without)
     - 49.3 kHz (44.4 without)
     - model, R9
   * - 1 Mohm bandwidth
     - 247 kHz (266 without)
     - 524 kHz (465 without)
     - model, R9
   * - 10 Mohm bandwidth, drawn Cf
     - 24.8 kHz
     -
     - schematic crossing scaled by the drawn Cf, doc/crossings.rst
   * - loop phase margin, lowest
     - 72.5 deg
     - 66.7 deg
     - schematic crossings with Rf scaled, doc/crossings.rst

Both bandwidths stay above their limits with the coefficient. The cell bench
reads Cm in proportion to Rf through the nominal Rf it assumes, so an
untrimmed channel reads the 22 pF cell about 7 % high at 0 C and 10 % low at
70 C on top of the resistor corner. The 4kT/Rf noise of the 10 Mohm range
rises as Rf falls: at ff_hot, Rf's own share goes from 3.34 pA to 3.52 pA, and
the channel's noise from 3.91 pA to an estimated 4.06 pA, below the 6 pA
limit (an estimate from the R9 figure and the kit's law).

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
     - 21.44
     - 16.06
     - 30.58
   * - cin (pF)
     - 1.433
     - 1.409
     - 1.486
   * - nwhite (fA^2/Hz)
     - 2104
     - 1657
     - 2849
   * - nflicker (fA^2, at 1 Hz)
     - 1.18e5
     - 0.83e5
     - 1.81e5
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
     - 26.15
     - 44.36
   * - 10 Mohm bandwidth, transistors at vref (kHz)
     - 33.79
     - 26.32
     - 44.58
   * - bw_err_pct, three commands (%)
     - 1.03
     - 1.06
     - 0.96
   * - 1 Mohm bandwidth, model (kHz)
     - 347.0
     - 266.1
     - 464.6
   * - 1 Mohm error, three commands (%)
     - 2.0
     - 2.7
     - 3.7
   * - 10 Mohm bandwidth, model with Rf's coefficient (kHz)
     - 33.77
     - 24.48
     - 49.33
   * - 1 Mohm bandwidth, model with Rf's coefficient (kHz)
     - 349.0
     - 247.3
     - 524.0

Parameters and bandwidths come from the model bench in R9. gbw and cin
come from tia_opamp biased by the bias block at the corner, so gbw follows
the block's 7.4 uA at ss_cold and 15.0 uA at ff_hot.

The model's 10 Mohm bandwidth agrees with the transistor channel within
1.1 % at every corner, against the 10 % limit of the model row. The
1 Mohm range agrees within 3.7 %, where the difference amplifier's own
bandwidth, which the model leaves out, starts to count.

The long recording (``make record``, rerun at commit 692d327) drives the model cell from the
tt card with the coefficient on for 2 s: 1 s at vref, then twenty +10 mV
pulses of 20 ms every 50 ms, with input noise from seeded trrandom sources (a
white source and nine Lorentzian sections from 0.3 Hz, two a decade, summing
to the fitted 1/f density). Averaged over the pulses, the record reads
Cm = 21.96 pF and Rm = 1012 Mohm without the leak and Cm = 21.94 pF and
Rm = 91.8 Mohm with it (100 Mohm parallel 1 Gohm is 90.9 Mohm). The baseline
reads 3.39 pA and 3.46 pA rms from 1 Hz to 5 kHz, within 3.3 % of the noise
row's 3.35 pA. The record integrates at abstol 1e-15, because at ngspice's
default of 1 pA the record with the leak stopped at 0.8 s. The result is
doc/records/record.txt.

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

No row of the specification is missed in R9. Two rows of the project's own
are missed and stand on the pending list, with the parts not built yet:

* tia_follower_margin: tia_opamp as a follower into 5 pF keeps 54.2 deg at
  ff_hot and a common mode of 3.3 V against 60 deg (64.8 deg at tt, 68.8 deg
  at ss_cold). The tia bench now biases tia_opamp from the bias block, which
  sinks 15.0 uA at ff_hot where the bench used to feed an ideal 10 uA
  (63.8 deg). The extra current raises the follower's crossover from about
  21 MHz to 30 MHz, towards the op-amp's second pole, and tia_gbw at ss_cold
  keeps only 0.97 MHz at 7.4 uA, so no Miller capacitance serves both
  corners with the bias block's 2 to 1 spread. The repair is a flatter bias
  current, in the next revision of tia_opamp and the bias block. The
  channel's own loop keeps 70.5 deg at ff_hot, because its feedback network
  sets a lower crossover.
* supply_rejection: supply ripple reads as 2.9 to 3.8 pA per mV at 5 kHz on
  the 10 Mohm range against 1 pA/mV (see Supply rejection). Four attempts
  are recorded, each run once at the corners named, outside CI. The
  difference amplifier's rework removed its own share and left the row where
  it was. An ideal vss-referenced cascode bias in tia_opamp, a diagnostic,
  reaches 0.66 pA/mV at 5 kHz at tt, and a real low-pass on that bias would
  need about 45 pF with 10 Mohm. The NMOS pair at half its width reads
  1.54 pA/mV on the schematic at tt against 2.42 pA/mV, and raises the
  typical noise from 3.34 to 3.48 pA. Cascodes on the NMOS pair's drains,
  with an ideal bias 0.95 V above its tail, read 0.57, 0.78 and 0.54 pA/mV
  on the schematic at tt, ss_cold and ff_hot. That cascoded pair, with a
  transistor bias and its layout in the pair's isolated p-well, is the fix,
  a change of the input stage left for a later revision.
* The modes of the specification's later work, series-resistance
  correction, electrode capacitance compensation and current clamp, are not
  built, and neither are their planted faults.

The items below are not misses of a row, but limits of what was built, run
or modelled.

* tia_gbw keeps 0.97 MHz at ss_cold (15.97 MHz at a common mode of 1.2 V,
  in the pairs' handover) with the bias block's 7.4 uA.
* The crossings (make crossings, doc/crossings.rst) miss
  tia_follower_margin at the three fast crossings, as CI does at ff_hot.
* bias and diffamp are not drawn, as the specification asks only for
  tia_opamp and range_network, so their area and the channel's are
  estimates, and the channel benches simulate them from their schematics.
* The model leaves out the difference amplifier's bandwidth, the output
  swing, the supply current and the vclamp pin's current. Its noise
  densities do not follow Rf's coefficient when tc = 1, and its white plus
  1/f fit departs from the channel's spectrum by up to 17 % at single
  frequencies (7 % rms over the band). a0 is fixed at 1e5, not taken from a
  block run.
* The long record (make record) synthesises 1/f noise from 0.3 Hz up, so
  noise below about 0.3 Hz is missing from it.
* The noise sweep fails at vclamp 0.3 V at every corner (a sqrt error of the
  noisy resistor body on a Newton iterate, or an operating point from the
  transient fallback), so the noise at 0.3 V is not known.
* The kit's models carry no gate leakage, so the input bias figures hold
  junction and channel leakage alone.
* signoff notes that the offset, cell and biasloop benches took operating
  points from ngspice's transient fallback. They do so on purpose: at the
  tolerances that resolve picoamperes, direct methods land on false points,
  so their operating points come from a power-on transient with the sources
  ramped, at gmin 1e-15.

Curves
------

.. image:: plots/transimpedance.png

.. image:: plots/noise.png

.. image:: plots/cell.png

.. image:: plots/gm.png

.. image:: plots/feedthrough.png

.. image:: plots/record.png

.. image:: plots/tia_opamp.png

.. image:: plots/range_network.png

Sweeps
======

``make sweep`` records what is too long for CI, at the three locked corners
(tt, ss_cold and ff_hot, written out in ``sweeps/sweep.toml`` as in the lock)
on the extracted core as in CI: tia_opamp and range_network from
``build/layout/*.gds`` (``make layout`` runs first), bias and diffamp from
their schematics. It runs each bench at each corner in turn with::

    signoff sim sweeps/sweep.toml BENCH --corner CORNER -j 3

prints a line as each bench and corner starts and ends, copies every result
here, failed or not, and exits non-zero when any simulation failed or a
limit row was missed. ``make sweep SWEEPS=sweep_overload`` runs one sweep
alone (a name that is not a bench of ``sweeps/sweep.toml`` stops the target),
and ``SWEEP_JOBS=2`` lowers the number of parallel runs.

Files
-----

Each bench has a folder ``doc/sweeps/BENCH``. The first line of every file
names the command that made it, the commit it ran on and its exit code.

``CORNER.table.md``
    signoff's figures table of that corner. signoff sim calls every row
    "on the schematic"; the ``cells:`` line of each run's log shows that
    tia_opamp and range_network came from Magic's extraction.
``CORNER.signoff.txt``
    signoff's console output: one line a run, and one a row, with the
    reason of any run that gave no value.
``RUN.log``
    from each run's log: the printed figures, one curve line a point
    (``vclamp ...``, ``vcm ...`` or ``command ...``), and every error and warning line,
    repeats counted. For the noise bench it is the command's whole output.
    No raw file or waveform is kept.

Benches
-------

sweep_loop (``benches/sweep_loop.sp``)
    benches/loop.sp with vclamp from 0.3 V to vdd - 0.3 V in 100 mV steps,
    10 pF electrode, both ranges, on the same open-loop copy of the channel
    (benches/channel_open.spice). Each point first checks, as the loop
    bench does, that ``in`` holds the vclamp pin within 5 mV and that every
    node of both chains lies between the rails; the curve line gives
    pm_deg, the crossover and the loop gain at 100 Hz (t100_db). A point
    that fails the check, or has under 20 dB at 100 Hz, prints pm_deg = 0
    and an error. The row holds the locked 55 deg.
sweep_gm (``benches/sweep_gm.sp``)
    benches/gm.sp with the common mode in 10 mV steps, tia_opamp alone,
    biased from the bias block at the corner; the curve line gives gm
    against its mid-supply value. The row holds the locked 20 %.
sweep_noise (``benches/noise.tcl``)
    the noise bench and its Python measurement, 10 Mohm range, with
    vclamp at 0.3 V, vref and vdd - 0.3 V. The bench takes the vclamp
    source's value from ``$SIGNOFF_VCLAMP`` when a row sets it; without
    it the deck is CI's noise bench, with the noise read at out - vref.
    The row holds the locked 6 pA.
sweep_current (``benches/sweep_current.sp``)
    usable current (DR9) at vclamp 0.3 V, vref - 0.6 V, vref,
    vref + 0.6 V and vdd - 0.3 V, both ranges, at reltol 1e-6, vntol 1e-10,
    abstol 1e-16 and gmin 1e-15, every operating point from a power-on
    transient. From the operating point at zero current the input current ramps in 4 ms to 1.2 times the room to
    the rail over 0.85 of the nominal Rf, once each way. ipos_na and
    ineg_na are the currents at which ``in`` has moved 1 mV from its
    zero-current value. iout_pos_na and iout_neg_na are the currents at
    which ``out`` leaves by 1 mV (0.1 % of a 1 V full scale) its straight
    line through 5 % and 10 % of the ramp: output clipping, and on the
    1 Mohm range the nonlinearity too. A run prints no current unless
    ``in`` holds within 5 mV of the vclamp pin at zero current, tia_out
    starts off the rails, out moves by Rf within 30 % and the loop gain at
    1 mHz is above 70 dB.
sweep_clamp (``benches/sweep_clamp.sp``)
    clamp error ``in - vclamp`` at the vclamp pin, from an operating point
    at each 100 mV point from 0.3 V to vdd - 0.3 V, no cell, both ranges;
    and the command feedthrough, the apparent current of a 10 mV command
    step, 10 mV times the slope of out - vref against the command source at
    1 mHz over the nominal Rf (10 Mohm and 1 Mohm). The curve line also
    gives the vclamp pin's current (pin_ua) and the vref pin's
    (vref_pin_ua). A point prints nothing unless the loop gain at 1 mHz is
    above 70 dB, the transimpedance is within 30 % of Rf, out - vref is
    within 50 mV and every chain node lies between the rails.

sweep_overload (``benches/sweep_overload.sp``)
    overload recovery on the 10 Mohm range with the electrode in the bath,
    10 Mohm from ``in`` to vref beside the 4 pF electrode. The command
    steps through the 1 kohm source with 1 us edges from vref to 0.3 V
    (command=0.3) or to vdd - 0.3 V (command=vdd-0.3) at 20 us, holds
    there for 1 ms, which saturates the TIA, and returns to vref at
    1021 us. The transient runs at the same resolving tolerances as the
    current sweep and reads out - vref at the pins. It runs to 1271 us with
    a maximum step of 20 ns
    throughout, because larger steps under ngbehavior=hsa can throw the
    chain's inner nodes to a false state kilovolts off when tia_out swings
    across its range. in_recovery_us is the time from the release edge
    until ``in`` stays within 1 mV of its value before the step, which is
    the command plus the standing clamp error (clamp_err_mv, about -1 mV
    at vref). out_recovery_us is the time until ``out`` stays within
    100 uV of its final value, the mean of the last 30 us. A run prints
    no figure when any of the 39 inner nodes of the 10 Mohm chain, the
    three of the 1 Mohm chain, fb10, fb1, ``in`` or tia_out leaves -0.5 V
    to vdd + 0.5 V at any time of the run, when ``in`` is not within 5 mV
    of the vclamp pin and ``out`` within 50 mV of vref before the step,
    or when the channel has not recovered by the end (``in`` within 1 mV,
    ``out`` within 50 mV of vref and drifting under 30 uV over the last
    80 us). The chain nodes are labelled in the range network's layout
    under their schematic names, so the extracted netlist keeps them.

A broken circuit prints no figure: with tia_opamp's bias input cut (its
schematic with the port renamed, a scratch configuration outside the
project), the loop bench finds all 28 points at tt dead, the clamp bench
rejects all 28 points on a loop gain of 47 dB to 67 dB, and the current
bench rejects its runs at vref and vref - 0.6 V (48 dB), where the live
channel has 73 dB at least.

Results
-------

The loop, gm, noise and clamp sweeps below come from one ``make sweep
SWEEPS="sweep_gm sweep_noise sweep_clamp sweep_loop" SWEEP_JOBS=3`` on
commit 97cf7f7, after the benches were made to measure the channel as it
runs (real bias, out - vref, checks on every chain node); later commits
change none of those benches or blocks. The usable current and overload
sweeps come from one ``make sweep SWEEPS="sweep_overload sweep_current"
SWEEP_JOBS=3`` a corner, run side by side on three clones of commit 8645fb1,
after those two benches moved to the resolving tolerances. The loop, gm and clamp sweeps ran without a
failed simulation and missed no limit row. The noise sweep failed at
vclamp = 0.3 V at every corner and is kept here as it failed.

Phase margin, 10 pF, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps (28, 25
and 31 points a range), locked limit 55 deg:

======== ===================== ===================== ==================
Corner   1 Mohm, lowest        10 Mohm, lowest       loop gain, 100 Hz
======== ===================== ===================== ==================
tt       71.7 deg at 3.0 V     88.4 deg at 1.9 V     97.1 dB or more
ss_cold  73.0 deg at 2.7 V     87.0 deg at 1.6 V     100.0 dB or more
ff_hot   70.5 deg at 3.3 V     88.5 deg at 2.3 V     81.6 dB or more
======== ===================== ===================== ==================

gm of tia_opamp, common mode 0.3 V to vdd - 0.3 V in 10 mV steps, locked
limit 20 %:

======== ========= =====================================
Corner   dev_pct   extremes against mid supply
======== ========= =====================================
tt       4.81 %    +4.81 % at 1.11 V, -0.46 % at 1.38 V
ss_cold  3.08 %    +3.08 % at 1.14 V, -0.84 % at 0.92 V
ff_hot   8.38 %    +8.38 % at 1.10 V, -0.40 % at 1.46 V
======== ========= =====================================

The peak is the handover, which lies near 1.1 V to 1.2 V, below every
holding potential within 200 mV of vref. With the bias block's current the
peak grows at ff_hot (15 uA, 4.18 % with the ideal 10 uA) and shrinks at
ss_cold (7.4 uA, 5.15 % before).

Input-referred noise, 10 Mohm, 1 Hz to 5 kHz, 4 pF, locked limit 6 pA
(the vref column equals CI's noise row):

======== ============= ============= ===================
Corner   0.3 V         vref          vdd - 0.3 V
======== ============= ============= ===================
tt       failed        3.35 pA       3.41 pA
ss_cold  failed        2.96 pA       3.02 pA
ff_hot   failed        3.91 pA       3.96 pA
======== ============= ============= ===================

At 0.3 V the noise deck's damped source stepping reaches a Newton iterate
where the noisy res_xhigh_po body takes the square root of a negative
resistance, and ngspice stops with an error at every corner. A trial with
dynamic gmin stepping first, run once at tt outside make sweep and not kept,
read 3.25 pA at 0.3 V and failed the same way at vdd - 0.3 V, so the deck
keeps its source stepping, with which CI's noise row converges at vref.

Usable current (nA), into ``in`` and out of it, before ``in`` moves 1 mV
(at 10 Mohm and 0.3 V good to about 1 %, because ``in`` moves unevenly once
tia_out clips);
in brackets the current before ``out`` leaves its straight line by 1 mV,
where it differs by more than 2 %:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - vclamp 0.3 V
     - vref
     - vdd - 0.3 V
   * - tt
     - 10 Mohm
     - +30.4 / -301 (-163)
     - +165 / -166 (-133)
     - +300 (+165) / -31.0
   * - tt
     - 1 Mohm
     - +303 / -2998 (-1249)
     - +1648 / -1653 (-759)
     - +2995 (+950) / -308
   * - ss_cold
     - 10 Mohm
     - +26.3 / -236 (-108)
     - +131 / -131 (-105)
     - +235 (+87.9) / -26.9
   * - ss_cold
     - 1 Mohm
     - +263 / -2347 (-896)
     - +1304 / -1307 (-513)
     - +2345 (+709) / -267
   * - ff_hot
     - 10 Mohm
     - +35.4 / -388 (-205)
     - +212 / -213 (-190)
     - +388 (+211) / -36.5
   * - ff_hot
     - 1 Mohm
     - +356 / -3874 (-2066)
     - +2113 (+2035) / -2121 (-1373)
     - +3871 (+2104) / -363

Clamp error ``in - vclamp`` with no cell and feedthrough per 10 mV command
step, read as out - vref, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps:

======== ======================= ======================= ======================
Corner   clamp error             feedthrough, 10 Mohm    feedthrough, 1 Mohm
======== ======================= ======================= ======================
tt       -0.030 to +0.082 mV     -0.42 to -0.01 pA       -4.01 to +0.11 pA
ss_cold  -0.010 to +0.054 mV     -0.33 to -0.02 pA       -3.13 to +0.05 pA
ff_hot   -0.126 to +0.159 mV     -0.77 to +0.04 pA       -7.59 to +0.55 pA
======== ======================= ======================= ======================

The clamp error is the TIA's own offset, 0.11 mV to 0.29 mV from end to end.
The feedthrough's negative peak lies at 1.2 V, in the handover, and the
1 Mohm figures are the same slopes over a tenth of the resistance. Read
against ground, as before this revision, the 10 Mohm feedthrough was
-0.25 to +0.16 pA at tt: the bench's 100 ohm vref source carried the
difference amplifier's vref current and hid part of the handover's step. The
vref pin's current falls from 5.00 to 0.51 uA over the range at tt (4.03 to
0.46 uA at ss_cold, 6.25 to 0.59 uA at ff_hot).

Overload recovery, 10 Mohm, electrode in the bath, after 1 ms at 0.3 V or
vdd - 0.3 V:

======== ============= ============= ============= ============= ============
Corner   in, from      in, from      out, from     out, from     clamp error
         0.3 V         vdd - 0.3 V   0.3 V         vdd - 0.3 V   before
======== ============= ============= ============= ============= ============
tt       20.0 us       21.3 us       61.2 us       62.6 us       +0.08 mV
ss_cold  21.0 us       21.9 us       73.7 us       74.6 us       +0.05 mV
ff_hot   18.4 us       20.4 us       49.9 us       51.9 us       +0.15 mV
======== ============= ============= ============= ============= ============

``in`` is timed to within 1 mV of its value before the step and ``out`` to
within 100 uV of its final value, from the release edge. Every node stayed
inside the supply. The first overload sweep, with a 50 ns step, ended on a
false state at ss_cold from 0.3 V (chain nodes from -1.3e8 V to 6.1 kV) and
printed an error there, as its check should.

Notes
-----

- signoff runs ngspice with ``ngbehavior=hsa``, and in HSPICE mode a
  ``.dc`` sweep restarts every point from the deck's nodesets with damped
  source stepping instead of from the last point: a dc sweep of the
  command took about 4 s a point, each a fresh operating point through
  source stepping or the transient fallback. The usable current therefore comes from one slow transient
  ramp each way, and the feedthrough from an ac slope.
- Operating points of the closed loop put out up to 1.5 mV apart (the
  transient fallback leaves 150 pA in Rf), while ``in - vclamp`` agrees
  within 0.3 uV; a 10 mV step moves out by 10 uV to 140 uV. So the clamp
  error comes from the operating point, and the feedthrough is 10 mV times
  the slope at 1 mHz (flat to 1e-8 below 1 Hz). At ff_hot the slopes agree
  with 100 mV chords between operating points within the chords' scatter
  (11.8 against 11.3 pA from 0.3 V to 0.4 V, 5.7 against 5.6 pA from 1.5 V
  to 1.6 V).
- The run logs keep ngspice's warnings: a singular matrix at an inner node
  of the extracted range network during source stepping, and a few
  operating points from the 1 ms transient fallback; every run ended with
  its figures and checks.
- At ss_cold, 10 Mohm, vclamp 0.3 V the current deck's transient
  operating point failed at reltol 1e-4 (timestep too small); it runs at
  ngspice's default tolerances, and reltol 1e-5 reads the same limits
  within 0.01 %.
- The clamp deck's first live check, ``in`` following the vclamp pin
  within 0.1 %, failed the live channel in the pairs' handover (0.994 at
  1.3 V to 1.5 V at tt), where the clamp error itself moves by 6 mV/V.
  Both decks now take the loop gain at 1 mHz instead.
- DR9 expected about 9 nA at vclamp 0.3 V from an output stage that stops
  0.2 V from the rails. The extracted tia_opamp output reaches within a few
  mV of the rails at this load, so ``in`` holds up to vclamp/Rf: 26 nA at
  ss_cold, 30 nA at tt, 35 nA at ff_hot.
- On 1 Mohm the 1 mV line of out is left before clipping where tia_out
  climbs (out below vref, by 0.59 V at vref at ss_cold): that is the
  range's nonlinearity at 0.1 % of 1 V, which no row bounds on 1 Mohm.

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
    10 pF electrode, both ranges. The curve line gives pm_deg, the
    crossover and the loop gain at 100 Hz (t100_db); below 20 dB at 100 Hz
    the loop counts as dead, prints pm_deg = 0 and an error. The row holds
    the locked 55 deg.
sweep_gm (``benches/sweep_gm.sp``)
    benches/gm.sp with the common mode in 10 mV steps, tia_opamp alone; the
    curve line gives gm against its mid-supply value. The row holds the
    locked 20 %.
sweep_noise (``benches/noise.tcl``)
    the noise bench and its Python measurement, 10 Mohm range, with
    vclamp at 0.3 V, vref and vdd - 0.3 V. The bench takes the vclamp
    source's value from ``$SIGNOFF_VCLAMP`` when a row sets it; without
    it the deck is CI's noise bench. The sweep ran before the bench's ac and
    noise analyses were put on one frequency grid (stop at 10 kHz instead of
    6 kHz), which moved CI's noise at tt from 3.3705 pA to 3.369 pA. The row
    holds the locked 6 pA.
sweep_current (``benches/sweep_current.sp``)
    usable current (DR9) at vclamp 0.3 V, vref - 0.6 V, vref,
    vref + 0.6 V and vdd - 0.3 V, both ranges. From the operating point at
    zero current the input current ramps in 4 ms to 1.2 times the room to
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
    step, 10 mV times the slope of out against the command source at 1 mHz
    over the nominal Rf (10 Mohm and 1 Mohm). A point prints nothing unless
    the loop gain at 1 mHz is above 70 dB, the transimpedance is within
    30 % of Rf and out sits within 100 mV of vref.

sweep_overload (``benches/sweep_overload.sp``)
    overload recovery on the 10 Mohm range with the electrode in the bath,
    10 Mohm from ``in`` to vref beside the 4 pF electrode. The command
    steps through the 1 kohm source with 1 us edges from vref to 0.3 V
    (command=0.3) or to vdd - 0.3 V (command=vdd-0.3) at 20 us, holds
    there for 1 ms, which saturates the TIA, and returns to vref at
    1021 us. The transient runs to 1271 us with a maximum step of 50 ns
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

The clamp sweep was run again alone, ``make sweep SWEEPS=sweep_clamp`` on
commit e1bbdd7 (dirty only in documents), after its deck learned to print the
vclamp pin's current (pin_ua): its files here come from that run, and its
clamp error and feedthrough equal those of the full sweep. The pin draws
-1.74 to +7.23 uA at tt, -1.34 to +5.81 uA at ss_cold and -2.26 to +9.06 uA
at ff_hot over the command range.

The figures below come from one ``make sweep`` on the clean tree of commit
d2b5cc2 (the decks, configuration and target committed with these results
are the same), which exited 0 after 30 min 2 s of simulation with ``-j 3``
on a shared 8-core machine: loop 4 min 26 s, gm 9 min 52 s, noise
1 min 41 s, usable current 4 min 56 s, clamp 9 min 6 s. No run failed and
no limit row was missed.

Phase margin, 10 pF, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps (28, 25
and 31 points a range), locked limit 55 deg:

======== ===================== ===================== ==================
Corner   1 Mohm, lowest        10 Mohm, lowest       loop gain, 100 Hz
======== ===================== ===================== ==================
tt       71.9 deg at 3.0 V     88.3 deg at 1.9 V     85.8 dB or more
ss_cold  73.3 deg at 1.6 V     86.9 deg at 1.6 V     90.5 dB or more
ff_hot   70.6 deg at 3.3 V     88.4 deg at 1.5 V     73.8 dB or more
======== ===================== ===================== ==================

gm of tia_opamp, common mode 0.3 V to vdd - 0.3 V in 10 mV steps (271, 241
and 301 points), locked limit 20 %:

======== ========= =====================================
Corner   dev_pct   extremes against mid supply
======== ========= =====================================
tt       4.48 %    +4.48 % at 1.38 V, -0.26 % at 1.12 V
ss_cold  4.23 %    -4.23 % at 1.18 V, +1.66 % at 1.43 V
ff_hot   4.17 %    +4.17 % at 1.35 V, -0.10 % at 1.68 V
======== ========= =====================================

Input-referred noise, 10 Mohm, 1 Hz to 5 kHz, 4 pF, locked limit 6 pA
(the vref column equals CI's noise row):

======== ============= ============= ===================
Corner   0.3 V         vref          vdd - 0.3 V
======== ============= ============= ===================
tt       3.24 pA       3.37 pA       3.59 pA
ss_cold  2.88 pA       2.98 pA       3.14 pA
ff_hot   3.77 pA       3.93 pA       4.16 pA
======== ============= ============= ===================

The rise towards vdd - 0.3 V is the tia and bias shares (at tt 0.88 to
1.62 pA and 0.11 to 0.70 pA); the Rf share stays 2.88 pA.

Usable current (nA), into ``in`` and out of it, before ``in`` moves 1 mV;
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
     - +30.4 / -300 (-158)
     - +165 (+161) / -166 (-131)
     - +300 (+163) / -30.8
   * - tt
     - 1 Mohm
     - +303 / -2997 (-1252)
     - +1647 (+1534) / -1654 (-760)
     - +2993 (+954) / -309
   * - ss_cold
     - 10 Mohm
     - +26.4 / -235 (-109)
     - +131 (+128) / -131 (-104)
     - +235 (+88.6) / -26.7
   * - ss_cold
     - 1 Mohm
     - +263 / -2347 (-897)
     - +1303 (+1248) / -1308 (-510)
     - +2344 (+711) / -267
   * - ff_hot
     - 10 Mohm
     - +35.4 / -387 (-196)
     - +212 (+202) / -212 (-181)
     - +387 (+205) / -35.6
   * - ff_hot
     - 1 Mohm
     - +353 / -3863 (-1997)
     - +2111 (+1850) / -2119 (-1371)
     - +3865 (+2043) / -357

The points at vref - 0.6 V and vref + 0.6 V are in the run logs.

Clamp error ``in - vclamp`` and command feedthrough, vclamp 0.3 V to
vdd - 0.3 V in 100 mV steps, no cell (the clamp error of the two ranges
agrees within 0.02 mV):

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp error
     - Feedthrough, 10 Mohm
     - Feedthrough, 1 Mohm
   * - tt
     - +0.94 mV (0.3 V) to -1.18 mV (3.0 V)
     - 0.82 to 6.91 pA (most at 1.4 V)
     - 8.4 to 69.3 pA
   * - ss_cold
     - +0.43 mV (0.3 V) to -1.12 mV (2.7 V)
     - -0.26 to 5.49 pA (most at 1.4 V)
     - -2.4 to 55.1 pA
   * - ff_hot
     - +1.28 mV (0.3 V) to -1.43 mV (3.3 V)
     - 1.34 to 14.3 pA (most at 0.3 V)
     - 13.6 to 143 pA

The clamp error at ff_hot moves by 2.71 mV over the range, as DR19 found in
the first cut. The feedthrough does not stay near DR19's 1 pA: the output
offset itself moves with the command, by 8.4 mV from 0.3 V to 2.7 V at
ff_hot, of which the clamp error is 2.2 mV and the difference amplifier the
rest, so a 10 mV step near 0.3 V at ff_hot reads 14 pA on 10 Mohm, and one
in the pairs' handover near 1.4 V reads 5 to 7 pA at tt and ss_cold. The
same output change reads ten times the current on 1 Mohm.

The overload sweep was run alone, ``make sweep SWEEPS=sweep_overload
SWEEP_JOBS=2`` on commit e400d82, which exited 0 after 8 min 12 s (tt
198 s, ss_cold 153 s, ff_hot 136 s, two runs at a time, 15 min of CPU in
all). tia_opamp is being redesigned, so these figures will be rerun. In
every run the chain nodes, fb10, fb1, ``in`` and tia_out stayed within
-7 mV and vdd + 6 mV, and the channel held ``in`` within 1 mV and ``out``
within 0.4 uV of their final values over the last 80 us. Recovery after
a 1 ms command at the range limit, 10 Mohm range, electrode in the bath:

======== ============= ============= ============= ============= ============
Corner   in, 0.3 V     in, vdd-0.3 V out, 0.3 V    out, vdd-0.3  clamp error
======== ============= ============= ============= ============= ============
tt       19.5 us       20.6 us       60.8 us       61.9 us       -0.97 mV
ss_cold  20.3 us       21.5 us       73.2 us       74.4 us       -0.89 mV
ff_hot   17.9 us       19.2 us       49.6 us       50.8 us       -0.80 mV
======== ============= ============= ============= ============= ============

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

Design review
=============

Three readings of the plan against the specification, by readers who had only
those documents and who worked concrete cases by reading the plan and the
kit's model files, without simulation, found the faults below. A fourth
round measured the landed channel against its own benches with short
simulations (DR28 to DR34 and the bench findings BF5 to BF9).
Each is listed with its failing case, its severity, the fix that went in, and
the test or run that covers it, with its status. A status names the run that
set it. "Open" means that the test or run has not been made yet, and the
finding stays on the pending list where it guards a row.

Unless a status says otherwise, figures come from ``signoff run`` of
signoff/doupatch.toml, signoff/tia_opamp.toml and signoff/range_network.toml
at commit 531e433 (run R2 below). R4 is ``bash .ci/run`` on a fresh clone of
commit cb46b2b, which exited 0 in 15 min 18 s on 8 cores with SIGNOFF PASS
for all three configurations. It gave the same figures as R2 for every row
that R2 had, except noise (3.369, 2.977 and 3.932 pA at tt, ss_cold and
ff_hot against 3.371, 2.979 and 3.933 pA, from the corrected frequency grid of
the noise bench), the fast start-up at ff_hot (51.733 us against 51.727 us)
and input_bias_loop (DR13). An earlier CI run of commit 236a779 gave the same
figures as R4 but for input_bias_loop. In R2 tia_opamp and range_network are
simulated from their extracted layouts and bias and diffamp from their
schematics. ``bash .ci/run`` on a fresh clone of commit 7fa1bd9 gave the same
figures for every row of R2.

The third reading's statuses come from R5, ``bash .ci/run`` on a fresh clone
of commit 90638ff with an empty HOME, which exited 0 in 13 min 20 s on 8
cores with SIGNOFF OPEN for signoff/doupatch.toml (its one failed row,
supply_rejection, stands on the pending list) and SIGNOFF PASS for the two
analog configurations. R6, the same command on commit 3a9708e, gave
identical figures. R5 runs a later circuit than R2 and R4: tia_opamp's
summing stage and switch reference and the difference amplifier's op-amp
changed. The statuses of the first two readings keep the figures of the runs
they name; the README and the datasheet give every row's figure in R5.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR1
     - The res_xhigh_po body is a behavioural resistor that ngspice keeps
       silent in .noise, so Rf noise reads about half its true value.
     - blocks the noise row
     - ``set enable_noisy_r`` in the configuration's spice init, sparse
       solver, a lone check resistor of Rf's geometry in the noise bench that
       fails the run outside 5 % of 4kT/R, negative or nan contributions never
       lower the figure.
     - Met. The noise bench is a command bench that alone sets ``enable_noisy_r`` (DR11). R2 reads 3.37 pA at tt, 2.98 pA at ss_cold and 3.93 pA at ff_hot, with the check resistor within 0.001 % of 4kT/R at each corner. The measurement's tests run the kit resistor with and without the flag, and the quiet case fails.
   * - DR2
     - A 1:1 current switch leaves the PMOS-only region 26 % to 39 % below the
       NMOS-only region in gm.
     - blocks gm_flatness
     - PMOS pair in its own n-well tied to its tail, switch mirror ratio from
       the measured slope factors, both pairs in weak inversion.
     - Met. The kit's slope factors came out the other way round (n_n 2.16 to 2.20, n_p 2.00 to 2.08, from the tia bench at each corner), and the switch mirror is 15:14. dev_pct reads 4.17 % to 4.45 % over the three corners in 25 mV steps, and 4.08 % to 4.95 % over ten mismatch samples at tt (gm_flatness_mismatch), in R2. The gm/Id bench (gmid) sweeps one drawn finger of each pair device from a thousandth to ten times its operating current, found from the extracted follower's own gate voltage, at every corner: both pairs stay at IC 0.26 or below (highest the PMOS at ss_cold), and n_n/n_p at the operating currents reads 1.067 at tt, 1.054 at ss_cold and 1.078 at ff_hot against the mirror's 15/14 = 1.071, a predicted gm step of -0.4 %, +0.4 % and -1.1 % (``signoff sim signoff/doupatch.toml gmid`` at each corner, commit d9d3d01). In 10 mV steps (make sweep, commit d2b5cc2) dev_pct reads 4.48 % at tt, 4.23 % at ss_cold and 4.17 % at ff_hot.
   * - DR3
     - No DC current flows at ``in``, so the output shows offset over Rf and
       not bias current.
     - blocks the input bias measurement
     - Bias taken as the voltage across the selected Rf over the same run's
       low-frequency transimpedance, with tight tolerances and gmin 1e-15.
     - Replaced by DR13 for the input_bias row. The closed-loop cross-check (biasloop, row input_bias_loop) reads the bias the way this finding proposed, so the 10 pA test was run on it: a copy of commit cb46b2b with a 10 pA source into ``in`` moved the signed bias from +0.1941 to -9.8057 pA at ss_cold and from +0.1942 to -9.8058 pA at ff_hot, 70 C, a change of 10.000 pA at both (``signoff sim signoff/doupatch.toml biasloop`` at each corner, run once). Its first run found the bench dividing by the nominal Rf, which read the same 10 pA as 11.5 and 8.5 pA; the bench now divides by Rf's own value.
   * - DR4
     - Integrating the whole step response counts the electrode's fast charge
       and misreads Cm by -10 % to +25 %.
     - blocks the cell rows
     - Exponential fit from 30 us after the step over at least 1.1 ms, Cm from
       Rs, Rm and tau.
     - Met. The fit's unit tests pass (40 fC fast term, leak, inverted step, truncated record, a fast cell through a first-order lag). The cell bench reads 22.03 pF to 22.05 pF at tt and 21.96 pF to 22.18 pF over the ten mismatch samples in R2.
   * - DR5
     - A dead channel settles in no time and draws little current, so it
       passes startup and supply_current.
     - blocks the startup and supply rows
     - Settling timed from vdd at 90 %, figures printed only when out ends
       near vref, both bias sinks within a factor of two of 10 uA and the
       start-up branch under 1 % of the bias.
     - Met. A copy of commit de3aa8b with the start-up injector's gate tied to vss (``signoff sim ... startup`` and ``supply`` at each corner, run once) stays dead at tt, ss_cold and ff_hot with the 40/10 bias core, with both sinks under 2.1 pA, and neither bench prints a figure. With the first cut's 8/2 core the beta multiplier had started from leakage at tt and ff_hot.
   * - DR6
     - Rf drawn by squares comes out 9 % to 29 % high, and the cell row reads
       23.9 pF.
     - blocks cell_cm_typ
     - Rf sized from the kit's body equation, within 1 % at tt.
     - Met. rf_10m_typ reads 10.001 Mohm and rf_1m_typ 0.99999 Mohm at tt in R2, on the extracted range network.
   * - DR7
     - The worst loop case is ff_hot on the 1 Mohm range with 10 pF, where the
       feedback zero moves up to 427 kHz.
     - degrades phase margin
     - GBW of at least 20 MHz at ff_hot as well as 15 MHz at ss_cold.
     - Met. tia_gbw_hot reads 20.59 MHz at ff_hot on the extracted tia_opamp, and the loop bench reads 70.6 deg at ff_hot on the 1 Mohm range with 10 pF, in R2. The loop bench uses voltage injection alone. Middlebrook's two-injection result at the same break point, at ff_hot on the 1 Mohm range with 10 pF, reads 72.85, 71.81 and 70.54 deg at vclamp 0.3 V, 1.8 V and 3.3 V against 72.89, 71.84 and 70.58 deg by voltage injection, with the same crossover within 0.3 kHz (``signoff sim sweeps/loopcheck.toml loopcheck --corner ff_hot``, commit d9d3d01, run once outside CI). The crossover lies at 1.1 to 1.3 MHz, not the 0.5 to 0.6 MHz of the plan's one-pole estimate. In 100 mV steps of vclamp with 10 pF (make sweep, commit d2b5cc2) the lowest margin is 70.6 deg at ff_hot on the 1 Mohm range at 3.3 V.
   * - DR8
     - ngspice drops the Rf temperature coefficient, so bandwidth at ss_cold
       and noise at ff_hot read optimistic.
     - degrades margin, hidden in CI
     - Budgets and the model carry the coefficient, crossings rerun with the
       sheet resistance scaled.
     - Met. The range network bench reads the same Rf at 0 C and 70 C at the slow corner (11.50 Mohm), which shows the coefficient is dropped. The crossing runs scale Rf by +6.7 % at 0 C and -9.9 % at 70 C (see Crossings). The model carries the kit's body law (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C) as a parameter, and the model bench prints both bandwidths with it on; the datasheet lists them as estimates (R4).
   * - DR9
     - Full scale is reachable only for vclamp near vref.
     - degrades margin
     - Linearity bench at vclamp = vref, usable current listed against vclamp.
     - Met. The linearity bench runs at vclamp = vref (0.012 % to 0.022 % in R4). make sweep (commit d2b5cc2) records the usable current at vclamp 0.3 V, vref - 0.6 V, vref, vref + 0.6 V and vdd - 0.3 V on both ranges at every corner, from slow transient ramps of the input current, because a dc sweep restarts every point under signoff's ngspice mode. The TIA output swings to within a few millivolts of the rails, so at vclamp = 0.3 V the 10 Mohm range clamps +26 to +35 nA before ``in`` moves by 1 mV, not the 9 nA of the failing case; the datasheet lists every point.
   * - DR10
     - The diffamp resistors, the 1/f exponent and the vclamp load were under
       counted in the budgets.
     - cosmetic
     - Budgets corrected.
     - Met. The noise bench prints each block's share (at tt in R2: tia 1.24 pA, range 2.88 pA, diffamp 1.20 pA, bias 0.30 pA). The dnoise bench compares the diffamp alone, its inputs at ac ground, with sqrt(6 4kTR + 9 en^2) from its own R and its op-amp's en measured in the same deck: the largest deviation from 20 kHz to 100 kHz is 0.13 % at worst (ss_cold) (row diffamp_noise, at most 5 %, R4). The bias line's own noise is left out there, because the check feeds an ideal 10 uA.
   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - SR1
     - With only the electrode on ``in``, tia_out sits at ``in`` and the
       unselected gate sees about 50 uV, so its channel leakage, which a real
       cell current drives up to the full output swing, is never measured.
     - blocks the input bias measurement
     - The bias bench adds runs with a cell current that drives tia_out to
       0.3 V and vdd - 0.3 V, and adds the change of the current through the
       unselected Rf to the bias current.
     - Fixed. The bias bench of DR13 holds ``out`` of the range network at 0.3 V, vclamp and vdd - 0.3 V. switch_leak reads 0.26 pA at ss_cold and 0.40 pA at ff_hot at 70 C in R2.
   * - SR2
     - A signed deviation passes a one-sided limit: a gm 26 % low prints -26
       and passes ``max = 20``, and a bias of -8 pA passes ``max = 5``.
     - blocks gm_flatness and input_bias
     - dev_pct, ib_pa and inl_pct are the largest absolute values over their
       sweeps and both ranges.
     - Fixed. gm, bias and linearity print the largest absolute value over their sweeps and both ranges, and the model bench prints bw_err_pct as the largest absolute error over three commands (bw_err_signed_pct keeps the sign). This status is from commit b9c1b5a for gm, bias and linearity and from R4 for the model.

Review of the first cut
-----------------------

The first cut was measured against cases outside its benches, and the
revised plan for layout, model, faults and crossings was read once more
against concrete cases, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR11
     - ``enable_noisy_r`` set for every bench makes ngspice take the square
       root of a negative body resistance at kilovolt Newton iterates, which
       voided phase_margin, input_bias and three stretch rows.
     - blocks phase_margin, input_bias and three stretch rows
     - The noise bench is a command bench that runs ngspice with
       ``-D enable_noisy_r`` on its own deck. No other bench sets the flag.
     - Met. Every row prints a figure at every corner and sample in R2, and the check resistor holds within 0.001 % of 4kT/R. Damped source stepping stays in the channel benches, because plain Newton lands the range network on false points kilovolts away without the flag too (see the design failures).
   * - DR12
     - The bias block spent 1.23 pA of 3.57 pA at tt, with no budget line.
     - degrades noise margin
     - Every bias core, mirror and sink device is 40/10, which cuts their
       flicker noise about five times. No filter was needed.
     - Met. share_bias_pa reads 0.30 pA at tt, 0.27 pA at ss_cold and 0.35 pA at ff_hot, and noise_typ 3.37 pA, in R2.
   * - DR13
     - 0.2 pA across the selected Rf is 2 uV on 10 Mohm, below what reltol
       1e-5 resolves, and tighter tolerances land on false points.
     - blocks input_bias
     - Port currents of range_network alone, ``in`` at vclamp and ``out`` at
       0.3 V, vclamp and vdd - 0.3 V, both ranges, three vclamp values, plus
       the current into tia_opamp's inn as a follower. With ``out`` at
       vclamp the bias is the ``in`` port current. Across the swing it is the
       current into the unselected branch, from the voltage over its measured
       resistance, because the selected branch then carries signal.
     - Met. ib_pa reads 0.20 pA at ss_cold and 0.21 pA at ff_hot, 70 C, in R2. The port current and the unselected branch's current agree within 0.9 % at each quiet point. The closed-loop cross-check, the input_bias_loop row, takes its operating point from 1 ms of power-on transient alone at gmin 1e-15 and reltol 1e-7, because every dc method lands on a false point there. It divides the voltage over the selected Rf by Rf's own value from an ac test current in the same deck, and reads 0.1941 pA at ss_cold and 0.1942 pA at ff_hot, 70 C, 10 Mohm, vclamp at vref, against block sums of 0.194 pA at both points. Until the DR3 run above it divided by the nominal 10 Mohm and read 0.223 and 0.165 pA, the 15 % spread of Rf (see the design failures).
   * - DR14
     - The channel's own lag tau_f scales the fitted amplitude by
       tau/(tau - tau_f), so a cell of tau near 75 us reads 6.5 % high.
     - degrades cell_cm margin
     - The fit multiplies the amplitude by (1 - tau_f/tau), with tau_f from
       an ac analysis in the cell deck.
     - Met. A synthetic 7.5 pF cell through a 5 us lag reads within 1 %, and without the correction more than 5 % high (unit tests). The cell bench reads 22.03 pF to 22.05 pF at tt in R2.
   * - DR15
     - The model applies Rf's temperature coefficient and the transistors
       cannot, so the bandwidths differ by 11 % at ff_hot.
     - blocks model_bw at ff_hot
     - The coefficient is a model parameter, off for bw_err_pct.
     - Met. The model bench runs the model with the coefficient off and compares its 10 Mohm bandwidth with the transistor channel at vclamp 0.3 V, vref and vdd - 0.3 V. bw_err_pct reads 0.97 % at tt, 1.29 % at ss_cold and 0.79 % at ff_hot (R4). With the coefficient on, the model's 10 Mohm bandwidth at ff_hot moves from 44.8 kHz to 50.3 kHz, the 11 % of the failing case.
   * - DR16
     - Once a block is drawn its extraction is simulated, so a fault that
       patches only the schematic breaks LVS instead of a figure.
     - blocks the faults check
     - switch_reference patches ip/tia_opamp.spice and layout/tia_opamp.tcl
       together and rebuilds the layout.
     - Met. switch_reference is caught by gm_flatness, cf10_plates_swapped by lvs of range_network, and cf10_tenfold (the 10 Mohm Cf ten times larger in the schematic and the layout script, with the larger plate placed so that it still reaches in and fb10) by the project's row model_bw_10m, in R4. On a patched copy at tt the model's 10 Mohm bandwidth reads 3.19 kHz against 33.6 kHz, and model_bw still passes at 0.09 %, because model and transistors move together (``signoff sim ... model --corner tt`` at commit 50eea21). The fault first crashed the model bench through the noise measurement's own check (see the design failures).
   * - DR17
     - Extraction multiplies simulation time by the device count.
     - degrades the CI aim
     - Pair devices in four units of four 50 um fingers (PMOS) or two
       25 um fingers (NMOS), each other device in the fewest fingers that
       fit. The extracted tia_opamp has 151 devices against 73 in the
       schematic. Magic's extraction as signoff makes it is fast enough, so
       no own extraction is used.
     - Met. R2 took 11 min 20 s for signoff/doupatch.toml and 72 s for the two analog configurations on 8 cores. R4, with the model, dnoise and biasloop benches added, took 15 min 18 s for the whole of CI, of which 622 s for the spec check and 180 s for the faults check of doupatch.toml. The CPU time of each bench is in the README.
   * - DR18
     - The crossings understated the temperature coefficient.
     - degrades margin
     - Rf scaled by +6.7 % at 0 C and -9.9 % at 70 C in the crossing runs.
     - Met. See doc/crossings.rst.
   * - DR19
     - The clamp error ``in - vclamp`` moves with the command, which shows as
       false current on a command step.
     - degrades the cell's Rm and the holding potential
     - Report the clamp error and the command feedthrough in the datasheet.
     - Reported. make sweep (commit d2b5cc2) records ``in - vclamp`` and the feedthrough in 100 mV steps on both ranges at every corner. The clamp error spans +1.28 to -1.43 mV at ff_hot, as in the failing case, but the feedthrough is larger than its estimate: up to 14.3 pA per 10 mV step on 10 Mohm at ff_hot (0.3 V) and 5 to 7 pA near the handover at 1.4 V at tt and ss_cold, because the output offset changes with the command as well. The datasheet lists both. The TIA's offset change has not been reduced.

Third reading: clamp accuracy and the modes
-------------------------------------------

The signed-off channel was measured against cases outside its benches, a
seal test among them, and the plan's new sections on clamp accuracy and on
the modes were read once more against concrete cases, without simulation.
DR21 to DR23 belong to the modes, which are not built yet, and stay open
with them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR20
     - With no cell, a 10 mV command step reads -0.8 to -2.5 pA at tt,
       -1.5 to -14.5 pA at ff_hot and -5 to -7 pA in the pairs' handover
       near 1.4 V, so a 10 Gohm seal reads negative and a 1 Gohm seal 4 % to
       40 % off.
     - blocks the seal test
     - The handover completes below vref - 0.2 V at every corner, the TIA's
       own offset step is cut (DR24), and the difference amplifier's op-amp
       reaches 80 dB of CMRR. The mismatch share is reported, and the user
       subtracts each channel's feedthrough measured with the well open.
     - Met in R5 (extracted). feedthrough_window reads 0.157, 0.134 and 0.205 pA at tt, ss_cold and ff_hot, and feedthrough_range 0.261, 0.185 and 0.591 pA. The same bench on the circuit of commit fec2712 read 6.38, 3.67 and 4.77 pA in the window and 6.93, 5.49 and 14.3 pA over the range (``signoff sim signoff/doupatch.toml feedthrough`` at each corner, run once). The current switch now carries 90 % of the tail at 1.231 V at tt, 1.272 V at ss_cold and 1.190 V at ff_hot (handover_done, 219, 28 and 410 mV below vref - 0.2 V), against 1.498, 1.528 and 1.478 V before (the handover bench on the circuit of fec2712, run once). diffamp_cmrr reads 96.3 dB at worst (ff_hot), against 49 to 59 dB before. Over ten samples at tt the feedthrough at vref has a sigma of 0.86 pA (feedthrough_sigma); the TIA's share, printed as the offset slope of each point, stays under 0.04 pA in every sample, so the difference amplifier's resistor ratio sets it. The datasheet tells the user to subtract each channel's open-well feedthrough.
   * - DR21
     - The series-resistance correction feeds back the current that charges
       the electrode through Rf, and needs a lag longer than the uncorrected
       cell.
     - blocks rsc_speed and rsc_margin
     - Electrode capacitance compensation before the correction.
     - Open. The modes are not built yet; rscomp, cpcomp and their rows are
       on the pending list.
   * - DR22
     - A fixed correction code is full correction at the slow corner, where
       codes 14 and 15 oscillate.
     - blocks rsc_margin at ss_cold
     - The benches pick the code from the corner's Rf.
     - Open, with the modes.
   * - DR23
     - The current clamp's rows do not fit the model cell, and offsets
       inject current.
     - blocks cc_current and mode_change
     - cc_current as a slope, the zero-command current reported with its
       sigma, a budget for the bootstrap's gain error.
     - Open, with the modes.
   * - DR24
     - The TIA's own step in the handover, about 0.63 mV, cannot be lowered
       by moving the handover.
     - blocks feedthrough_range
     - The summing stage's cascodes are equal on both sides.
     - Met. A follower of tia_opamp alone (schematic, dc sweep of the common mode in 10 mV steps, outside CI) stepped its offset by 1.8, 1.2 and 2.0 mV across the handover at tt, ss_cold and ff_hot with the unequal cascodes, and by 0.11, 0.06 and 0.18 mV with equal ones. At the handover's centre found by the feedthrough bench (1.18 to 1.20 V) the feedthrough reads -0.26, -0.18 and -0.59 pA in R5. gm_flatness reads 5.08 % at worst (ss_cold), against 4.45 % before, and the loop's lowest margin 70.5 deg against 70.6 deg. tia_gbw_hot rose from 20.59 to 20.82 MHz and tia_follower_margin from 62.9 to 63.8 deg at ff_hot; more margin was tried and costs supply current (see the datasheet's misses).
   * - DR25
     - The output sits at -7.3 mV at tt and -11.5 mV at ff_hot with no
       current, -0.73 nA of false holding current on 10 Mohm.
     - degrades the holding-current reading
     - The difference amplifier's second stage is sized against its load
       mirror's current density.
     - Met in R5. offset_systematic reads -0.10, -0.06 and -0.20 mV at tt, ss_cold and ff_hot, against -7.3, -6.7 and -11.5 mV before. The twenty offset samples at tt have a mean of -1.27 mV and a sigma of 2.80 mV (offset_sigma). The difference amplifier alone (dcmrr bench, vtia at vclamp) sits -0.015, -0.001 and -0.035 mV from vref.
   * - DR26
     - Supply ripple reads as 6 to 8 pA per mV at 10 kHz on 10 Mohm.
     - degrades noise in a multi-channel chip
     - The difference amplifier's op-amp is reworked for supply rejection.
     - Missed; supply_rejection stands on the pending list. R5 reads 3.31, 3.85 and 2.94 pA/mV at tt, ss_cold and ff_hot, worst at 5 kHz, and 0.67, 0.78 and 0.59 pA/mV at 1 kHz. The ripple does not come through the difference amplifier: with its op-amp reworked its own share fell from 0.04 to 0.001 pA/mV and the row did not move. It comes through tia_opamp, whose folding nodes a1 and a2 follow vdd through the cascode bias vcp and reach ``in`` through the NMOS pair's gate-drain capacitance. An ideal vss-referenced vcp (a diagnostic, not a design) gives 0.66 pA/mV at 5 kHz at tt. An RC low-pass on vcp would need about 45 pF with 10 Mohm. The NMOS pair at half its width reads 1.54 pA/mV on the schematic at tt (2.42 pA/mV at full width) and raises noise_typ to 3.48 pA. Cascodes on the NMOS pair's drains with an ideal bias 0.95 V above ntail read 0.57, 0.78 and 0.54 pA/mV on the schematic at tt, ss_cold and ff_hot (``signoff sim ... psrr --schematic`` on copies, run once each). That cascoded pair, with a transistor bias and its layout, is the fix, left for a later revision.
   * - DR27
     - After an overload the simulation can sit on a false kilovolt state of
       the resistor chain that looks like a latch.
     - hides overload recovery
     - Overload transients carry a 50 ns maximum step, and every chain node
       is checked at every time point.
     - Recorded by make sweep (sweep_overload) at every corner, both directions, with every chain node, fb10, fb1, ``in`` and tia_out checked at every time point against -0.5 V to vdd + 0.5 V. The first sweep, with a 50 ns step, caught a false state at ss_cold from 0.3 V (chain nodes from -1.3e8 V to 6.1 kV, ``in`` at 6.1 kV at the end) and printed an error and no figure; the sweep now steps at 20 ns. With 20 ns every run recovers: ``in`` within 1 mV in 18.4 to 21.9 us and ``out`` within 100 uV in 49.9 to 74.6 us after the release, worst at ss_cold (``make sweep SWEEPS=sweep_overload``, doc/sweeps/sweep_overload).

Bench findings
--------------

A reading of the benches found places where a dead, unstable or numerically
false circuit could still print a passing figure. Each is mended and was
shown once on a broken copy, which now prints an error and no figure.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Broken copy, status
   * - BF1
     - The tia bench folded the phase margin into 0 to 360 deg, so an
       unstable follower at -20 deg printed 340 deg and passed
       tia_follower_margin, then tia_gbw and tia_gbw_hot. It printed its
       lowest figures whatever its live check said, and checked the
       operating point at mid supply alone.
     - blocks tia_follower_margin, tia_gbw and tia_gbw_hot
     - The margin is folded into -180 to +180 deg. An operating point at
       each common mode (vdd/2, 0.3 V and vdd - 0.3 V) checks that the
       output follows within 5 mV, the tail nodes, the bias line and the
       supply current, and every figure is printed only when it passes and
       the follower is stable with gain.
     - Mended. A copy with tia_opamp's Miller capacitors removed from the schematic and the layout script together (LVS matched) read 95.78 MHz and 276.75 deg with the old bench and passed all three rows; the new bench printed ``error: follower unstable or without gain`` at each common mode (margins -77.4, -83.2 and -83.2 deg) and no figure (``signoff sim signoff/doupatch.toml tia --corner tt``, run once). The healthy amplifier prints the same figures as before at every corner.
   * - BF2
     - The loop bench checked only that the loop gain at 100 Hz exceeded 10.
     - blocks phase_margin
     - Before each margin an operating point checks that ``in`` holds within
       5 mV of the vclamp pin and that fb10, fb1 and the middle node of each
       chain (r10_20, r1_2) lie within the supply.
     - Mended. A copy of the loop deck with r10_20 started at 1 kV and without the stepping options landed at vclamp 0.3 V with ``in`` at -10.4 kV, r10_20 at -5.2 kV and r1_2 at -10.9 kV, and the bench printed ``error: loop not holding at vclamp 0.3`` for that point (``signoff sim ... loop --corner tt --at rng=0 --at cin=4p``, run once). The old bench also printed an error in that state, because ``in`` itself was off; no state was found with ``in`` sane and only the chain at kilovolts, so the new check is shown on a state the old one caught too.
   * - BF3
     - The offset bench could read the offset from the 1 ms transient
       fallback, which leaves about 1.5 mV at ``out``.
     - degrades offset_sigma and the offset row
     - Only a converged operating point is read. It is solved twice from a reset circuit, and a difference of more than 10 uV between the two prints an error, because a transient fallback gives two different results.
     - Mended. A copy that forces the transient fallback printed ``error: no converged operating point, out - vref -931.141 mV, in - vclamp 79.404 mV, 1.55689E+06 uV apart between two solutions`` and no figure; the old bench on a similar copy printed out_mv = -5.0231 (``signoff sim ... offset --corner tt --samples 0``, run once). The twenty samples converge without a fallback.
   * - BF4
     - After the switch reference moved, the loop bench's transient fallback
       ended on a false state of the 10 Mohm chain (``in`` at 254 kV) at
       vclamp 0.3 V and 0.675 V at ff_hot, and the model bench's at 0.3 V
       at tt. The loop bench printed a dead loop, which signoff reads as a
       miss.
     - blocks phase_margin and model_bw
     - Every chain node carries its schematic name as a label in the range
       network's layout, and every channel and loop deck starts each of them
       at the hold potential (benches/chain.spice,
       benches/chain_channel.spice).
     - Mended. Dynamic gmin stepping now comes first in every channel deck; it converges at vclamp 0.3 V in about 4 s, where source stepping failed and the fallback took 35 to 90 s. In R5 every loop point and every model bench command reads a live figure at every corner, and the spec check took 573 s against 1443 s on the tree before the change.

Fourth reading
--------------

The channel was measured once more against its own benches after the
clamp-accuracy repair, hunting for figures that rest on something other than
the circuit as it runs. Statuses come from R9 (see the README), ``bash
.ci/run`` on a fresh clone with an empty HOME, and from the one-off runs they
name. DR32 to DR34 belong to the next revisions of tia_opamp and to the
compensation modes.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR28
     - ngspice accepts a solution once each node moves less than reltol
       |v| + vntol, 1.65 mV at 1.65 V, which is 165 pA on 10 Mohm. At tt an
       operating point at vclamp = vref gave out - vref = -0.10 mV, one
       reached from vref + 10 mV gave -1.33 mV, and a transient from
       power-on settled at -1.33 mV.
     - voids picoampere readings of operating points and transients
     - Every operating point or transient whose figure rests on less than
       10 uV at ``out`` or across Rf runs at reltol 1e-6, vntol 1e-10,
       abstol 1e-16 and gmin 1e-15, its operating point taken from a
       power-on transient with the sources ramped (offset, cell, startup,
       biasloop, sweep_current, sweep_overload), or takes its figure from
       an ac analysis at a converged point (feedthrough, clamp sweep).
     - Run in R9. In the offset bench the operating point reached back from vref + 10 mV sat 279 uV from the direct one at default tolerances (0.178 against -0.101 mV); at the resolving tolerances the two agree within 0.034 uV, and the bench refuses a figure when they differ by 10 uV (a copy whose power-on point was cut at 40 us printed ``error: no resolved operating point`` and no figure). offset_systematic reads -0.101, -0.059 and -0.202 mV. In the cell bench the steady current of the fit agrees with operating points at the stepped command within 0.04 pA (9.897 against 9.862 pA without the leak, 98.831 against 98.792 pA with it) once each record runs 3 ms past the step; with the old 1.25 ms it read 0.2 pA high, which is what moved the fitted Rm (977 to 997 Mohm at tt, 800 to 856 Mohm at ss_cold), while Cm moved by 0.04 pF at most. Ten times tighter tolerances (reltol 1e-7) moved offset, cell, startup and the overload sweep by nothing at the printed digits, biasloop by 0.0001 pA against its 4.8 pA margin, and sweep_current's usable current at 10 Mohm and 0.3 V by 0.8 %, a figure with no limit whose ``in`` moves unevenly once tia_out clips (copies, ``signoff sim`` at tt, run once each). supply, ratio and linearity keep their tolerances, because ten times tighter ones moved their figures by nothing.
   * - DR29
     - The block benches fed their op-amps an ideal 10 uA, where the bias
       block sinks 7.38 uA at ss_cold and 15.0 uA at ff_hot. With 15 uA
       tia_opamp's follower margin into 5 pF is 54.2 deg, where the bench
       printed 63.75 deg.
     - voids the op-amp block rows
     - Every block bench (tia, gm, sweep_gm, gmid, handover, dcmrr, dloop,
       dnoise and the follower of the bias bench) gives each op-amp copy
       its own instance of the bias block at the same corner, with the
       other sink into a pfet diode as an op-amp's bias pin takes it, and
       refuses a figure when a sink lies outside 5 to 20 uA.
     - Run in R9. tia_follower_margin fails at ff_hot, 54.16 deg at a common mode of 3.3 V against 60 deg (64.78 and 68.82 deg at tt and ss_cold), and stands on the pending list for the tia_opamp revision with a flatter bias. With the same bench fed an ideal 10 uA it reads 63.75 deg (copy of the bench, ``signoff sim signoff/doupatch.toml tia --corner ff_hot``, run once). The locked rows hold: gm_flatness 8.38 % at worst (ff_hot, 4.18 % before), diffamp_margin 61.9 deg (ff_hot, 67.0 deg before). tia_gbw reads 15.97 MHz at ss_cold (1.2 V), 0.97 MHz above its limit; handover_done 63.9 mV at ss_cold (28.0 before); diffamp_cmrr 90.6 dB at ff_hot (96.3 before); diffamp_noise 0.21 % at worst. A copy with an extra 15 uA forced into the follower's bias line printed ``error: bias sink outside 5 to 20 uA`` and no figure; a copy without the bias core's resistor printed ``error: bias dead`` and the sink error and no figure. No copy was found in which the bias block starts dead by itself at the operating point: without its start-up transistor, and with its core started at zero current, it still reached 10.0 uA.
   * - DR30
     - The tia bench took the lowest GBW from three common-mode points and
       missed the pairs' handover, where GBW dips.
     - overstates tia_gbw_hot
     - The tia bench sweeps the common mode from 0.3 V to vdd - 0.3 V in
       0.1 V steps with mid supply and the handover's centre added, the
       centre found in the deck from a replica of the switch mirror (shared
       with the handover bench).
     - Run in R9. With an ideal 10 uA at ff_hot the sweep finds 20.60 MHz at 1.2 V and 1.3 V against 20.825 MHz from three points (copy of the bench, run once). With the bias block's current tia_gbw_hot reads 30.29 MHz at ff_hot and tia_gbw 15.97 MHz at ss_cold, both at points the three-point bench did not visit.
   * - DR31
     - The feedthrough bench read the slope of ``out`` against ground, so
       most of its window figure was the bench's 100 ohm vref source
       carrying the difference amplifier's vref current.
     - misplaces the feedthrough figure
     - Every bench that reads the output reads out - vref at the pins
       (feedthrough, clamp sweep, ac, psrr, noise, offset, cell, startup,
       supply, ratio, linearity, sweep_current, sweep_overload). The clamp
       sweep prints the vref pin's current at each point for the datasheet.
     - Run in R9. feedthrough_window reads 0.017, 0.126 and 0.016 pA at tt, ss_cold and ff_hot (0.157, 0.134 and 0.205 pA read against ground in R5), feedthrough_range 0.427, 0.334 and 0.779 pA (0.261, 0.185 and 0.591 pA), because the vref term had hidden part of the TIA's step in the handover. With the bench's vref source at 1 kohm and no circuit change the old bench failed feedthrough_window at 1.646 pA and the new one reads 0.01656 pA, against 0.01655 pA with 100 ohm (copies, ``signoff sim ... feedthrough --corner tt``, run once each). The vref pin current falls by 1.66 uA per volt of command at tt (sweep_clamp).
   * - DR32
     - Supply ripple reaches ``in`` through the NMOS pair's gate-drain
       capacitance.
     - blocks supply_rejection
     - Cascodes on the NMOS pair's drains, in the next tia_opamp revision.
     - Open. supply_rejection stands on the pending list (R9 reads 3.31, 3.85 and 2.94 pA/mV).
   * - DR33
     - The cascode costs 3 to 6 deg of follower margin, and the signed-off
       phase margin rests on the excess bias current at ff_hot.
     - blocks the tia_opamp revision
     - Floors instead of today's margins, a flatter bias current, and
       output-stage current if needed.
     - Open, with the tia_opamp revision.
   * - DR34
     - cpcomp's injection capacitor loads ``in`` with every code low.
     - breaks the loop rows with the compensation off
     - The loop rows are held with the capacitor in place.
     - Open, with the modes.

The same reading mended the benches below. Each was shown once with a
broken copy, outside the project, which the old bench passed and the new one
refuses.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Broken copy, status
   * - BF5
     - The range network bench divided the switch leakage by an Rf it never
       bounded.
     - degrades switch_leak and the model's leakage
     - Both Rf values must lie within 30 % of nominal before any figure.
     - Mended. A copy with one 10 Mohm unit cut read rf10 at 2.5e14 Mohm and met switch_leak at 0.308 pA with the old bench; the new one printed ``error: rf10 2.49046E+20 ohm ... no figures printed``. With the chain shorted by 1 kohm the old bench met switch_leak again and the new one refused (``signoff sim ... rf --corner tt --schematic``, run once each).
   * - BF6
     - The start-up, supply and closed-loop bias benches judged life from
       ``out``, the bias sinks and ``in`` only, so a kilovolt state inside a
       resistor chain passed, and the bias bench's transient fallback held
       the supply at its final value.
     - degrades startup, supply_current and input_bias_loop
     - Every node of both chains, with fb10 and fb1, within 0.5 V of the
       rails over each transient, and between them at the bias bench's
       operating point, whose power-on fallback ramps the sources.
     - Mended. No lasting kilovolt chain state could be made that the old benches passed: a chain node started at 1 kV ran away to 1e8 V and took ``out`` with it, which the old checks caught too, and the bias bench's operating point either found the true point or did not converge. An excursion that recovers could be made: a copy with r1_2 started at 100 V passed the old supply bench at 649.058 uA and the old start-up bench at 135.97 us (64.7 us healthy), and the new ones printed ``error: ... chain nodes from 0 V to 100 V`` and no figure (``signoff sim ... --corner tt``, run once each). The bias bench's fallback ramps the sources over 100 us with optran's own ramp, because a pwl supply stays at its time-zero value inside optran.
   * - BF7
     - The cell bench took the fit's lag from an ac analysis with no
       transimpedance or hold check.
     - degrades cell_cm and cell_cm_typ
     - The lag is taken only when the 10 Mohm range reads within 30 % at low
       frequency and ``in`` holds the vclamp pin within 5 mV.
     - Mended. A copy that took the lag on the 1 Mohm range read tauf 0.46 us and cm_pf 22.40 to 22.45 with the old bench; the new one printed ``error: 10 Mohm range not live for the lag, transimpedance 1.00191E+06 ohm at 100 Hz`` and no figure (``signoff sim ... cell --corner tt --samples 0``, run once).
   * - BF8
     - The noise measurement counted a nan or negative leaf as zero and
       skipped the gain check wherever the total was nan, so a file whose
       gain could be checked nowhere passed.
     - degrades noise and noise_typ
     - The measurement fails when the gain check runs at no point of the
       band, and prints the count of dropped leaves and the band points it
       could not check.
     - Mended. Two new tests (a file whose onoise and inoise are nan at every band point, and the printed counts) fail on the old measurement and pass on the new one (``python3 -m pytest -q tests``).
   * - BF9
     - The feedthrough bench checked fb10 and fb1 but no inner chain node,
       and the 10 pF loop sweep and the loop check lacked the loop bench's
       live check.
     - degrades feedthrough_window, feedthrough_range and the loop records
     - Each checks ``in`` against the vclamp pin and every chain node
       between the rails at each point's operating point, with the
       thresholds that every channel bench now takes from one file.
     - Mended. A feedthrough copy with a 5 V source inserted in the 10 Mohm chain (r10_20 to r10_29 5 V high, fb10 and fb1 normal) passed the old bench at 0.157 pA and made the new one print ``error: loop not holding ... chain nodes from 1.64734 V to 6.64734 V``. A loop sweep copy with one PMOS pair device at a tenth of its width held ``in`` 149 mV off the vclamp pin at 0.3 V; the old sweep printed 89.5 deg and the new one an error (``signoff sim sweeps/sweep.toml sweep_loop --corner tt --schematic``, one point, run once each).

Readability of the benches was mended at the same time: one board file
(benches/board.spice) and one chain list serve every channel deck, the three
loop decks share one open-loop copy of the channel that ``make unit`` compares
line for line with ip/doupatch.spice, the thresholds of the live checks stand
once in benches/live.spice with their reasons, and the tia bench names its
op-amp copies for what they measure.

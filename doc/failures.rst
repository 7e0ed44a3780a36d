Design failures
===============

Each failure met while the blocks were designed, with its cause and the fix
that went in. Figures are from schematic runs, except where a note names the
extracted core; every one is a single run outside CI, with ``signoff sim``
or ngspice on a copy, unless the note names a CI run.

Start-up pull-up shorter than drawn
-----------------------------------

A start-up pull-up of l = 40 um stopped ngspice with "could not find a valid
modelname". The kit's pfet_g5v0d10v5 bins end at l = 20 um. The pull-up is now
two l = 20 um devices in series.

Difference amplifier margin of 38 degrees
-----------------------------------------

The 200/2 input pair (0.55 pF gate capacitance each) on the 66.7 kohm node of
the resistor network set a pole near 2 to 3 MHz, and the output device against
the 20 pF load another near 7 MHz. Cc was raised to 8.5 pF, for a loop crossing
near 1.6 MHz, and an 8.4 kohm res_high_po in series with Cc puts a left
half-plane zero on the input pole.

Difference amplifier flicker noise
----------------------------------

The first cut gave 2.37 uV/rtHz at 1 Hz at the output against 2 uV/rtHz in the
noise budget. The NMOS load mirror (20/10) dominated, not the input pair. The
load is now 30/20, which gives 1.65 uV/rtHz.

Unknown subcircuit in the diffamp loop bench
--------------------------------------------

The loop bench instantiated only the inner op-amp of diffamp, and signoff
includes a cell's file only when the deck instantiates the listed cell by name.
The bench now also instantiates the whole diffamp, which gives its output level
and gain error.

Plot names in ngspice control loops
-----------------------------------

ngspice numbers plots across analyses (the first ac plot after two op runs is
ac3), so fixed plot names picked the wrong data. Benches keep the plot name
in a variable after each run, and keep loop counters and results in control
variables, because a ``let`` vector belongs to the plot that was current when
it was made.

Noiseless feedback resistor
---------------------------

``set enable_noisy_r`` inside a ``.control`` section has no effect, because the
netlist has already been parsed, and the res_xhigh_po body stays noiseless.
The noise bench passes it on the command line (``ngspice -b -D
enable_noisy_r``) for its own deck, and its check resistor fails the run
whenever the body is silent.

Range switch leakage at L = 0.5 um
----------------------------------

The 1 Mohm transmission gate at L = 0.5 um leaked 2.3 to 3.3 pA through the
unselected branch at ff_hot, half of the input bias limit, through
drain-induced barrier lowering. Every range switch is now L = 1 um.

Double-counted noise contributions
----------------------------------

ngspice lists both a device's total and its parts (thermal, flicker), so a sum
over every contribution doubles the noise. The noise measurement sums the
leaves only.

Current-switch reference above the input range
-----------------------------------------------

Two stacked NMOS diodes put the switch reference vsw at 2.29 V, so the PMOS
tail was never steered. A composite diode (two 2/1 devices in series with a
common gate) gives about the NMOS threshold plus 0.45 V, 1.21 V to 1.30 V over
the corners.

Slope factors opposite to the plan
----------------------------------

The kit gives the NMOS pair a larger weak-inversion slope factor than the PMOS
pair (about 2.2 against 2.0 at tt, measured as gm UT/Id on the pair devices),
the reverse of the plan's ranges, so the NMOS tail needs more current than the
PMOS tail. A mirror of 1.10 left 6.1 % of gm step at ss_cold. The switch mirror
is now 15:14 = 1.071, the measured ratio at tt, which keeps the deviation
under 4.5 % at every corner.

Tail current falling with common mode
-------------------------------------

An L = 2 um tail source lost current as the PMOS tail node rose, which tilted
gm in the PMOS-only region by -5.5 % at ss_cold. The tail is now L = 6 um.

Class-AB idle current over common mode
--------------------------------------

With fixed current sources at the bottom of the summing stage, the class-AB
branch carried the difference of the bias and the input-pair current, so the
output idle current swung from 45 uA to 135 uA over common mode and the
follower phase margin fell to 48 degrees. Both summing mirrors are now driven
from the left branch through a floating current source biased by replicas,
which holds about 100 uA.

Input pair length and phase margin
----------------------------------

An NMOS pair at L = 2 um, tried for flicker noise, cost about 8 degrees of
margin. The pair is back at L = 1 um, and the flicker budget is met by longer
summing-stage mirrors and left cascodes, which had been the largest flicker
sources.

Operating point of the whole channel
------------------------------------

With ``enable_noisy_r`` every res_xhigh_po body gets a noise source scaled by
1/sqrt(R(V)), and the kit's voltage coefficient makes R negative above about
500 V across one 79 um unit. ngspice's first Newton iterate and gmin stepping
put kilovolts on the floating feedback node of the unselected range, so the
run stopped with "out of range for sqrt" errors, and a transient kept retrying
the same bad iterate until "timestep too small". No circuit change in
tia_opamp moved the failure statistics. The channel benches now find the
operating point by damped source stepping alone
(``.options noopiter gminsteps=0 nodedamping``), transients from a supply ramp
use gear integration with steps of at most 50 ns, and the cell bench uses gear.
Single errors still occur in some operating points (about one in six over
perturbed circuits and mismatch samples), and those runs give no figure. For
the loop bench at ss_cold, a transient operating point (gear, 50 ns steps),
``rshunt`` of 1e12 and 1e14, gmin 1e-10, ``itl6`` 500 and ``srcsteps`` 5
were each tried once on the same commit: each moved the error to another
range or point, or left the loop unbiased, so none went in.

Transient operating point that had not settled
----------------------------------------------

Where source stepping fails, ngspice falls back to a 10 us transient, which
leaves ``in`` far from its operating point on the 10 Mohm range. The input
bias bench printed 234 pA from such a point before its hold check caught it.
Every channel bench checks that ``in`` follows vclamp within 5 mV before it
prints a figure.

Control-language pitfalls in the benches
----------------------------------------

Three slips in the ngspice control language gave wrong figures without an
error. A ``<`` or ``>`` in a ``let`` line is a redirection, so comparisons use
``lt`` and ``gt``. A vector named ``i`` in the constants plot is the imaginary
unit. ``compose`` reads a list of negative numbers as one difference, so each
value is put in parentheses.

Bias bench points that are no operating point
---------------------------------------------

At ss_cold and ff_hot, 70 C, with gmin 1e-15, some operating points of the
input bias bench do not converge by source stepping, and ngspice's transient
fallback returns a state that has not settled. One such point at ff_hot held
``in`` within 1 mV of vclamp and still read 3.1 nA. The hold check alone does
not catch every such point, so the bench's figure stays open until every
point converges by source stepping; this is not solved yet.

False operating points of the loop bench
----------------------------------------

With ``enable_noisy_r`` gone from every bench but noise, the loop bench first
ran with plain Newton. At ss_cold on the 10 Mohm range two vclamp points landed
with ``in`` at -10.7 kV, where the res_xhigh_po body law has no physical
meaning, and the loop read dead. Damped source stepping stays in the channel
benches, where it now converges at every point with the flag off.

Power-up transients that run away
---------------------------------

Without gear, the startup and supply benches ended with ``out`` at 13 mV and
tia_out at the rail at ss_cold and ff_hot. Printing the record showed ``in``
leaving 1.4 V at 25 us and reaching 22 V and then 10 kV, where the body law of
res_xhigh_po keeps it. One long step had put a Newton iterate above vdd. Gear
hid this only under some of ngspice's settings (it failed with the
``ngbehavior=hsa`` that signoff sets). Both benches now limit the step to
100 ns, where every corner starts up.

Nonlinearity read from solver tolerance
---------------------------------------

With tia_opamp extracted, the linearity bench read 0.107 % at tt against
0.018 % on the schematic. Its nine separate operating points ran at the
default reltol of 1e-3, which resolves only about 1.6 mV of a 1 V output, and
the residuals scattered from point to point. Tighter tolerances on separate
operating points, or on a dc sweep, landed on false points with the diffamp
output at 0 V. The bench now steps the current through nine levels of 100 us
in one transient at reltol 1e-5 and reads the end of each level.

Closed-loop bias cross-check
----------------------------

One closed-loop channel point was to confirm the block sum of the input bias.
At ff_hot, 70 C, the first operating point at ngspice's defaults holds ``in``
at vclamp, but any second operating point with gmin 1e-15, even at reltol
1e-6, lands at ``in`` = 1.19 V with tia_out at the rail, and gmin at its
default adds 1.65 pA a junction node. The cross-check now skips every dc
method (``optran 0 0 0 100n 1m 0``) and takes the end of 1 ms of power-on
transient at gmin 1e-15 and reltol 1e-7 as its operating point.

Sheet resistance that a corner cannot move
------------------------------------------

A crossing corner that set ``sw_sky130_fd_pr__res_xhigh_po_rs`` as a
parameter left Rf unchanged, because ngspice keeps the kit's own definition
of that parameter over a later ``.param``. The crossings scale the body
length of a copy of the range network's schematic by the corner's ``rftc``
instead, which moves Rf by the same factor to within the heads' share.

Noisy resistor bodies in every bench
------------------------------------

With ``set enable_noisy_r`` in the configuration's spice init lines, every
bench read the res_xhigh_po bodies with their noise sources, and the square
root of a negative body resistance at wild Newton iterates voided runs of the
loop, input bias, linearity, offset and ratio benches. The noise bench is now a
command bench (``benches/noise.tcl``) that writes its own deck around the
corner's header and the cells' netlist and runs ngspice with
``-D enable_noisy_r``, so no other bench sets the flag. The noise deck keeps
damped source stepping of its own, because it still reads the noisy bodies.

Transimpedance vector that the noise measurement never read
-----------------------------------------------------------

The noise deck wrote the ac transimpedance as ``gain``, but the vector kept
the voltage type of ``mag(v(out))``, so ngspice wrote it as ``v(gain)`` and the
measurement fell back to onoise/inoise. The deck now clears the type with
``settype notype gain``. The figure moved by 0.04 % at tt.

Noise analyses at another operating point
-----------------------------------------

With the larger bias devices, the noise bench read 2.8e5 pA at tt. Each
analysis in the deck starts its operating point from the previous solution,
and there source stepping failed. ngspice's transient fallback left the
channel dead (``out`` at 10 mV, ``tia_out`` at the rail), so the ac
transimpedance was 173 V/A while the noise analysis itself ran at the good
point. The deck now reloads the circuit with ``reset`` before every analysis,
so each operating point repeats the checked one, and the bench fails when an
operating point comes from the transient fallback. The measurement also
rejects a transimpedance that disagrees with onoise/inoise by more than 2 %.

Flicker noise of the bias lines
-------------------------------

The first cut spent 1.23 pA of its 3.57 pA at tt in the bias block. The core's
8/2 diode nfet gave 1.07 pA of it through both 10 uA lines, the tia sink's own
flicker noise 0.45 pA and the 4x core device 0.28 pA. Every core, mirror and
sink device is now 40/10 (W/L kept at 4, 400 um2), which cuts their flicker
current noise by about five, and the core resistor is retrimmed from
l = 28 um to 27.6 um for 10.0 uA at tt. The bias share is 0.27 pA at tt,
0.25 pA at ss_cold and 0.33 pA at ff_hot, without a filter, so the start-up
time is unchanged.

Bandwidth bench dead at tt after the bias change
------------------------------------------------

With the core resistor at l = 27.7 um, the ac bench found its first operating
point at tt and then printed no 10 Mohm bandwidth. Its ac analysis starts
source stepping again from that solution, the stepping failed, and ngspice's
transient fallback left ``tia_out`` at the rail. The bias itself was alive in
both states. l = 28 um and 27.6 um pass at every corner, as did the first
cut, so the failure follows small circuit changes rather than the bias
design. The resistor is now l = 27.6 um. A reloaded circuit (``reset``) before
each analysis, as in the noise deck, makes every operating point repeat the
checked one.

Operating points from the transient fallback
--------------------------------------------

Damped source stepping still fails at a few points of the loop bench, and at
the first point of the linearity bench under its reltol of 1e-5. ngspice then
falls back to a transient from power-on, which by default stops after 10 us
with the loop still slewing. The channel benches set that fallback to 1 ms
(``optran 0 0 1 100n 1m 0``), well past the longest start-up of 109 us, so the
fallback ends at the channel's settled state. signoff notes each such run.

The noise bench compared gains at different frequencies
-------------------------------------------------------

With the cf10_tenfold fault planted, the channel's 10 Mohm bandwidth fell to
about 3.4 kHz, and the noise measurement failed its own check that the written
ac gain agrees with onoise/inoise (4 % apart at 4 kHz), so the model bench
stopped and the fault printed no figure. The cause was the bench, not the
fault: ``ac dec 20 1 6k`` spreads its points evenly up to 6 kHz, while
``noise ... dec 20 1 6k`` steps by exactly a twentieth of a decade, so the
two grids drifted apart by up to 0.7 % in frequency and the gains parted where
the response falls. Both analyses now stop at 10 kHz, a whole decade, where
the grids meet. The typical corner's noise moved from 3.3705 pA to 3.369 pA.

A trrandom voltage source ends the transient
--------------------------------------------

The first record drew its 1/f noise from trrandom voltage sources behind an
RC filter. ngspice stopped the transient at the first command pulse with only
"tran simulation(s) aborted", and the same happened with a sample time that
did not divide the pulse times. A trrandom current source into the same RC
runs through. Each Lorentzian section is now a noise current on 1 Mohm and its
capacitor, read by a 1 uS transconductance.

res_high_po is noisy without the flag
-------------------------------------

The diffamp noise check was written as a command bench with
``-D enable_noisy_r``, on the assumption that res_high_po is as silent as
res_xhigh_po without it. In this kit res_high_po is a plain model resistor,
and a lone one and the whole check gave the same noise with and without the
flag. The flag stays, because it costs nothing and the check resistor fails a
quiet body either way.

Noise analyses need an ac source and a swept range
---------------------------------------------------

The diffamp noise deck first stopped with "ac input not found", because its
input source had no ac value, and then found no spectrum after a one-point
``lin 1`` sweep, which writes no integrated plot, so ``setplot previous``
landed on the operating point. The input sources carry ``ac 1`` and the deck
sweeps by decades.

A replica of the drawn finger, not of the schematic device
----------------------------------------------------------

The gm/Id bench first used one device of the schematic's full width as the
pair replica. Its current differs by 0.7 % from one drawn finger at the same
bias, through the width term of the kit's threshold shift, so the replica is
one drawn finger.

A dc sweep of the command restarts every point
----------------------------------------------

signoff runs ngspice with ``ngbehavior=hsa``, under which every point of a
``.dc`` sweep is solved afresh as an operating point, so a sweep of the input
current took about 4 s a point. The usable-current sweep reads one slow 4 ms transient ramp of the input
current each way instead.

Feedthrough from separate operating points
------------------------------------------

Separate operating points put ``out`` up to 1.5 mV apart, because the
transient fallback leaves 150 pA in Rf, while a 10 mV command step moves
``out`` by only 10 to 140 uV. The clamp sweep reads the feedthrough as 10 mV
times the slope of ``out`` against the command from an ac analysis at 1 mHz;
at ff_hot it agrees with 100 mV differences of operating points (11.8 against
11.3 pA). ``in - vclamp`` agrees within 0.3 uV between the two methods, so
the clamp error still comes from the operating point.

A transient operating point at reltol 1e-4
------------------------------------------

At ss_cold on the 10 Mohm range at vclamp 0.3 V the current sweep's
transient stopped with "timestep too small" at reltol 1e-4. It runs at the
default tolerances, and 1e-5 reads the same limits within 0.01 %.

A liveness check that failed the live channel
---------------------------------------------

The clamp sweep first required ``in`` to follow the vclamp pin within 0.1 %
at 1 mHz, as a sign of a live loop. In the pair handover the clamp error
itself moves by 6 mV/V, so the live channel read 0.994 there and printed no
figure. Both sweep decks now require a loop gain above 70 dB at 1 mHz; a
channel with tia_opamp's bias cut reads 47 to 67 dB and the live one 73 dB or
more.

The usable current at 0.3 V is larger than estimated
----------------------------------------------------

The design review expected about 9 nA of usable current at vclamp = 0.3 V,
assuming the TIA output stops 0.2 V from the rails. The extracted output
stage reaches within a few millivolts of them, so the 10 Mohm range clamps
26 to 35 nA there. This is a finding, not a fault, and the datasheet lists
the measured figures.

The closed-loop bias read through the nominal Rf
------------------------------------------------

The 10 pA test of the design review, run on the closed-loop bias bench, read
the added 10 pA as 11.5 pA at ss_cold and 8.5 pA at ff_hot. The bench divided
the voltage over Rf by the nominal 10 Mohm, while Rf is 11.5 and 8.5 Mohm at
those corners, so the bias itself read 0.223 and 0.165 pA against block sums
of 0.194 pA at both. The bench now takes Rf from an ac test current in the
same deck and reads 0.1941 and 0.1942 pA, and the 10 pA test reads 10.000 pA.

An offset step of 2 mV across the pairs' handover
-------------------------------------------------

The feedthrough peak of 5 to 7 pA per 10 mV near vclamp = 1.4 V came from the
TIA itself: a follower of tia_opamp alone stepped its offset by 1.8 mV at tt,
1.2 mV at ss_cold and 2.0 mV at ff_hot between the PMOS-only and the
NMOS-only region (schematic, dc sweep of the common mode). The summing stage's
right cascodes were half the size of the left ones (40/0.5 against 80/1 and
20/0.5 against 40/1), so the folding nodes a1 and a2, and c1 and c2, sat at
different voltages, and the difference changed as the handover moved the
cascodes' currents. With equal cascodes the step is 0.11 mV at tt, 0.06 mV at
ss_cold and 0.18 mV at ff_hot, and the slope outside the handover falls from
up to 1.2e-3 to under 1e-4.

The loop bench dead at low commands after the handover moved
------------------------------------------------------------

After the switch reference was widened, the loop bench printed a dead loop
at vclamp 0.3 V and 0.675 V at ff_hot (10 pF, 10 Mohm) and at 0.3 V at tt
(1 Mohm). Source stepping failed there, and the 1 ms transient fallback with
100 ns steps ended with ``in`` at 254 kV and fb10 at -0.75 V, a false state of
the res_xhigh_po chain. The chain's inner nodes carry their schematic names
as labels in the range network's layout script, and the loop decks start
every one of them at the command (benches/chain.spice). All 36 points then
read a live margin at ff_hot.

The difference amplifier's second stage at a thirteenth of the load's density
-----------------------------------------------------------------------------

The output sat at -7.3 mV at tt and -11.5 mV at ff_hot with no current. The
load mirror (30/20) ran at about thirteen times the current density of the
second-stage device (80/1 at eight units of current), so d1 sat at 1.33 V and
x1 at 0.91 V, and that imbalance times the pair's output conductance, which
moves with common mode, set both the offset and a CMRR near 52 dB. An ideal
tail gained only 1.6 dB. The load is now 216/12 and the second stage 160/2,
at the same current density, and cascodes on the pair take its output
conductance out of the first stage's gain.

A longer load mirror cut the difference amplifier's margin
----------------------------------------------------------

The first longer load mirror brought its pole near the loop's crossing and
cut the margin to 55 deg at ff_hot. The load is l = 12, and the compensation
capacitor now reaches the first stage through the pair cascode's source
(cascode compensation, with 3.6 kohm in series), which gives 67 deg at
ff_hot.

Finite gain left an offset of 0.3 mV
------------------------------------

With 85 dB of open-loop gain the output sat -3 vref/A, about 0.3 mV, from
vref. The pair cascodes raise the first stage's gain, and the difference
amplifier's own offset is now under 0.04 mV.

Pair cascodes with their body on vdd
------------------------------------

Body effect put the cascodes into triode at high common mode, and the CMRR
fell to 52 dB at ff_hot. Each cascode sits in its own n-well tied to its
source.

The CMRR bench read against ground
----------------------------------

The first CMRR deck measured ``out`` against ground, so the 100 ohm of the
vref source added a -75 dB term. ``out`` is taken against the vref pin.

Power-up transients ran away at tt after the difference amplifier changed
---------------------------------------------------------------------------

With 100 ns steps the supply bench's fast ramp put ``in`` at 1070 V at tt on
the extracted core. It depends on the trajectory, and other sizings had
passed. The supply and startup benches step at 50 ns, which makes the
startup run at tt about 155 s instead of 128 s.

An offset check that failed the working channel
-----------------------------------------------

The first mend of the offset bench required a following transient to stand
still, but the transient's steady state sits 1.2 mV from the dc operating
point at tt (123 pA through Rf). A second version compared 1 ms and 2 ms
transient fallbacks; it ran over 15 minutes at ss_cold, accepted a settled
fallback, and at ff_hot the 2 ms fallback ended 1.13 mV from the converged
point. The bench now takes only a converged operating point, solved twice
from a reset circuit, and prints an error when the two differ by more than
10 uV.

Supply ripple through the TIA, not the difference amplifier
-----------------------------------------------------------

The supply-rejection row was expected to follow the difference amplifier's
rework, but the channel read the same 2.7 pA/mV at 5 kHz at tt with the
difference amplifier on a clean supply, and 0.57 pA/mV with tia_opamp on a
clean supply. tia_opamp's folding nodes a1 and a2 follow vdd at 0.98 V/V,
because the cascode bias vcp is taken from a PMOS diode to vdd, and they
reach ``in`` through the NMOS pair's gate-drain capacitance. The row stays
on the pending list (see the datasheet's misses).

The tia bench passed an unstable follower
-----------------------------------------

The bench folded the phase margin into 0 to 360 deg. A copy of tia_opamp
without its Miller capacitors read a margin of 276.75 deg and a GBW of
95.78 MHz and passed all three of its rows. The margin is folded into -180
to +180 deg and every figure is gated on a live operating point and a stable
follower at each common mode.

Labels that moved the noise bench's operating point
---------------------------------------------------

Labelling the chain nodes in the range network's layout reorders the
extracted netlist. With one set of label positions the noise bench's source
stepping failed at tt and its 10 us transient fallback stopped mid-slew,
and the bench printed its error. Labels on the metal1 pads at each unit's
end, the set kept, gave a converged operating point at every corner.

Source stepping that always failed at vclamp 0.3 V
--------------------------------------------------

At vclamp = 0.3 V damped source stepping failed at every corner, and the
1 ms transient fallback then ended on the real point or on a false state of
the chain (``in`` at 10 kV, or "timestep too small"), depending on small
changes of any block: the reworked difference amplifier failed at tt, and
two neighbouring sizings of it passed. Every channel deck now tries dynamic
gmin stepping first, which holds each floating node near ground while the
circuit comes up; it converges at 0.3 V in about 4 s where the fallback took
35 to 90 s.

A 50 ns step that still let the chain run away
----------------------------------------------

The first overload sweep stepped at 50 ns, which the tool notes had found
enough. At ss_cold, after 1 ms at vclamp 0.3 V, the extracted range network's
chain nodes reached -1.3e8 V and 6.1 kV and ``in`` ended at 6.1 kV, and the
sweep's check printed an error and no figure (make sweep, commit e8e4f1f's
files). The sweep now steps at 20 ns, and every corner and direction
recovers (commit 3a9708e's files).

The noise deck at vclamp 0.3 V
------------------------------

The noise sweep at vclamp 0.3 V stopped at every corner with ngspice's
"out of range for sqrt" error from the noisy res_xhigh_po body on a wide
Newton iterate, after the circuit changes of this revision; starting the
range network at the command did not help. Dynamic gmin stepping first
mended 0.3 V at tt and broke vdd - 0.3 V, so the deck keeps its damped
source stepping, which CI's noise row needs at vref, and the point is
recorded as failed in doc/sweeps.

Board defaults that overrode a loop deck's range
------------------------------------------------

When the loop decks moved onto the shared board, the board's default
``.param rng=0 cin=4p`` came after the loop check's own ``.param rng=1
cin=10p``, and ngspice keeps the last definition, so the check ran the
10 Mohm range with 4 pF and read 87.4 deg where its case (1 Mohm, 10 pF,
ff_hot) gives 70.4 deg. signoff appends a row's parameters after the deck,
so the CI rows were not affected. Every deck now sets its own parameters
after the board's include (``signoff sim sweeps/loopcheck.toml loopcheck
--corner ff_hot``, before and after, commit fb3c8e9).

A model record that stopped at 0.8 s
------------------------------------

``make record`` on the model parameters of the reworked benches stopped the
record with the leak at 0.806 s with "timestep too small" on the model's
internal flow node, while the record without the leak ran through. The record
integrates picoampere currents with ngspice's default abstol of 1 pA. With
abstol at 1e-15 both records run the whole 2 s; Gear integration also ran
through, and the tighter tolerance was kept because the record is read at the
picoampere level.

A live check that hid the planted switch fault
----------------------------------------------

When the gm benches learned to print an error and no figure for an
amplifier that is not alive at mid supply, the switch_reference fault (the
switch's gate on vss, which steers the whole PMOS tail away) stopped failing
gm_flatness: the faulty amplifier collapsed ptail below vdd/2, the bench gave
no value, and signoff found no row that went from pass to fail (the spec
check of a full ``signoff run`` on the merged tree). A biased amplifier that
fails at mid supply fails the row again with dev_pct = 100, as before; only a
bias sink outside 5 to 20 uA, a fault of the bench, gives no figure.

The bias block missing from tia_opamp's configuration
-----------------------------------------------------

Once the tia bench biased tia_opamp from the bias block, signoff/tia_opamp.toml,
which lists tia_opamp alone, failed with "unknown subckt" on the bias
instance (run R8, ``bash .ci/run`` on commit 068fd12, which failed).
Listing bias as an undrawn cell there fails every row that uses it. The
bench's bias include now carries the bias block's schematic, which signoff
replaces with its own copy wherever bias is a listed cell, and
signoff/tia_opamp.toml says that its bench simulates that schematic.

Power-on operating points at resolving tolerances
-------------------------------------------------

At reltol 1e-6 and gmin 1e-15 the channel's direct operating-point methods
land on false points, so the offset, cell, startup and biasloop benches take
theirs from a power-on transient. Three things met on the way: ngspice's
optran holds time at zero, so a pwl supply ramp stays at its first value
(v(vdd) ended at 2.6e-8 V) and the ramp must be optran's own argument;
``reset`` switches gmin and source stepping back on, so optran is given
again after every reset; and at default tolerances the same power-on method
ends on kilovolt states (``in`` 10 kV off in the cell deck), so it is used
only together with the tight tolerances.

A cell record too short for its steady current
----------------------------------------------

With the resolving tolerances the cell fit's steady current still read
0.2 pA above an operating point at the stepped command (10.069 against
9.862 pA without the leak), and the fitted Rm moved from 977 to 980 Mohm at
tt only. The 1.25 ms record ended before the membrane's 220 us decay had
settled to the picoampere. Each record now runs 3 ms past the step, and the
fit agrees with the operating point within 0.04 pA; Cm moved by 0.008 pF.

A tia bench of fifteen minutes
------------------------------

The first common-mode sweep of the tia bench took 14 min 56 s at tt,
because every operating point and every ac analysis solved three op-amps
and three bias blocks from scratch. The live check now reads the first ac's
operating point (``keepopinfo``) and the input-capacitance and swing copies
are powered down during the sweep, which brings it to about 5 min a corner
alone and about 3 min in CI.

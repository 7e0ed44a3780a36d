# doupatch

doupatch is one voltage-clamp channel of a multi-well planar patch-clamp
chip, delivered as transistor-level IP in SKY130 on g5v0d10v5 devices. It holds
the electrode at a command potential and turns the whole-cell current into a
voltage on a reference level, on a 10 Mohm or a 1 Mohm feedback range, from a
3.0 V to 3.6 V supply over 0 C to 70 C.

```
 vclamp ────────────────┬─────────────────────────────────┐
                        │ inp                             │ vclamp
 in ──●──────── inn ─[tia_opamp]─ out ──● tia_out ──[diffamp]── out
      │                     │ ibias     │              │ vref │ ibias
      └── in [range_network] out ───────┘              │      │
                 │ rng                      vref ──────┘      │
 rng ────────────┘                                            │
          [bias] ── ibias_tia ──> tia_opamp, ibias_da ────────┘
```

The transimpedance amplifier is a constant-gm rail-to-rail op-amp. Its NMOS
and PMOS input pairs run in weak inversion, and a current switch steers the
PMOS tail current into the NMOS tail once the common mode passes a reference
that tracks the NMOS threshold. The mirror ratio of the switch is set from the
slope factors measured on the pair devices, so the summed gm stays flat over
the common-mode range. A folded-cascode summing stage and a class-AB output
follow. The difference amplifier removes the command from the TIA output, so

    vout - vref = iin * Rf      (iin flows into the pin in)

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the channel
for its users: pins, operating conditions, every figure with its limit, worst
corner, margin and source, the model, area, misses and the main curves.

## Results

Every row of the specification is met at every corner. Of the project's own
rows, two are missed and stand on the pending list: supply_rejection, where
supply ripple reaches the input through tia_opamp, and tia_follower_margin at
ff_hot, where the bias block gives tia_opamp 15 uA instead of 10 uA (see the
datasheet's misses). Every op-amp row is measured with the current that the
bias block gives at the same corner, every picoampere figure of an operating
point or transient at tolerances that resolve it, and every output figure as
out - vref at the pins.

Rows of the specification:

| Row | Figure | Limit | Worst | Corner (range) | Margin | Source |
|---|---|---|---|---|---|---|
| noise | input noise, 10 Mohm, 1 Hz to 5 kHz, 4 pF | at most 6 pA | 3.91 pA | ff_hot (2.96 to 3.91) | 2.09 pA | extracted |
| noise_typ | input noise at tt (stretch) | at most 4 pA | 3.35 pA | tt | 0.65 pA | extracted |
| bw_10m | -3 dB bandwidth, 10 Mohm, 4 pF | at least 20 kHz | 26.3 kHz | ss_cold (26.3 to 44.6) | 6.3 kHz | extracted |
| bw_1m | -3 dB bandwidth, 1 Mohm, 4 pF | at least 200 kHz | 260 kHz | ss_cold (260 to 465) | 60 kHz | extracted |
| phase_margin | loop phase margin, both ranges, 4 and 10 pF, vclamp 0.3 V to vdd - 0.3 V | at least 55 deg | 70.5 deg | ff_hot, 1 Mohm, 10 pF (70.5 to 90.0) | 15.5 deg | extracted |
| gm_flatness | input-pair gm deviation over common mode | at most 20 % | 8.38 % | ff_hot (3.04 to 8.38) | 11.6 % | extracted tia_opamp |
| input_bias | input bias at 70 C with switch leakage, both ranges | at most 5 pA | 0.214 pA | ff_hot (0.201 to 0.214) | 4.79 pA | extracted range_network and tia_opamp |
| supply_current | supply current, idle | at most 850 uA | 649 uA | tt | 201 uA | extracted |
| cell_cm_typ | model-cell Cm, 10 Mohm, with and without leak, ten samples | 20.9 to 23.1 pF | 21.92 pF | tt sample 6 (21.92 to 22.07) | 1.02 pF | extracted |
| cell_cm | model-cell Cm at every corner | 15.4 to 28.6 pF | 25.37 pF | ss_cold (18.71 to 25.37) | 3.23 pF | extracted |
| startup | settling after a 1 us and a 1 ms supply ramp | at most 500 us | 108 us | ss_cold (53 to 108) | 392 us | extracted |
| diffamp_margin | difference amplifier phase margin | at least 55 deg | 61.9 deg | ff_hot (61.9 to 76.5) | 6.9 deg | schematic |
| model_bw | model 10 Mohm bandwidth against the transistors, three commands | at most 10 % | 1.06 % | ss_cold (0.96 to 1.06) | 8.94 % | model against extracted |
| nonlinearity | nonlinearity over +-100 nA, 10 Mohm (stretch) | at most 0.1 % | 0.023 % | ss_cold (0.013 to 0.023) | 0.077 % | extracted |
| offset_sigma | untrimmed output offset, mismatch sigma (stretch) | reported | 2.80 mV | tt, 20 samples |  | extracted |
| range_ratio_sigma | range ratio, relative mismatch sigma (stretch) | reported | 0.39 % | tt, 20 samples |  | extracted |

Rows of the project, each from a finding of the design review:

| Row | Figure | Limit | Worst | Corner (range) | Margin | Source |
|---|---|---|---|---|---|---|
| gm_flatness_mismatch | gm_flatness, ten mismatch samples at tt | at most 20 % | 5.18 % | tt sample 1 (3.67 to 5.18) | 14.8 % | extracted tia_opamp |
| input_bias_loop | input bias at 70 C in the closed loop, 10 Mohm, vclamp at vref | at most 5 pA | 0.194 pA | ss_cold (0.194 to 0.194) | 4.81 pA | extracted |
| rf_10m_typ | 10 Mohm Rf, range_network alone | 9.9 to 10.1 Mohm | 10.001 Mohm | tt | 0.099 Mohm | extracted range_network |
| rf_1m_typ | 1 Mohm Rf, range_network alone | 0.99 to 1.01 Mohm | 0.99999 Mohm | tt | 0.0100 Mohm | extracted range_network |
| switch_leak | unselected-range current at 70 C, range_network alone | at most 1 pA | 0.395 pA | ff_hot (0.258 to 0.395) | 0.605 pA | extracted range_network |
| tia_gbw | tia_opamp GBW, lowest over common mode | at least 15 MHz | 16.0 MHz | ss_cold, 1.2 V (16.0 to 30.3) | 0.97 MHz | extracted tia_opamp |
| tia_gbw_hot | tia_opamp GBW at ff_hot | at least 20 MHz | 30.3 MHz | ff_hot | 10.3 MHz | extracted tia_opamp |
| tia_follower_margin | tia_opamp follower margin into 5 pF, lowest over common mode | at least 60 deg | 54.2 deg | ff_hot, 3.3 V (54.2 to 68.8) | missed by 5.8 deg (pending) | extracted tia_opamp |
| diffamp_noise | diffamp noise against sqrt(6 4kTR + 9 en^2), 20 to 100 kHz | at most 5 % | 0.21 % | ss_cold (0.02 to 0.21) | 4.79 % | schematic |
| model_bw_10m | the model's own 10 Mohm bandwidth | at least 20 kHz | 26.2 kHz | ss_cold (26.2 to 44.4) | 6.2 kHz | model |
| handover_done | vref - 0.2 V less the common mode where the switch carries 90 % of the tail | at least 0 mV | 64 mV | ss_cold (64 to 345) | 64 mV | extracted tia_opamp |
| feedthrough_window | command feedthrough per 10 mV, 10 Mohm, at vref - 0.2 V, vref and vref + 0.2 V | at most 0.5 pA | 0.126 pA | ss_cold (0.016 to 0.126) | 0.374 pA | extracted |
| feedthrough_range | the same at 0.3 V, the handover's centre and vdd - 0.3 V | at most 3 pA | 0.779 pA | ff_hot (0.334 to 0.779) | 2.22 pA | extracted |
| feedthrough_sigma | feedthrough at vref, mismatch sigma (stretch) | reported | 0.86 pA | tt, 10 samples |  | extracted |
| diffamp_cmrr | difference amplifier op-amp CMRR over vclamp | at least 80 dB | 90.6 dB | ff_hot (90.6 to 105.9) | 10.6 dB | schematic |
| offset_systematic | output offset with no current, nominal devices | -1 to 1 mV | -0.20 mV | ff_hot (-0.20 to -0.06) | 0.80 mV | extracted |
| supply_rejection | supply ripple read as input current, 1 Hz to 5 kHz, 10 Mohm | at most 1 pA/mV | 3.85 pA/mV | ss_cold (2.94 to 3.85) | missed by 2.85 pA/mV (pending) | extracted |

The figures come from run R9, `bash .ci/run` (which calls `make test`, so
the unit tests, `make layout` and `signoff run` on signoff/doupatch.toml,
signoff/range_network.toml and signoff/tia_opamp.toml) on a fresh clone of
commit 692d327 with an empty HOME, which exited 0 in 23 min 25 s on 8 cores
(one core also ran `make record` for its first 5 min), at the corners tt
(3.3 V, 27 C), ss_cold (3.0 V, 0 C, resistors and capacitors high) and ff_hot
(3.6 V, 70 C, low), with fixed-seed mismatch samples where a row asks for
them. Later commits change documents and recorded results only.
"Extracted" means that tia_opamp and range_network are simulated from their
extracted layouts (capacitance only) and bias and diffamp from their
schematics, with the channel netlist's two wire estimates between the
blocks, on tia_out and on in; signoff itself calls such a row "met on the
schematic", because bias and diffamp are not drawn. signoff/doupatch.toml
prints SIGNOFF OPEN, with supply_rejection and tia_follower_margin as its
only failed rows, both on the pending list, and the two analog
configurations print SIGNOFF PASS. Only SIGNOFF PASS is signed off. The
pending list also holds the modes of the specification's later work that
are not built yet (rscomp, cpcomp, the current clamp and their planted
faults) and the undrawn bias and diffamp layouts.

All three planted faults are caught: switch_reference (the current switch's
gate on vss, in the schematic and the layout script together) fails
gm_flatness, cf10_tenfold (the 10 Mohm Cf ten times larger in the schematic
and the layout script together) fails the model's own 10 Mohm bandwidth,
model_bw_10m, and cf10_plates_swapped (the 10 Mohm Cf placed mirrored, so its
top plate faces fb10) fails LVS of range_network.


### Seal test

With no cell on `in`, a 10 mV command step reads at most 0.13 pA of false
current on the 10 Mohm range at holding potentials within 200 mV of vref, and
at most 0.78 pA anywhere from 0.3 V to vdd - 0.3 V, at every corner
(feedthrough_window and feedthrough_range, read as out - vref at the pins).
The same bench on the circuit of commit fec2712 read 3.7 to 6.4 pA within
200 mV of vref and up to 14.3 pA over the range, read against ground. Three
changes made it: the summing stage's cascodes are equal on both sides, which
cut tia_opamp's offset step across the pairs' handover from 1.2 to 2.0 mV to
0.06 to 0.18 mV, the handover moved 0.26 V down so that the NMOS pair alone
serves holding potentials near vref, and the difference amplifier's op-amp
was reworked from 49 to 59 dB of CMRR to 90 to 106 dB. Mismatch leaves a
sigma of 0.86 pA per 10 mV at vref (ten samples at tt), almost all from the
difference amplifier's resistor ratio, so each channel's feedthrough is
measured with the well open and subtracted (see the datasheet). The current
into the vref pin falls by 1.66 uA per volt of command at tt, so on a chip
whose channels share vref the source impedance of vref sets a crosstalk
between channels (see the datasheet).

## Layout

| Cell | Area (signoff) | Target | Script |
|---|---|---|---|
| tia_opamp | 38447 um2 (195 x 197 um) | 200 x 200 um | layout/tia_opamp.tcl |
| range_network | 10131 um2 (114 x 89 um) | 120 x 120 um | layout/range_network.tcl |

Each script draws its cell in Magic from the kit's device generators and
writes build/layout/CELL.gds. The PMOS and NMOS input pairs are
common-centroid (ABBA over BAAB) in four units a device with a dummy finger at
each row end. The PMOS pair sits in its own n-well on `ptail`, and the NMOS
pair in an isolated p-well over deep n-well on `ntail`. The 14 and 15 switch
mirror units share drains in two interleaved rows. In tia_opamp every net runs
on one metal4 trunk at a height the script picks near its devices, reached by
metal3 risers that the script places at the first free position along each
device strap; there is no maze routing. The range network holds the forty
10 Mohm and four 1 Mohm units in one row of 46, with the 1 Mohm units at
positions 6, 17, 28 and 39 and a dummy unit at each end tied to the guard
ring on vss. Both Cf capacitors face `in` with their top plates. Every inner
node of both chains carries its schematic name as a label, so the benches
can start the chains at the holding potential and check them after an
operating point.

![tia_opamp](doc/plots/tia_opamp.png)
![range_network](doc/plots/range_network.png)

bias and diffamp are not drawn. The datasheet estimates their area from their
devices, scaled by the ratio of drawn to device area of the two drawn cells,
and the channel's at about 0.11 mm2.

## CPU time

Each bench's runs in R9 (`signoff run signoff/doupatch.toml` with eight runs
at a time on 8 cores, so each run's wall time is stretched by the shared
machine). A run's time is taken from its folder's first and last files:

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| noise | 3 | 27 | 74 |
| ac | 3 | 14 | 38 |
| loop | 12 | 75 | 740 |
| gm | 13 | 102 | 994 |
| handover | 3 | 58 | 156 |
| bias | 2 | 42 | 76 |
| biasloop | 2 | 51 | 99 |
| supply | 1 | 27 | 27 |
| psrr | 3 | 10 | 27 |
| cell | 13 | 166 | 1664 |
| startup | 3 | 204 | 599 |
| linearity | 3 | 13 | 34 |
| feedthrough | 13 | 79 | 292 |
| offset | 23 | 57 | 1148 |
| ratio | 20 | 8 | 130 |
| tia | 3 | 196 | 581 |
| model | 3 | 204 | 581 |
| dloop, dcmrr, rf, dnoise | 12 | 4 | 19 |

The spec check took 937 s and the faults check 197 s; the analog
configurations took 1 min for range_network and 4.5 min for tia_opamp,
whose tia bench runs about 190 s a corner. Against R5 (573 s for the spec
check) the cell, offset and startup benches run longer at the tolerances
that resolve picoamperes and from power-on operating points (the cell
records also run 3 ms past the step), and the tia bench sweeps the common
mode in 0.1 V steps with three bias blocks. The gmid bench runs in no row
and is not run by signoff run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V |
| in | analog in | electrode, held at vclamp |
| vclamp | analog in | command potential, 0.3 V to vdd - 0.3 V |
| vref | analog in | output reference, vdd/2 |
| rng | digital in | low selects 10 Mohm, high selects 1 Mohm |
| out | analog out | vref + iin Rf |

The vclamp pin also feeds the difference amplifier's resistor network and
draws up to 9.1 uA, so a source impedance on it moves the holding potential
(9 mV through 1 kohm at vclamp = 0.3 V). This shows as a command error, not as
current.

## Blocks

| Cell | File | Layout | Content |
|---|---|---|---|
| bias | ip/bias.spice | not drawn | beta multiplier on res_high_po with 40/10 core devices, start-up that turns off, two 10 uA sinks |
| tia_opamp | ip/tia_opamp.spice | layout/tia_opamp.tcl | complementary pairs with current switch, symmetric folded cascode, class-AB output, Miller MIM |
| range_network | ip/range_network.spice | layout/range_network.tcl | 10 Mohm and 1 Mohm res_xhigh_po with MIM Cf, transmission gates, range driver |
| diffamp | ip/diffamp.spice | not drawn | two-stage op-amp with a cascoded PMOS pair and cascode compensation, six matched 200 kohm res_high_po |
| channel | ip/doupatch.spice | | wires the blocks, included by the testbenches |

## Model

model/doupatch.va is the channel as equations, compiled by OpenVAF for
ngspice. The amplifier is one pole, a0 at dc and unity gain at gbw, driving
the feedback Rf in parallel with Cf from `in` to the TIA output. The input
capacitance cin, the input current noise (white plus 1/f) and the leakage sit
on `in`, and the output is vclamp + vref - vtia as in the difference
amplifier. rng selects the range through a smooth threshold at vdd/2.

| Parameter | Meaning | Taken from |
|---|---|---|
| rf10, cf10, rf1, cf1 | feedback of each range | range_network alone (rf bench deck) at the corner |
| gbw, cin | amplifier unity-gain frequency and input capacitance | tia_opamp alone (tia bench deck) at the corner |
| a0 | dc gain | fixed at 1e5 |
| nwhite, nflicker | input current noise density, white in A^2/Hz and 1/f at 1 Hz in A^2/Hz | the channel's .noise (the noise bench), fitted with Sw + Sf/f |
| ileak, tleak, tdouble | leakage into `in` at tleak, doubling every tdouble kelvin | range_network's off-branch current at 70 C and 27 C |
| tc, tc1, tc2, tnom | Rf's temperature coefficient, on when tc = 1 | the kit's res_xhigh_po body law that ngspice drops: tc1 = -1.47e-3 - 5e-7 rs with the corner's sheet resistance rs, tc2 = 2.7e-6, tnom = 25 C |

The model bench, benches/model.tcl, runs those block decks through the corner
and netlists that signoff gives it, writes the model card to model.params in
its run folder, compiles the model there and computes both bandwidths with the
coefficient off (bw_10m_khz, bw_1m_khz) and on (bw_10m_tc_khz, bw_1m_tc_khz).
It then runs the transistor channel's ac deck at vclamp 0.3 V, vref and
vdd - 0.3 V and prints bw_err_pct, the largest absolute error of the model's
10 Mohm bandwidth against the three. The model_bw row holds it to 10 %, and
the project's row model_bw_10m holds the model's own 10 Mohm bandwidth to
20 kHz, which the planted fault cf10_tenfold breaks. The coefficient stays
off for bw_err_pct because the transistors cannot show it.

make record drives the model cell (10 Mohm, 22 pF parallel 1 Gohm, with and
without a 100 Mohm leak) from the tt model card with the coefficient on, for
2 s: 1 s at vref, then twenty +10 mV pulses of 20 ms every 50 ms. Input noise
comes from seeded trrandom sources, a white one and nine Lorentzian sections
two a decade from 0.3 Hz that sum to the 1/f density. measure/record.py
averages the pulses, fits Cm and Rm as the cell bench does, and takes the rms
of the first second from 1 Hz to 5 kHz, which must lie within 10 % of the
noise row's figure. The result is doc/records/record.txt and the plot
doc/plots/record.png.

## Using the project

Two commands do all the set-up on a fresh machine:

    make typ     # layouts, then start-up, both ranges and the model cell at tt, with plots in doc/plots
    make test    # measurement tests, layouts, then signoff run on every configuration in signoff/

Both install what they use (gnuplot, pytest) where it is missing. The project
needs `signoff`, the sign-off command of this design flow, together with
ngspice, Magic and the sky130A kit under `$PDK_ROOT`. `signoff run` prints its
verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| Target | What it does |
|---|---|
| make layout | runs each layout/CELL.tcl in Magic and writes build/layout/CELL.gds |
| make layout-plots | draws doc/plots/CELL.png from each layout (installs xvfb, xauth and netpbm where missing) |
| make crossings | runs sweeps/crossings.toml, each block's shortest bench at the crossing corners, outside CI |
| make record | the model bench at tt, then the model cell's 2 s record (doc/records/record.txt, doc/plots/record.png) |
| make sweep | the sweeps too long for CI at every corner (sweeps/sweep.toml), results under doc/sweeps; `SWEEPS=NAME` runs one sweep and `SWEEP_JOBS` sets the runs at a time |

While designing, one bench at one corner is run with

    signoff sim signoff/doupatch.toml BENCH --corner tt -j 1

Testbenches are plain ngspice decks in `benches/`. The channel decks include
benches/channel.spice, which places the channel on the board of
benches/board.spice (sources, electrode, load, and the start of both resistor
chains at the hold potential from benches/chain.spice); the three loop decks
include benches/channel_open.spice, a copy of the channel with its loop
opened at tia_opamp's output, which `make unit` compares line for line with
ip/doupatch.spice. The thresholds of every live check stand once, with their
reasons, in benches/live.spice. The block decks bias each op-amp from its own
instance of the bias block (benches/opamp_bias.spice), and the deck of any
figure that rests on microvolts at `out` runs at reltol 1e-6, vntol 1e-10,
abstol 1e-16 and gmin 1e-15 from a power-on transient. Three benches are Tcl
commands that write their own decks: benches/noise.tcl runs ngspice with
`-D enable_noisy_r`, because the kit's res_xhigh_po body makes no noise
without it and no other bench may set it, benches/dnoise.tcl checks the
difference amplifier's noise the same way, and benches/model.tcl runs the
block decks, the noise bench, the model and the channel's ac deck in one
command (see Model). benches/run.tcl holds their shared helpers. The measurements that read ngspice's
raw files (noise integration, cell fit) are Python in `measure/` with their
tests in `tests/`. The tests make the raw files they need at test time, with
ngspice from the decks in tests/cases or synthetically, and none is committed.
Design failures met on the way are in `doc/failures.rst`, the design review
table in `doc/design_review.rst`, the crossing runs in `doc/crossings.rst`, the
sweeps in `doc/sweeps` and the datasheet in `doc/datasheet.rst`.

## Measurements

The scripts in `measure/` read the raw files that a bench leaves in its run
folder, `$SIGNOFF_DIR`, and print their figures as `name = value` lines. A
script that cannot measure writes its reason to standard error, prints no
further figure and exits 1, which fails the bench.

| Script | Run by | Reads |
|---|---|---|
| measure/noise.py | the noise bench, at the end of benches/noise.tcl | chan.raw, check.raw and `$SIGNOFF_TEMP` |
| measure/cellfit.py | the cell bench, as its `post` command | cell_noleak.raw, cell_leak.raw |
| measure/record.py | make record, through scripts/record.tcl | the record.raw of each record |
| measure/rawfile.py | every script and the tests | any ngspice raw file |

### Raw files

measure/rawfile.py reads ngspice raw files, binary or ASCII, real or complex,
with one or several plots to a file. `read(path)` returns the plots in file
order, each with its title, plot name, whether it is complex, the variable
names in file order and the vectors as numpy arrays (float64, or complex128 in
a complex plot). Names are lower-cased and looked up regardless of case.
`load(path)` also turns a file that cannot be opened into a RawError. A file
raises RawError when its header is cut or not text, lacks Title, Plotname or
Flags, has flags that are neither real nor complex, a count that is not a
positive number or disagrees with the variable list, a variable line out of
order or a repeated name, data that is short or leaves bytes over, or a value
that does not parse. Asking a plot for a vector it lacks raises RawError too.

spicelib's RawRead (spicelib 1.6.4) was tried in place of this parsing and
failed 7 of the 75 measurement tests of the time, so the own reader stays.
RawRead read every whole file right and raised on binary and ASCII files cut
short, but it accepted garbled headers without an error: with No. Points
lowered from 21 to 20 it silently returned 20 points and dropped the last one,
in a binary and in an ASCII file alike; it returned the data unchanged when
No. Variables said 8 against 7 listed variables, when a variable line carried
the wrong index, and when Flags said "fancy". A file cut inside its header, or
with `Binary:` misspelt, gave an empty list of plots rather than an error,
which the trial turned into a failure itself. The other two failures are files
cut short in their binary data, which RawRead rejected, but with a message
("Not enough data in the binary section") that does not say short, as the test
asks.

### Noise

measure/noise.py reads two noise spectra from the run folder:

| File | Plot | Vectors |
|---|---|---|
| chan.raw | noise spectrum of the channel, `write chan.raw` in the noise1 plot of a `.noise` with the pts-per-summary argument set | frequency, inoise_spectrum (A/rtHz), onoise_spectrum (V/rtHz), the per-device contributions onoise* (V/rtHz), optionally gain (V/A) |
| check.raw | noise spectrum of a lone res_xhigh_po of Rf's geometry, fed by a current source, output at its own node | frequency, inoise_spectrum, onoise_spectrum, rcheck (ohm) |

In each file it takes the first plot that holds frequency, inoise_spectrum and
onoise_spectrum. That plot must be real, with frequency increasing and
spanning 1 Hz to 5 kHz. `$SIGNOFF_TEMP` gives the corner temperature in deg C,
a number from -100 to 200.

rcheck is the check resistor's DC resistance. Only its first value is read,
because ngspice pads a scalar vector with zeros (the deck runs
`let rcheck = 10e6`, or the measured value, in the noise1 plot before the
write). In the band the check resistor's inoise must be positive and finite
and its onoise finite, and its transfer, onoise/inoise at the lowest point of
the band, must agree with rcheck within 2 %. Its current noise power,
inoise^2, must lie within 5 % of 4kT/rcheck at every point of the band, or the
run fails; this shows that the kit's poly resistor bodies are noisy
(enable_noisy_r).

The channel's gain is the gain vector where the deck writes one, else
onoise/inoise, and it must be finite and positive at every point of the band.
A written gain must agree with onoise/inoise within 2 % wherever that ratio is
finite and positive, or the ac and noise analyses ran at different operating
points and the run fails; a file in which that ratio is finite and positive
at no point of the band fails too, because the check would run nowhere. The
deck's gain is that of out - vref. The kit can give a device a negative noise power,
which ngspice writes as a negative or nan density. So only leaf contributions
are summed (a device's own total is left out wherever its parts are listed), a
negative or nan leaf counts as zero at that point, and the input-referred
power density S(f) at each point is the larger of inoise^2 and the sum of the
leaves divided by the squared gain. A spectrum without per-device
contributions, or with S zero throughout, fails. S is integrated from 1 Hz to
5 kHz by the trapezoid rule over frequency, interpolated linearly to the band
edges.

For a Verilog-A model, S is also fitted with Sw + Sf/f over the spectrum's
points from 1 Hz to 5 kHz, by least squares on relative residuals (each
point's residual divided by its own S), so both ends of the band count. The
fit needs at least three points and a positive S at each. A negative Sw or Sf
fails the run, because the spectrum is then not white plus 1/f. The one
allowance is roundoff: a coefficient whose term (Sf/f at the lowest point for
Sf) lies less than 1e-9 of the largest S below zero counts as zero, as it does
for a purely white spectrum.

A contribution belongs to a block by the first instance name along its path
that starts with xtia, xrange, xdiff or xbias. The rest, such as the bench's
own source resistors, is other. A block without any contribution prints no
share, and a line saying so.

| Figure | Unit | Meaning |
|---|---|---|
| check_err_pct | % | worst signed error of the check resistor's inoise^2 against 4kT/rcheck in the band, printed also when it breaks the 5 % bound |
| in_rms_pa | pA | rms input noise, the integral of S from 1 Hz to 5 kHz; rows noise and noise_typ |
| in_white_fa2hz | fA^2/Hz | Sw of the fit |
| in_flicker_fa2 | fA^2 | Sf of the fit, the 1/f density at 1 Hz in fA^2/Hz |
| in_fit_rms_pa | pA | rms of the fitted S over the band, sqrt(Sw (f2 - f1) + Sf ln(f2/f1)) |
| share_tia_pa, share_range_pa, share_diffamp_pa, share_bias_pa, share_other_pa | pA | rms of each block's leaves over the band |
| dropped_contributions | | leaves that were negative or nan somewhere in the band, with a line giving how many band values were dropped |
| gain_unchecked_points | | band points where onoise/inoise is nan or not positive, so the gain check could not be made there; a line lists their frequencies |

On the extracted core at tt the fit gives Sw = 2120 fA^2/Hz and Sf = 1.12e5
fA^2, and in_fit_rms_pa is 3.40 pA against 3.37 pA integrated. The channel's
spectrum departs from the fitted one by up to 17 % (7 % rms) over the band,
lying above it at 1 Hz and below it from 10 Hz to 100 Hz.

### Cell fit

measure/cellfit.py reads cell_noleak.raw and cell_leak.raw, the channel's
response to a 10 mV command step into the model cell without and with its
leak. In each it takes the first plot that holds these vectors:

| Vector | Meaning |
|---|---|
| time | s, increasing |
| v(out) | channel output |
| v(vref) | output reference |
| v(vcl) | the channel's vclamp pin |
| tauf | the channel's first-order lag tau_f in s, from the deck's ac analysis; only the first value is read, because ngspice pads the scalar with zeros |

The plot must be real and every vector finite. Each record holds exactly one
step of about 10 mV on the vclamp source, up or down, at least 25 us after its
start, and runs on for at least 1.13 ms after it. The step time is where v(vcl)
crosses halfway between its first and last values. The levels before and after
are the means of v(vcl) over the 20 us ending 5 us before the step and from
30 us after it to the end, and dV is their difference, which must be 9 to
11 mV in size. Outside 5 us either side of the step, v(vcl) must stay within
10 % of dV of its level.

The channel gives vout - vref = iin Rf with iin flowing into the pin in, so the
current into the cell is I = -(v(out) - v(vref))/Rnom with Rnom = 10 Mohm,
taken relative to its mean over the 20 us ending 5 us before the step.
I(t) = Iss + (I0 - Iss) exp(-(t - t_step)/tau) is fitted from 30 us after the
step to the end of the record, on 4000 evenly spaced points, by a search over
tau from 1e-4 of that window to the whole window, with Iss and I0 from linear
least squares at each tau. The channel's lag scales the fitted amplitude
I0 - Iss by tau/(tau - tau_f), so the amplitude is multiplied by
(1 - tau_f/tau) before Rs = dV/I0, Rm = dV/Iss - Rs and
Cm = tau (Rs + Rm)/(Rs Rm) are taken. Signed dV and I are used throughout, so
a downward step gives the same cell.

A record fails when a vector is missing, the step is not one clean step of 9
to 11 mV, the fit window is shorter than 1.1 ms, the fit does not converge
(best tau at an end of the search, tau above a third of the window, or an rms
residual above 3 % of the exponential's amplitude), tau_f is not positive or
not below a third of tau, or Rs or Rm is not positive.

The script prints, for the record without leak and then for the one with it:

| Figure | Unit | Meaning |
|---|---|---|
| cm_pf | pF | cell capacitance Cm, once a record; rows cell_cm_typ and cell_cm |
| rs_noleak_mohm, rs_leak_mohm | Mohm | series resistance Rs |
| rm_noleak_mohm, rm_leak_mohm | Mohm | membrane resistance Rm |
| tau_noleak_us, tau_leak_us | us | fitted time constant |
| tauf_noleak_us, tauf_leak_us | us | channel lag applied |
| dv_noleak_mv, dv_leak_mv | mV | signed step |

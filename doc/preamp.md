# Preamplifier model

`cavaz/preamp.py` holds the design equations of the three auto-zeroed stages as plain functions of
the stage sizes, the device tables (`design/gmid/`, built by `make tables`), the Pelgrom
coefficients (`design/pelgrom.toml`) and the gate delay stretch of each crossing
(`design/delays.toml`, built by `make delays`). It runs no simulator and no optimiser. The stages
are read from `design/azcomp.toml` with `stage_from_sizes`, and the input gates from its `[inputs]`
table (`Options.inputs` stands for them where a sizes file has none).

## How a figure is found

Each device is read from the tables at its own finger width (pair and tail at their finger
width, diode, bleeder and switch at theirs), so a stage whose widths are not among the tables'
fails with the width named. The operating point of each stage is solved from the tables at every
crossing:

- The diode's VSG from its current (half the tail less the bleeder), with VDS = VSG, sets the
  output level, and the bleeder's VSG follows from its current at that VDS.
- The input device's gate sits on its drain in auto-zero, so its VGS equals its VDS. The tail node
  is solved for the half-tail current with VSB equal to the tail node, and the tail device's
  headroom comes from its own VGS and vdsat there.
- Tail and bleeder are mirrors. Each finger copies a diode of its own geometry that carries the
  unit current (the ibias diode and the bleeder diode of `azcomp_bias`), so it takes that diode's
  gate voltage at its own drain voltage: the tail node for the tail, the diode load's VSG for the
  bleeder. The turn into the bleeder diode is an NMOS unit with its drain at `vdd` less that diode's
  VSG. Four fixed-point passes find the mirrored currents, and the supply current sums the tails
  as mirrored. On the stage 1 of trial 388 at tt, 27 C, 3.3 V this read 27.37 uA against its
  27.5 uA of units, within 1% of the schematic's operating point.
- The bleeder current is then multiplied by `1 + e`, with the bleed error `e` an argument that
  stands for random mismatch between the two mirrors. `worst_figures` takes it at both signs.

From that point we compute the stage gain `gm_in / (gm_diode + gds_in + gds_diode + gds_bleeder)`,
the coupling factor `C / (C + Cgg - Cgd + Cgd (1 + A))` with the tables' overlap-inclusive
capacitances, the gate wiring below and the MIM corner that signoff pairs with each process corner,
the output time constant, the step response of all poles at the end of the 40 ns window, the
input-referred noise, the residual offset, the switch overdrives, the auto-zero loops, the supply
current and the area. `worst_figures` evaluates all of them at 45 crossings (five corners,
-40/27/125 C, 3.0/3.3/3.6 V) and returns each worst value with its corner, temperature, supply and
bleed error. Every figure is taken over all 45, the switch overdrives included. `check_limits`
rejects an overdrive below 0.3 V and a stored error above 0.1 mV.

## Input gates

Each C1 plate reaches its input through a transmission gate. The PMOS well sits on the input side
while the gate is on and the NMOS body on `vss`, so `input_gate` reads the PMOS at VSB 0 and the
NMOS at a VSB of the input level, both at VDS 0.05 V, over 1.2 to 2.1 V. It returns the least
conductance of the two devices in parallel, the least overdrive of the better device at each level,
half their channel capacitance as the plate's own capacitance, and their gate capacitance for the
CV f current of four gates (two a plate). The tables stop at VSB 2 V, so the NMOS at a 2.1 V input is
read with 2 V of body bias. The gate's resistance enters the input pole, the compare-state noise
(both gates, `4kTR` each) and the auto-zero loop of stage 1.

## Equaliser and well switches

Each auto-zero switch sits in a switched n-well. A well switch ties the well to its output during
auto-zero (its body is the well itself) and another ties it to `vdd` in compare (in a well on
`vdd`). The equaliser is one PMOS across the outputs with its body on the switched well of side A,
so it sits on `outn` while it is closed and on `vdd` in compare, and no junction of it conducts in
either phase. `bias` reads the equaliser and the switch to the output at the output level with no
body bias, as it reads the auto-zero switch, and `check_limits` holds both at 0.3 V over every
crossing. Their gates, with the switches to `vdd`, add to the CV f current. The switch to `vdd` has
the whole supply on its gate and is not checked.

## Auto-zero loops

The auto-zero phase of one side of the whole chain is one linear network: the C1 plate on `inn`
through its input gate, then for each stage the coupled gate and the output, joined by the closed
switch and pulled by the input device's gm, the output being the next stage's plate. The slowest
mode is reported as the loop time constant. From it `autozero_loops` takes the charge error left
on each coupling capacitor at its own release, with the switches closing at 10 ns and the releases
at 50, 52 and 54 ns, the derived edges stretched by the crossing's inverter delay against tt
(`cavaz delays`). The stretch is 1.43 at ss, 125 C, 3.0 V and 0.76 at ff, -40 C, 3.6 V. Three
figures follow:

- the fraction of a start that each loop keeps after one period (`keep`), reported per loop
- the error stored after three same-sign full-scale phases. The plate is left off `inn` by the
  input gate when the equalisers open (from 3 to 10 ns, stretched), and the gate follows it, so
  each phase starts from that residue and piles up with the kept fraction
- the error left five periods after a start 10 mV off each loop's auto-zero point

Each error is referred to the input by the gain in front of its stage's plate. The equalisers also
pull every output off its auto-zero point, which is the stage's own offset, once a period, and what
the loops leave of that is stored in steady state. The model adds it to the offset sigma as
`equaliser`.

The hand formula of the plan, C1 times the input gate, the switch and 1/gm in series, reads the
switch too heavily. The output swings against the gate with the stage gain, so the switch is seen
divided by (1 + A), and the slow time constant is close to C1 (R_gate + 1/gm). A test holds the
network to that within 20%.

## Gate wiring

Each coupled gate carries three wiring terms. They are fitted to two stages drawn by the same
generator and extracted with `signoff extract signoff/azcomp.toml azcomp_stage1`, taking the mean
of the two gates of each: stage 1 as committed (8 fingers of 5/1 um a side, four 15.6 um MIM units),
and a stage at the later stages' size (`tests/cases/preamp/wiring_stage.toml`: 2 fingers of 3/1 um
a side, one 11 um unit), built in a scratch copy of the tree with those sizes in place of stage 1.
The extracted figures are kept in `tests/cases/preamp/gate_wiring.toml`.

| term | 8 fingers, 973 um2 of MIM | 2 fingers, 121 um2 | in the model | how it enters |
|---|---|---|---|---|
| to its own driven plate | 93.8 fF | 11.5 fF | 0.0956 fF a um2 of MIM | in parallel with the coupling capacitor |
| to its own drain | 4.41 and 4.23 fF | 2.57 and 2.44 fF | 1.90 fF + 0.303 fF a finger | with Cgd, so times (1 + A) |
| to every other net | 18.4 and 19.6 fF | 7.2 and 7.5 fF | 3.45 fF + 1.94 fF a finger | with Cgs |

The last term is mostly `vss` (10.9 and 11.5 fF on stage 1), the tail (2.7 and 2.4 fF) and the
other gate (2.0 fF, counted twice, since the two gates move in opposite directions). Two cells fix
a straight line in the finger count and cannot show whether the finger width matters as well.
Without the wiring the coupling factor of stage 1 read 0.867 at tt against 0.838 with it.

## Stage 1 against measurement

### Stage 1 as sized

The sized stage 1 of `design/azcomp.toml` against ngspice, all at tt, 27 C, 3.3 V unless named.
The hand and `.ac` figures are from `make handcalc`, the extracted ones from `signoff run
signoff/azcomp.toml` (`tests/cases/preamp/stage1_sized_gain.toml`), the loop step from
`doc/stage1_autozero_step.sp` (`tests/test_autozero_step.py`) and the sampled noise from
`doc/stage1_sampled_noise.sp` (`tests/test_sampled.py`). The step and noise decks run the schematic
netlist, which has no gate wiring.

| figure | model | ngspice |
|---|---|---|
| gain with coupling | 21.55 dB | 21.68 dB (schematic), 21.56 dB (extracted) |
| gain, worst of the extracted cell (ff, 125 C, 3.0 V) | 19.94 dB | 19.95 dB |
| gain, greatest (ss, -40 C, 3.0 V) | 22.86 dB | 22.91 dB |
| stage 2 gain with coupling, worst (ff, 125 C, 3.0 V) | 19.00 dB | 19.03 dB (extracted) |
| loop time constant, plate through 2.17 kOhm | 14.07 ns | 13.37 ns |
| kept of a plate step at 10, 20, 30, 40 ns | 0.489, 0.240, 0.118, 0.058 | 0.473, 0.224, 0.106, 0.050 |
| loop time constant, ss, 125 C, 3.0 V, 3.30 kOhm | 22.24 ns | 21.15 ns |
| kept at 10, 20, 30, 40 ns, ss, 125 C, 3.0 V | 0.636, 0.406, 0.259, 0.165 | 0.623, 0.388, 0.242, 0.151 |
| kept at 40 ns through the tt gate of `[inputs]` (1.12 kOhm), extracted, 45 points (`stage1_keep`) | | within -0.0026 and +0.0005 of the model |
| sampled noise held on the gates, difference | 62.9 uV | 86.2 uV (-27%) |
| sampled noise on one gate | 44.5 uV | 864 uV |
| area, stage 1 | 5,282 um2 | 6,982 um2 drawn |
| area, stage 2 | 2,736 um2 | 2,494 um2 drawn |

These are the stage 1 of trial 343 (`design/azcomp.toml`). The step rows use the input gate of
the model's default options (one NMOS and one PMOS finger, 2.17 kOhm at tt), as
`tests/test_autozero_step.py` does, and were printed by a script that calls that test's model and
deck functions. The step decks at ss load the kit's high MIM corner as signoff does, because the
`.lib ss` section carries the typical MIM and read C1 18% low against the model. The sampled noise
of the difference is 27% below ngspice, past the study's 25% (it was 24% below on the stage 1 of
trial 329). We have not analysed the cause yet. It is a strict xfail and is listed in
`signoff/pending`. One gate alone carries the tail's and its mirrors' noise, mostly
flicker, which is common to both gates and which the model leaves out, so the trnoise size of each
auto-zero capacitor (`sample_side_v`) is the differential half and is only right for sources that
add differentially. That case is a strict xfail and is listed too. The area model reads this
stage 1 24% low and stage 2 10% high.

### Stage 1 as first drawn

The model figures come from `preamp.chain` and `preamp.worst_figures` on stage 1 alone, with
`tests/cases/preamp/stage1_first.toml` (then `design/azcomp.toml`), the tables built by
`make tables` on this machine and the committed `design/pelgrom.toml`, on the model of that time,
which had a fixed 3 kOhm input gate and a two-node auto-zero loop with the plate on an ideal source. The measured gain is from the README (`make handcalc` on the schematic, and
`signoff run signoff/azcomp.toml` on the extracted cell). The auto-zero time constants were measured
with one-off ngspice decks on the schematic, which has no gate wiring, and are not in the
repository. Each deck was the `make handcalc` bench with the switches closed, stepping the input
plates by +-5 mV and fitting the decay of the gate difference between 6 and 26 ns. The switch
overdrive was measured with the `make handcalc` deck at sf, -40 C, 3.0 V with the switches closed,
as the output level less the switch's own threshold (`test_switch_overdrive_against_ngspice`).

| figure | model, tt, 27 C, 3.3 V | measured, tt | model, worst | measured, worst |
|---|---|---|---|---|
| gain with coupling | 22.89 dB | 23.06 dB (schematic), 22.79 dB (extracted) | 21.49 dB (ff, 125 C, 3.3 V), 21.51 dB at 3.0 V | 21.34 dB (ff, 125 C, 3.0 V, extracted) |
| stage gain | 24.43 dB | 24.33 dB (hand, from the `.op`) | | |
| coupling factor | 0.838 with wiring | 0.862 (`.ac`, schematic, no wiring) | | |
| auto-zero time constant | 10.30 ns | 9.73 ns | 15.98 ns (ss, 125 C, 3.0 V) | 13.3 ns (ss, 125 C, 3.0 V) |
| auto-zero time constant, slowest crossing | 10.14 ns (ss), 9.07 ns (sf) | 8.3 ns (ss), 8.5 ns (sf) | | |
| auto-zero switch overdrive, slowest crossing | | | 0.397 V (sf, -40 C, 3.0 V), 0.366 V with a -5% bleed error | 0.411 V (sf, -40 C, 3.0 V) |
| input gate overdrive, 1.2 to 2.1 V, W 5 um, L 0.5 um | | | 0.331 V (ss, -40 C, 3.0 V) | not measured |
| input-referred noise, 1 kHz to 10 MHz | 104.9 uVrms | not measured | 137.4 uVrms (ff, 125 C, 3.6 V) | not measured |
| residual offset, sigma | 0.152 mV (0.130 mV without kT/C) | not measured | 0.184 mV (ff, 125 C, 3.3 V) | not measured |
| supply current, stage 1 with `ibias` and bleeder reference | 34.1 uA | | 34.1 uA | |

The noise figure is stage 1 alone with 3 kOhm input gates. It is made of 31.5 uVrms from the two
gates, 50.1 uVrms white and 34.8 uVrms flicker from the stage, and 79.4 uVrms from the auto-zero
sample at full weight, all referred to the input. The excess factor from the tables is 1.17 at tt
against 1.36 in the plan.

### Operating point, before and after reading each device at its width

At tt, 27 C, 3.3 V against the operating point of `make handcalc` (schematic, bias mirrors of the
bench). Before is the model of the commit before this change on the W = 10 um tables, rebuilt for
the comparison; after is the model now. `tests/test_preamp.py` holds the after column to 5%.

| figure | `make handcalc` | before | after |
|---|---|---|---|
| gm, input side | 217.8 uS | 225.7 uS (+3.6%) | 220.2 uS (+1.1%) |
| gds, input side | 0.449 uS | 0.706 uS (+57%) | 0.453 uS (+0.8%) |
| gm, diode | 12.49 uS | 12.72 uS (+1.8%) | 12.48 uS (-0.1%) |
| gds, diode | 0.0979 uS | 0.0876 uS (-10.5%) | 0.0978 uS (-0.1%) |
| gm, bleeder | 19.04 uS | 19.59 uS (+2.9%) | 19.11 uS (+0.4%) |
| gds, bleeder | 0.189 uS | 0.192 uS (+2.0%) | 0.191 uS (+1.0%) |
| output level | 1.974 V | 1.936 V (-37 mV) | 1.974 V (+0.4 mV) |
| tail node | 0.873 V | 0.834 V (-4.5%) | 0.873 V (-0.02%) |

Gain against the extracted cell (`tests/cases/preamp/stage1_extracted_gain.toml`, the least, the
typical and the greatest of the 45 points of `stage1_gain`), held to 0.5 dB by the tests:

| crossing | extracted | before | after |
|---|---|---|---|
| ff, 125 C, 3.0 V | 21.34 dB | 21.70 dB (+0.36) | 21.51 dB (+0.17) |
| tt, 27 C, 3.3 V | 22.79 dB | 23.09 dB (+0.31) | 22.89 dB (+0.11) |
| ss, -40 C, 3.0 V | 23.88 dB | 23.94 dB (+0.05) | 23.69 dB (-0.19) |

Before, the gain landed near the measurement only because gm and gds were both read high. Now
every term of it agrees within 1.1%, and the gate wiring takes the 0.2 dB that extraction adds over
the schematic. The auto-zero time constant reads 6% to 20% above the schematic measurement, in part
because the model carries the gate wiring and the schematic does not.

## Findings

- The plan's rule that each loop's time constant be at most a fifth of its window cannot hold once
  the input gate is in the stage 1 loop. The rule is now the error the loop stores, as above. On
  the sized design (trial 343) the model keeps 0.141 of a stage 1 start a period at `ss`, 125 C,
  3.0 V, and leaves 0.0007 mV five periods after a 10 mV start.
- The auto-zero switch of stage 1 as first drawn held 0.397 V of overdrive at `sf`, -40 C, 3.0 V in
  the model (0.366 V with a bleed error of -5%) and 0.411 V in ngspice. The 0.297 V that the
  earlier model gave came from the 10 um tables, which read the output 51 mV low there (1.474 V
  against 1.525 V) and the 1 um switch's threshold 63 mV high (1.177 V against 1.114 V).
- The input transmission gate holds 0.33 V at `ss`, -40 C, 3.0 V with 5 um fingers of L 0.5 um,
  whatever the finger count, so 0.3 V holds with 0.03 V to spare.
- The trnoise size of an auto-zero capacitor holds for the difference of the two gates only (see
  above).

## Three stages

`cavaz size` wrote the three stages of `design/azcomp.toml` (`doc/size.md`). At their worst
crossings the model gives 57.04 dB, 0.80 settled at 40 ns, 133 uVrms, 1.31 mV of offset at 3 sigma
and 84.4 uA. The noise at `ff`, 125 C, 3.6 V is made of 23 uVrms from the input gates, 69 uVrms
white and 68 uVrms flicker from stage 1, 85 uVrms from its auto-zero sample and 25 uVrms from the
later stages, all referred to the input.

## What the model leaves out

- Junction capacitance at the output and the coupled gate, and wiring at the output. The gate
  wiring is carried as described above.
- Widths between the tables' widths, which the model refuses rather than interpolates.
- Mismatch of the mirrors other than the common bleed error, and the resistance of the bias
  lines between the cells.
- Slewing and the latch. Settling is the linear step response of the input gate pole and the
  three output poles.
- The noise grid of the tables is coarse (VDS 0.6, 1.5 and 3.3 V, VSB up to 1 V). Where a cell
  touches a point out of saturation, the noise per gm is read at the next grid VDS above and scaled
  with gm at the true bias. Stage 1 is read this way at 19 of the 45 crossings (42 on the earlier
  grid, which had no noise point at VDS 1 V).
- Flicker noise is counted in full from 1 kHz, as the compare-state `.noise` of the `ac` bench
  sees it, although auto-zero at 10 MHz suppresses most of it.
- The kT/C sample counts in the offset sigma and in the noise. The offset bench has no trnoise, so
  `offset_mismatch_sigma_mv` is the figure to compare with it.
- Capture of each release by the next stage (about 5% and 2% at 2 ns) is reported and not
  credited.
- The latch and phase generator are arguments (`latch_ua`, `logic_ff`). Area is the MIM arrays at
  the kit's pitch, 14.7 times the gate area and 1,540 um2 a stage, fitted to the stage 1 and
  stage 2 cells drawn with bias-unit tails and bleeders (4,596.5 and 2,579.5 um2). The fit before
  it (25.9 times the gate area and 1,593 um2, on cells with one tail and one bleeder device) read
  those cells 20% and 17% high, because a unit finger adds far less than its own ring. The first
  one-point fit (24 times the gate area, from stage 1 as first drawn) read the sized stage 1 23% low
  and stage 2 52% low, because a stage carries rails, rings and a row of PMOS whatever its size.
- The auto-zero loops are linear. Switch injection, the well steps, slewing and the charge lost
  through a forward-biased junction are left to the overload benches.
- The common-mode noise on each coupled gate, and the input gate's noise sampled in auto-zero,
  which a switch-current run showed does not change the held charge of stage 1 as first drawn.

## Tests

`tests/test_preamp.py` checks stage 1 as first drawn against its hand calculation and its
extracted gain at three crossings, and the sized stage 1 against its own hand calculation, its
extracted gain at three crossings, its drawn area, and the `make handcalc` deck run directly in
ngspice (every gm, gds, the output level and the tail node within 5%, and the switch overdrive at
`sf`, -40 C, 3.0 V). It checks the gate wiring terms against the extracted figures, the noise and
offset against hand calculations from the plan's formulas, the supply current against the sum of
the bias currents and the gates' CV f, the loop network against the hand time constant and the
kept fraction of its slow mode, the pile-up of three phases, and the input gates' fingers in
parallel. It also covers the worst pick in both orders, each limit just inside and just past, a
missing or bad stretch, and missing or garbled sizes, tables and Pelgrom files. It needs
`design/gmid/` (`make tables`) and `build/spice/azcomp_stage1.spice` (`make build`) and fails with
that advice when they are missing. It takes about 25 s.

`tests/test_autozero_step.py` runs the loop step deck at tt and at ss, 125 C, 3.0 V and holds the
kept fractions within 0.05 and the time constant within 20% of the model. `tests/test_sampled.py`
runs the sampled noise deck and holds the difference within 25%. `tests/test_delays.py` reruns the
inverter chain at ss, 125 C, 3.0 V and holds its stretch within 2% of `design/delays.toml`.

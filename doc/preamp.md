# Preamplifier model

`cavaz/preamp.py` holds the design equations of the three auto-zeroed stages as plain functions of
the stage sizes, the device tables (`design/gmid/`, built by `make tables`) and the Pelgrom
coefficients (`design/pelgrom.toml`). It runs no simulator and no optimiser. Stage 1 is read from
`design/azcomp.toml` with `stage_from_sizes`, and stages 2 and 3 are passed in as `Stage` objects
until `cavaz size` writes them.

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
- The bleeder current is `k_b (1 + e)` of the half tail, with the bleed error `e` an argument.
  `worst_figures` takes it at both signs.

From that point we compute the stage gain `gm_in / (gm_diode + gds_in + gds_diode + gds_bleeder)`,
the coupling factor `C / (C + Cgg - Cgd + Cgd (1 + A))` with the tables' overlap-inclusive
capacitances, the gate wiring below and the MIM corner that signoff pairs with each process corner, the output time
constant, the step response of all poles at the end of the 40 ns window, the input-referred noise,
the residual offset, the switch overdrives, the auto-zero loop time constant, the supply current
and the area. `worst_figures` evaluates all of them at 45 crossings (five corners, -40/27/125 C,
3.0/3.3/3.6 V) and returns each worst value with its corner, temperature, supply and bleed error.
The switch overdrives are taken at the slowest crossing (`ss` and `sf`, -40 C, 3.0 V).
`check_limits` rejects an overdrive below 0.3 V there. It also rejects an auto-zero time constant
above a fifth of the 47 ns window, both at the slowest crossing and at every other crossing,
because this loop is slowest when hot (see below).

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

The model figures come from `preamp.chain` and `preamp.worst_figures` on stage 1 alone, with
`design/azcomp.toml`, the tables built by `make tables` on this machine and the committed
`design/pelgrom.toml`. The measured gain is from the README (`make handcalc` on the schematic, and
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

- The auto-zero loop of stage 1 does not settle within a fifth of its window. Its time constant
  is about (C1 + Cg) over the pair's gm in series with the switch, so it grows as gm falls with
  temperature. ngspice gives 9.7 ns at tt (9.4 ns allowed) and 13.3 ns at `ss`, 125 C, 3.0 V on
  the schematic, and the model with the gate wiring 10.3 and 16.0 ns. A wider switch, a smaller C1
  or more gm is needed, and this check runs at every crossing rather than only the slowest.
- The auto-zero switch of stage 1 holds 0.397 V of overdrive at `sf`, -40 C, 3.0 V in the model
  (0.366 V with a bleed error of -5%) and 0.411 V in ngspice. The 0.297 V that the earlier model
  gave came from the 10 um tables, which read the output 51 mV low there (1.474 V against 1.525 V)
  and the 1 um switch's threshold 63 mV high (1.177 V against 1.114 V).
- The input transmission gate holds 0.33 V at `ss`, -40 C, 3.0 V with 5 um fingers of L 0.5 um.
  Its size is not in `design/azcomp.toml` yet, and `Options.input_switch_w_um` stands for it.

## Three stages

With stages 2 and 3 taken as an example from the plan's budget (10 uA tail, `k_b` 0.8, input side
2 x 3 / 1 um, diode 1/2, bleeder 2/4, tail 2 x 2/2, one 15.6 um MIM unit of 0.50 pF, loads
70 fF and 30 fF) and a bleed error of +-5%, the model gives 63.1 dB at tt and 57.0 dB at `ff`,
125 C, 3.0 V with a bleed error of -5%. The 40 ns step response reaches 0.69 at its worst (`ss`,
125 C, 3.6 V). The noise is 106.0 uVrms at tt and 140.7 uVrms at worst, and the offset sigma is
0.16 mV at tt and 0.20 mV at worst. These sizes are not a design, and the figures only show the
chain working.

## What the model leaves out

- Junction capacitance at the output and the coupled gate, and wiring at the output. The gate
  wiring is carried as described above.
- Widths between the tables' widths, which the model refuses rather than interpolates.
- Mirror errors other than the common bleed error, including the tail's VDS against its
  reference.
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
  the kit's pitch plus 24 times the gate area, a one-point fit to the signed-off stage 1 cell, so it
  reproduces that cell by construction.
- The trnoise sizing of the auto-zero capacitors named in issue 4 is not done.

## Tests

`tests/test_preamp.py` checks stage 1's gain against the README hand calculation, against the
`make handcalc` deck run directly in ngspice and against the extracted cell at three crossings, and
each gm, gds, the output level and the tail node against that deck's operating point within 5%.
It checks the gate wiring terms against the extracted figures, and the switch overdrive at `sf`,
-40 C, 3.0 V against ngspice. It checks the noise and offset against hand
calculations from the plan's formulas, and the supply current against the sum of the bias
currents. It also covers the worst pick in both orders, each limit just inside and just past, and
missing or garbled sizes, tables and Pelgrom files. It needs `design/gmid/` (`make tables`) and
`build/spice/azcomp_stage1.spice` (`make build`) and fails with that advice when they are missing.
It takes about 20 s.

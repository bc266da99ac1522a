# Preamplifier model

`cavaz/preamp.py` holds the design equations of the three auto-zeroed stages as plain functions of
the stage sizes, the device tables (`design/gmid/`, built by `make tables`) and the Pelgrom
coefficients (`design/pelgrom.toml`). It runs no simulator and no optimiser. Stage 1 is read from
`design/azcomp.toml` with `stage_from_sizes`, and stages 2 and 3 are passed in as `Stage` objects
until `cavaz size` writes them.

## How a figure is found

The operating point of each stage is solved from the tables at every crossing:

- The diode's VSG from its current (half the tail less the bleeder), with VDS = VSG, sets the
  output level, and the bleeder's VSG follows from its current at that VDS.
- The input device's gate sits on its drain in auto-zero, so its VGS equals its VDS. The tail node
  is solved for the half-tail current with VSB equal to the tail node, and the tail device's
  headroom comes from its own VGS and vdsat there.
- The bleeder current is `k_b (1 + e)` of the half tail, with the bleed error `e` an argument.
  `worst_figures` takes it at both signs.

From that point we compute the stage gain `gm_in / (gm_diode + gds_in + gds_diode + gds_bleeder)`,
the coupling factor `C / (C + Cgg - Cgd + Cgd (1 + A))` with the tables' overlap-inclusive
capacitances and the MIM corner that signoff pairs with each process corner, the output time
constant, the step response of all poles at the end of the 40 ns window, the input-referred noise,
the residual offset, the switch overdrives, the auto-zero loop time constant, the supply current
and the area. `worst_figures` evaluates all of them at 45 crossings (five corners, -40/27/125 C,
3.0/3.3/3.6 V) and returns each worst value with its corner, temperature, supply and bleed error.
The switch overdrives are taken at the slowest crossing (`ss` and `sf`, -40 C, 3.0 V).
`check_limits` rejects an overdrive below 0.3 V there. It also rejects an auto-zero time constant
above a fifth of the 47 ns window, both at the slowest crossing and at every other crossing,
because this loop is slowest when hot (see below).

## Stage 1 against measurement

The model figures come from `preamp.chain` and `preamp.worst_figures` on stage 1 alone, with
`design/azcomp.toml`, the tables built by `make tables` on this machine and the committed
`design/pelgrom.toml`. The measured gain is from the README (`make handcalc` on the schematic, and
`signoff run signoff/azcomp.toml` on the extracted cell). We measured the auto-zero time constants
with one-off ngspice decks that are not in the repository. Each deck was the `make handcalc` bench
with the switches closed, stepping the input plates by +-5 mV and fitting the decay of the gate
difference between 6 and 26 ns.

| figure | model, tt, 27 C, 3.3 V | measured, tt | model, worst | measured, worst |
|---|---|---|---|---|
| gain with coupling | 23.09 dB | 23.06 dB (schematic), 22.79 dB (extracted) | 21.66 dB (ff, 125 C, 3.3 V), 21.70 dB at 3.0 V | 21.34 dB (ff, 125 C, 3.0 V, extracted) |
| stage gain | 24.34 dB | 24.33 dB (hand, from the `.op`) | | |
| coupling factor | 0.867 | 0.862 (`.ac`) | | |
| gm of one input side | 225.7 uS | 217.8 uS | | |
| gm of the diode | 12.71 uS | 12.49 uS | | |
| auto-zero time constant | 9.54 ns | 9.73 ns | 15.2 ns (ss, 125 C, 3.0 V) | 13.3 ns (ss, 125 C, 3.0 V) |
| auto-zero time constant, slowest crossing | 9.56 ns (ss), 8.57 ns (sf) | 8.3 ns (ss), 8.5 ns (sf) | | |
| auto-zero switch overdrive, slowest crossing | | | 0.297 V (sf, -40 C, 3.0 V) | not measured |
| input gate overdrive, 1.2 to 2.1 V, L 0.5 um | | | 0.319 V (ss, -40 C, 3.0 V) | not measured |
| input-referred noise, 1 kHz to 10 MHz | 102.8 uVrms | not measured | 136.4 uVrms (ff, 125 C, 3.6 V) | not measured |
| residual offset, sigma | 0.149 mV (0.127 mV without kT/C) | not measured | 0.181 mV (ff, 125 C, 3.3 V) | not measured |
| supply current, stage 1 with `ibias` and bleeder reference | 34.1 uA | | 34.1 uA | |

The noise figure is stage 1 alone with 3 kOhm input gates. It is made of 31.5 uVrms from the two
gates, 47.6 uVrms white and 34.1 uVrms flicker from the stage, and 78.4 uVrms from the auto-zero
sample at full weight, all referred to the input. The excess factor from the tables is 1.16 at tt
against 1.36 in the plan.

The gain agrees within 0.3 dB of the schematic at tt and 0.35 dB of the extracted cell at its worst
crossing, and the worst crossing is the same one. The model's gm of the input side reads 3.6% high
and its gds 57% high, because the tables hold a 10 um single-finger device and the pair has 5 um
fingers. The two errors largely cancel in the gain. The auto-zero time constant is within 15% of
ngspice at the five points measured, high at `ss` and low at `ff` and 125 C.

## Findings

- The auto-zero loop of stage 1 does not settle within a fifth of its window. Its time constant
  is about (C1 + Cg) over the pair's gm in series with the switch, so it grows as gm falls with
  temperature. ngspice gives 9.7 ns at tt (9.4 ns allowed) and 13.3 ns at `ss`, 125 C, 3.0 V. At
  the slowest crossing of the plan it passes in ngspice (8.3 and 8.5 ns) and fails narrowly in the
  model (9.56 ns at `ss`). A wider switch, a smaller C1 or more gm is needed, and this check must
  run at every crossing rather than only the slowest.
- The auto-zero switch of stage 1 has 0.297 V of overdrive at `sf`, -40 C, 3.0 V, just below
  0.3 V, because the output sits at 1.47 V there. With a bleed error of -5% (more current in the
  diode, so a lower output) it falls to 0.265 V.
- The input transmission gate holds 0.32 V at `ss`, -40 C, 3.0 V only if its PMOS is 0.5 um long.
  Its size is not in `design/azcomp.toml` yet.

## Three stages

With stages 2 and 3 taken as an example from the plan's budget (10 uA tail, `k_b` 0.8, input side
W/L 6/1 at gm/ID 15.3, diode 1/2, bleeder 1.5/4, tail 4/2, one 15.6 um MIM unit of 0.50 pF, loads
70 fF and 30 fF) and a bleed error of +-5%, the model gives 63.3 dB at tt and 59.4 dB at `ff`,
125 C, 3.3 V with a bleed error of -5%. The 40 ns step response reaches 0.72 at its worst (`ss`,
125 C, 3.6 V). The noise is 103.5 uVrms at tt and 139.4 uVrms at worst, and the offset sigma is
0.16 mV at tt and 0.19 mV at worst. These sizes are not a design, and the figures only show the
chain working.

## What the model leaves out

- Junction capacitance at the output and the coupled gate, wiring, and the MIM top-plate
  parasitic. Extraction took 0.3 dB off stage 1.
- Width and finger effects, as described above.
- Mirror errors other than the common bleed error, including the tail's VDS against its
  reference.
- Slewing and the latch. Settling is the linear step response of the input gate pole and the
  three output poles.
- The noise grid of the tables is coarse (VDS 0.6, 1.5 and 3.3 V, VSB up to 1 V). Where a cell
  touches a point out of saturation, the noise per gm is read at the next grid VDS above and scaled
  with gm at the true bias. Stage 1's bleeder is read this way at 42 of the 45 crossings.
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

`tests/test_preamp.py` checks stage 1's gain against the README hand calculation and against the
`make handcalc` deck run directly in ngspice. It checks the noise and offset against hand
calculations from the plan's formulas, and the supply current against the sum of the bias
currents. It also covers the worst pick in both orders, each limit just inside and just past, and
missing or garbled sizes, tables and Pelgrom files. It needs `design/gmid/` (`make tables`) and
`build/spice/azcomp_stage1.spice` (`make build`) and fails with that advice when they are missing.
It takes about 12 s.

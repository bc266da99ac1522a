# cavaz and azcomp

`azcomp` is an auto-zeroed preamplifier-comparator for the bit-extraction front
end of a chaos-based entropy source. It is drawn on SKY130 with the 5 V devices
`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` at 3.3 V and
uses `sky130_fd_pr__cap_mim_m3_1` auto-zero capacitors. Three auto-zeroed
differential stages with input offset storage drive a regenerative latch, and
the offset left after auto-zero is the figure that matters most, because it
moves the thresholds that split the oscillator's state into bits.

`cavaz` is the Python tool that sizes the block and writes its netlists and
layouts. Every step reads files and writes files (`python -m cavaz STEP` or
`cavaz STEP`).

## Set-up

On a fresh machine with the tools below on `PATH` and the kit under `PDK_ROOT`
(default `/opt/pdk`):

```
make         # builds every netlist and layout from source and runs signoff run signoff/azcomp.toml
make test    # the test command; CI calls it
```

`make` creates `.venv` and installs the Python packages into it on first use.
The design-time runs are apart and their results are committed or rebuilt on
demand: `make tables` (device tables, about 4 minutes with two runs at a time) and
`make pelgrom` (mismatch Monte Carlo, 120 s with four), `make delays` (gate
delay at every crossing, 2 minutes with two runs) and `make size` (the
optimiser, 11 minutes with six processes). `make handcalc` prints the
operating point behind the stage 1 hand calculation.
`.ci/run` installs the distribution packages it needs (make, patch), calls
`make build` and `make test`, runs `signoff run signoff/azcomp.toml` whole,
prints `signoff/pending` and fails when sign-off fails.

### Tools

| tool | used for |
|---|---|
| ngspice 45 | every bench |
| Magic 8.3 | layout generation in batch, extraction |
| Netgen | LVS, through `signoff` |
| KLayout (and its Python module) | the kit's DRC deck, `cavaz ringcheck` |
| xschem | schematic and symbol views |
| OpenVAF | the Verilog-A view (later step) |
| Icarus Verilog | the de-skewer reference (later step) |
| `signoff` | the project's sign-off; a design is signed off only when its last line reads `SIGNOFF PASS` |

Python packages: numpy, scipy, optuna, spicelib, jinja2 and pytest, the
`klayout` module from PyPI for the ring check, and matplotlib for the table
plots (the `plot` extra). All are served by PyPI here.

## Stages

`azcomp_stage1` is the first of the three gain stages, and `azcomp_stage2` and
`azcomp_stage3` are drawn by the same generator with their own sizes. The NMOS
input pair is drawn as an ABBA over BAAB array of one-finger units (4/0.6 um
fingers, six a side in stage 1) with a dummy at each row end, inside a P+
guard ring tied to `vss`. Each side has a PMOS diode load and a PMOS bleeder
that takes 75% of the half-tail current in stage 1. The tail and the bleeders
are repeated units of the bias cell's devices, so every mirror ratio is a whole
number of equal devices. Each PMOS auto-zero switch sits in its own n-well,
which is switched: two small PMOS tie it to the output the switch closes onto
during auto-zero and to `vdd` in compare, so that no gate-side junction
forward-biases when a full-scale input lifts the coupled gate. The switch to
the output has the switched well as its body and the switch to `vdd` sits in a
well on `vdd`. One 4/0.5 um PMOS equaliser, with its body on the switched well
of the left side, joins the outputs for the first few nanoseconds of
auto-zero. The auto-zero switches close only after it has opened. The 2.26 pF
coupling capacitors of stage 1 are 2 by 1 arrays of 23.6 um MIM units, bottom
plate on the driven side.

| port | function |
|---|---|
| `inp`, `inn` | driven plates of the coupling capacitors |
| `outp`, `outn` | stage outputs |
| `azb` | auto-zero switches, closed when low |
| `eqb` | output equaliser, closed when low |
| `wob` | switch wells to the outputs, closed when low (auto-zero) |
| `wvb` | switch wells to `vdd`, closed when low (compare); never low together with `wob` |
| `vbn`, `vbp` | tail and bleeder bias gates, from `azcomp_bias` |
| `vdd`, `vss` | supplies; `vss` is the guard ring and substrate tap |

| | stage 1 | stages 2 and 3 |
|---|---|---|
| tail | 12 NMOS units, 30 uA | 5 NMOS units, 12.5 uA |
| bleeder, a side | 9 PMOS units, `k_b` 0.75 | 4 PMOS units, `k_b` 0.80 |
| input pair, a side | 6 fingers of 4/0.6 um | 2 fingers of 2/0.6 um |
| diode | 1/1 um | 1/2 um |
| auto-zero switch | 3/0.5 um | 1/0.5 um |
| coupling capacitor | 2 x 1 units of 23.6 um, 2.26 pF | one 17.2 um unit, 0.60 pF |
| well switches, equaliser | 2/0.5 um, 4/0.5 um | the same |

The sizes of all three stages and of the input gates are in
`design/azcomp.toml`, written by `cavaz size` (below).

### Results

From `signoff run signoff/azcomp.toml` on the extracted cells, 45 points (five
process corners, -40/27/125 C, 3.0/3.3/3.6 V), 30 for the overload rows (both
supply ends), run on the tree that brought in the bias cell and the sizes of
trial 343:

| row | limit | worst | where | range |
|---|---|---|---|---|
| `stage1_gain` | at least 19.1 dB | 19.95 dB | ff, 125 C, 3.0 V | 19.95 to 22.91 dB |
| `stage2_gain`, `stage3_gain` | at least 17.95 dB | 19.03 dB | ff, 125 C, 3.0 V | 19.03 to 22.20 dB |
| `stage1_flatness` | at most 0.1 dB | 0.0015 dB | ff, -40 C, 3.6 V | |
| `stage1_gate_dc`, `stage2_gate_dc`, `stage3_gate_dc` | at most 10 mV | 0 mV | | |
| `stage1_tail_error` | within 10% | -6.1% | ss, -40 C, 3.0 V | -6.1% to +4.1% |
| `stage2_tail_error`, `stage3_tail_error` | within 10% | -6.2% | ss, -40 C, 3.0 V | -6.2% to +4.0% |
| `stage1_overload` | within 0.1 mV | 0.025 mV | ss, 125 C, 3.0 V | 0.0030 to 0.025 mV |
| `stage1_forward_bias` | at most 0.3 V | 0.243 V | sf, -40 C, 3.0 V | 0.119 to 0.243 V |
| `stage1_keep` | at most 0.5 | 0.085 | ss, 125 C, 3.0 V | 0.0086 to 0.085 |
| `stage2_keep` | at most 0.5 | 0.042 | ss, 125 C, 3.0 V | -0.038 to 0.042 |
| `stage3_keep` | at most 0.5 | 0.092 | ss, 125 C, 3.0 V | 0.0065 to 0.092 |
| `stage1_keep_gap` | within 0.05 | -0.0026 | sf, -40 C, 3.0 V | -0.0026 to +0.0005 |
| `stage2_keep_gap` | within 0.05 | +0.032 | sf, -40 C, 3.0 V | -0.030 to +0.032 |
| `stage3_keep_gap` | within 0.05 | -0.0996, 13 points outside | ss, 125 C, 3.0 V | -0.0996 to -0.0053 |
| `stage2_keep_gap_5ns`, `stage3_keep_gap_5ns` | within 0.05 | -0.49, -0.63, all outside | ss, 125 C | |

The last two lines are misses of the model, not of the cells, and are listed
in `signoff/pending`. The stored error after the charge step decays alike in
the model and the extracted chain (43.8 against 42.7 uV at 44 ns for stage 3 at
ss, 125 C, 3.0 V), but the model carries no junction, well, wiring or
bottom-plate capacitance on the inner outputs, so its stored step just after
the charge is about half the chain's, and the kept fraction, which divides by
that step, reads about twice as large.

`stage1_overload` and `stage1_forward_bias` are rows of our own for case 2 of
the second review of the plan (`doc/design_review.rst`). The bench runs six
zero-input periods, three full-scale periods of one sign and one zero-input
period, for each sign, and reads the stored error against the sixth period.
Stage 1 as first drawn, with its switch wells on the outputs and no
equaliser, stored -1.5 to -39 mV. The forward-bias row reads the whole run,
and its largest value comes at the first equaliser edge after the operating
point. In the full-scale periods and the one after them the largest forward
bias is 0.009 to 0.012 V (`forward_overload_v`, printed by the same run). The
auto-zero switches close over 1 ns in the bench, because a 0.2 ns edge pulled
each switched well 0.38 V below its coupled gate at sf, -40 C, 3.0 V, so the
phase generator must not drive `azb` low faster. `doc/overload.md` has the
levers of the plan tried one at a time.

The ac benches hold each coupled gate on its drain with a noiseless 1e9 H
inductor, because the switch wells sit on `vdd` in compare, so the gate DC
rows read nil by construction and the flatness row shows that the inductor
leaves the band flat. The tail-error rows compare the stage's supply current
in compare with its whole number of NMOS units of 2.5 uA. `stage1_keep` steps
the C1 plates in auto-zero through the tt input gate's resistance and reads
the fraction of the stored error left after 40 ns, and its post script
`benches/keepcheck.py` evaluates cavaz's loop network at the same crossing, so
`stage1_keep_gap` holds the model to the extracted cell at every point.
`stage2_keep` and `stage3_keep` put the three extracted stages in a chain,
place a 0.25 fC differential charge on the coupled gates of the stage under
test, and read the retention at the end of its window and 5 ns in.

The 19.1 dB limit is stage 1's share of the 55 dB chain budget: a gain of 10
times a coupling factor of 0.90. Stages 2 and 3 share the rest evenly. DRC (the
kit's KLayout deck and Magic's full rules), LVS and extraction pass for the
three stages, the bias cell and the pair. Stage 1 covers 6,982 um2, stages 2
and 3 2,494 um2 each and the bias cell 80 um2. Stage 1 as first drawn (24 uA,
eight 5/1 um fingers a side, 2 pF) held 21.34 to 23.88 dB and covered
5,747 um2. Its sizes are kept in `tests/cases/preamp/stage1_first.toml`,
because the gate wiring fit and the model's first comparisons were made on it.

The gain at tt, 27 C, 3.3 V was compared with a hand calculation from the
operating point printed by `make handcalc` (schematic netlist with the bias
cell, switch wells on the outputs):

| quantity | value |
|---|---|
| gm of the input side (6 fingers) | 270.4 uS |
| gm of the diode | 14.09 uS |
| gds of input side, diode and bleeder | 5.595, 0.232, 0.973 uS |
| stage gain gm / (gm_diode + gds) | 12.95 (22.24 dB) |
| coupling C1 / (C1 + Cgg + Cgso + Cgdo (1 + A)) | 0.943 (-0.51 dB) |
| hand result | 21.73 dB |
| `.ac`, schematic netlist | 21.68 dB |
| `.ac`, extracted netlist (`stage1_ac`) | 21.56 dB |

C1 is 2.264 pF from the kit's MIM area and perimeter figures. The input pair
runs at a gm/ID of 18, where ngspice reports Cgs and Cgb as negative
transcapacitances, so the gate's own capacitance is taken as Cgg (24.2 fF)
plus the source overlap (7.7 fF), and the drain overlap of 7.6 fF is
multiplied by 1 + A. The hand coupling is 0.9% above the schematic's 0.934,
and the extracted cell reads 0.12 dB below the schematic.

## Bias cell

`azcomp_bias` holds the NMOS diode on `ibias`, the NMOS turn that feeds the
bleeder diode, and that PMOS diode. Its NMOS unit (1/1 um) is the unit of every
tail and its PMOS unit (1/1 um) the unit of every bleeder. The ibias diode and
the turn are two units each, so 5 uA into `ibias` sets 2.5 uA an NMOS unit and
5 uA in the bleeder diode, whose four units carry 1.25 uA each. Each device is
a multi-finger row in its own guard ring. `cavaz.sizes.load_bias` refuses a
sizes file whose tails or bleeders are not these units or whose tail current
and `k_b` are not whole unit counts.

| port | function |
|---|---|
| `ibias` | 5 uA in from the reference; the NMOS gate line `vbn` of the stages |
| `vbp` | PMOS gate line of the bleeders |
| `vdd`, `vss` | supplies; the NMOS rings tap the substrate, so `vss` must be the only substrate net where it is placed |

Every stage bench and doc deck drives 5 uA into the cell instead of ideal
currents. The cell covers 80 um2 and is clean in DRC, LVS and extraction in
the sign-off run below.

## Input gates and preamplifier

`azcomp_inputs` holds four transmission gates, each of one NMOS and two PMOS
fingers of 5/0.5 um (`[inputs]` of `design/azcomp.toml`). In auto-zero both C1
plates sit on `inn`. In compare the plate of C1p moves to `inp` and the plate
of C1n stays on `inn` through a gate of its own, so both plates see the same
switching. Each gate's PMOS sit in their own n-well, which a 2/0.5 um PMOS
ties to the gate's input side while the gate is on and another ties to `vdd`
while it is off. `wab` and `wcb` move the wells and are never low together.
`azcomp_preamp` joins the input gates, the three stages and the bias cell.

| port | function |
|---|---|
| `inp`, `inn` | inputs, 1.2 V to 2.1 V |
| `outp`, `outn` | stage 3 outputs |
| `pa`, `pab` | auto-zero gates on (both plates to `inn`) when `pa` is high |
| `pc`, `pcb` | compare gates on (`platep` to `inp`, `platen` to `inn`) when `pc` is high |
| `wab`, `wcb` | input gate wells to their input side, closed when low: auto-zero gates and compare gates |
| `az1b`, `az2b`, `az3b` | auto-zero switches of each stage, closed when low |
| `eqb`, `wob`, `wvb` | equalisers and stage wells, shared by the three stages |
| `ibias` | 5 uA in, the NMOS gate line of the tails |
| `vdd`, `vss` | supplies |

Full scale is one input at 2.1 V and the other at 1.2 V, and every overload
and leak figure below is taken there. Inputs outside 1.2 V to 2.1 V are not
supported, and no bench of ours drives them. A larger step would lift stage 1's
coupled gate past its switch's well on `vdd`, that junction would conduct, and
the next auto-zero phase would not restore all of the charge lost, so the error
stored in the next periods would depend on the last inputs.

`preamp_overload` drives the phase lines of a 100 ns period as below, and the
stored-error and forward-bias figures below were taken with this order. It is
the order of revision 2 of the plan. "azcomp and cavaz: architecture" (section
"Revision 3") moves the stage wells to after the equaliser opens and each input
gate's well to after its gate, which the benches do not follow yet.

| time | lines | event |
|---|---|---|
| 3.0 to 3.2 ns | `pc` low, `eqb` low | compare gates off, equaliser closed |
| 3.2 to 3.3 ns | `wcb` high | compare gate wells off their inputs |
| 3.3 to 3.5 ns | `wab` low | auto-zero gate wells to `inn`, compare gate wells to `vdd` |
| 3.5 to 4.0 ns | `pa` high | auto-zero gates on, both plates to `inn` |
| 3.7 to 4.2 ns | `wvb` high, then `wob` low | stage wells from `vdd` to the outputs |
| 9.8 to 10.0 ns | `eqb` high | equaliser open |
| 10.1 to 11.1 ns | `az1b`, `az2b`, `az3b` low | auto-zero switches closed |
| 49.8 to 50.0, 51.8 to 52.0, 53.8 to 54.0 ns | `az1b`, `az2b`, `az3b` high | auto-zero switches of stages 1, 2 and 3 open |
| 54.8 to 55.3 ns | `wob` high, then `wvb` low | stage wells from the outputs to `vdd` |
| 55.45 ns | | stored differences read |
| 55.5 to 55.7 ns | `pa` low | auto-zero gates off |
| 55.7 to 56.0 ns | `wab` high, then `wcb` low | auto-zero gate wells to `vdd`, compare gate wells to their inputs |
| 56.0 to 56.2 ns | `pc` high | compare gates on, `platep` to `inp` |

A full-scale `inp` steps with the compare gate at 56 ns and returns at 6 ns of
the next period. No figure of ours was taken with the auto-zero switches closed
while the equaliser is closed. That order pulls each stage's coupled gates
toward one level, so every loop would start the period from near zero instead
of from the offset it stored.

### Results

From `signoff run signoff/azcomp.toml` on the extracted cells, at the points
of each row, on the tree that brought in the two cells. Both cells are clean
in DRC, LVS and extraction. `azcomp_inputs` covers 1,461.5 um2 and
`azcomp_preamp` 16,904 um2.

| row | limit | worst | where | range |
|---|---|---|---|---|
| `preamp_gain` | at least 55 dB | 58.03 dB | ff, 125 C, 3.0 V | 58.03 to 67.32 dB |
| `preamp_flatness` | at most 0.1 dB | 0.012 dB | ff, -40 C, 3.0 V | |
| `preamp_gate_dc` | at most 10 mV | 0 mV | | |
| `preamp_noise` | at most 200 uVrms | 134.8 uVrms | ff, 125 C, 3.6 V | 95.3 to 134.8 uVrms |
| `preamp_overload` | within 0.1 mV | 0.1095 mV, 2 points outside | ss, 125 C, 3.0 V | 0.011 to 0.1095 mV |
| `preamp_forward_bias` | at most 0.3 V | 0.428 V, all 30 outside | ss, -40 C, 3.6 V | 0.341 to 0.428 V |
| `inputs_leak` | at most 10 nA | 0.199 nA | sf, 125 C, 3.0 V | 0.010 to 0.199 nA |

The noise figures are from `signoff sim` of `preamp_noise` at all 45 points
after its spectra went to 50 points a decade (at 20, its own check of its
integral against ngspice's missed 2% at two points of the sign-off run). Of
the noise at tt, 27 C, 3.3 V (112.0 uVrms), 72.3 uVrms is the compare state
and 85.5 uVrms the sampled part of the three stages. The two fully-on NMOS of
the compare gates are found by their nets and carry 11.8 uVrms as 4kT gds,
where the kit's own term read 10.0 uVrms. `doc/preamp_noise_check.sp` names
those two devices in a schematic copy of the chain and replaces them with
resistors of the device's whole resistance: 71.89 against 71.74 uVrms, and
11.79 against 11.85 uVrms for their part (`tests/test_preamp_noise_check.py`).
The bench puts 4kT gds across the device and so leaves out its 25.8 Ohm of
diffusion resistance, which reads the replaced part 1% high.

The two misses are listed in `signoff/pending`. On the schematic, stage 3's
gate `gn` rises 0.37 to 0.41 V over its well when the equaliser opens in every
period: the equaliser's body is the left well `wa`, and stage 2's outputs jump
0.3 to 0.4 V at that edge, which the gates of stage 3 follow through C3. After
a negative full-scale phase, stage 2's gates reach 0.45 to 0.49 V over their
wells early in the next period, when stage 1's output common mode rises with
the equaliser closed. The stored error of the chain reaches 0.11 mV at
ss, 125 C, 3.0 V, where stage 1 alone stores 0.025 mV. `inputs_leak` (inputs at
1.2 V and 2.1 V, both phases) holds the input gates below 0.2 nA, and the patch
`tests/faults/inputs_wells_tied.patch`, applied to a copy of the template in
`tests/test_inputs_leak.py`, ties the wells to their input side in both phases
and reads 2.3 uA at tt, 27 C, 3.3 V.

### Hand calculations

The chain gain at tt, 27 C, 3.3 V from the operating point printed by
`make handcalc` (`doc/preamp_handcalc.sp`, schematic netlists, compare state,
stage wells on the outputs so that each coupled gate takes its drain's
voltage through its switch junction), each stage as
`N gm / (gm_diode + N gds_in + gds_diode + B gds_bleeder)` with N input
fingers and B bleeder units a side, and each coupling as
`C / (C + N (Cgg + Cgso) + N Cgdo (1 + A))`:

| stage | gain, hand | coupling, hand | gain, `.ac` | coupling, `.ac` |
|---|---|---|---|---|
| 1 | 12.94 (22.24 dB) | 0.943 | 22.27 dB | 0.934 |
| 2 | 11.66 (21.34 dB) | 0.966 | 21.34 dB | 0.955 |
| 3 | 11.66 (21.34 dB) | 0.966 | 21.34 dB | 0.955 |
| chain | 63.80 dB | | 63.56 dB | |

The hand couplings leave out the junctions of the auto-zero switch on each
gate, which the `.ac` run carries, and read about 1% higher. The `preamp_ac` bench, with the wells on
`vdd` and the gates held by inductors, reads 63.81 dB at the same point on the
schematic.

The stage 1 auto-zero time constant runs through the input gate, C1 and the
auto-zero switch into the diode-connected input device. The switch's
resistance is divided by the loop gain of that device, so the hand figure is
`C1 (R_gate + (1 + R_switch g_out) / (N gm + g_out))`, with g_out the drain
node's conductance without the input device's gm. From the operating point of
`doc/preamp_autozero_step.sp` at tt, 27 C, 3.3 V:

| quantity | value |
|---|---|
| input gate, 1 NMOS and 2 PMOS fingers | 776.1 + 2 x 304.3 uS, 722 Ohm |
| auto-zero switch | 253.7 uS, 3,942 Ohm |
| N gm of the input side | 270.4 uS |
| g_out: N gds_in, gm and gds of the diode, B gds_bleeder | 20.9 uS |
| C1 | 2.264 pF |
| hand | 2.264 pF x (722 + 3,716) Ohm = 10.05 ns |
| `.tran`, a 20 fC charge on the plates, tail fitted from 15 to 40 ns | 9.94 ns |

The plan's rougher form `C1 (R_gate + R_switch + 1/gm)` reads 18.9 ns, 1.9
times the simulation, because it counts the switch's whole resistance.

## Device tables and mismatch

`cavaz tables` (`make tables`) sweeps both 5 V devices at the five process
corners, one ngspice process and one model load per corner, and writes gm/ID
tables to `design/gmid/`. The kit bins in W, so the tables hold every finger
width the generator may draw (1 to 5 um in 1 um steps), the model reads each
device at its own finger width, and the sizes loader refuses any other width.
They hold 350 MB and are rebuilt on demand (CI builds them); a subset (W = 1 and
5 um, L = 1 um, VDS 1.5 V, VSB 0, every corner and temperature) is committed
under `tests/cases/gmid/`. `cavaz/gmid.py` answers the lookups. The grid, the
checks and the plots under `doc/gmid/` are described in `doc/tables.md`.

One model load per corner against one per length, for the tt corner, measured
on the earlier 10 um tables by `.venv/bin/python -m cavaz tables --time-loads
--corners tt` (two runs, one thread each):

| run | one load, all ten lengths | one load per length | ratio |
|---|---|---|---|
| 1 | 11.2 s | 50.8 s | 4.5 |
| 2 | 10.6 s | 46.1 s | 4.3 |

The tables hold one instance per length rather than looping over L with
`alterparam`, because ngspice bins a parameter-valued L differently at the
kit's bin edges (1 um among them), which put gds/ID of the pfet 11% off at ss.

`cavaz pelgrom` (`make pelgrom`) runs a fixed-seed Monte Carlo of 200 samples
of the drawn common-centroid pair at six sizes for each device, fits
sigma(dVth) = A_VT / sqrt(WL), and writes `design/pelgrom.toml`:

| device | A_VT | 95% interval |
|---|---|---|
| `nfet_g5v0d10v5` | 11.44 mV um | 11.00 to 11.91 mV um |
| `pfet_g5v0d10v5` | 16.72 mV um | 16.07 to 17.42 mV um |

The kit's own constants give 11.6 and 17.0 mV um for a pair. The kit draws
no current-factor mismatch for these devices (its `deltox` and `mulu0` lines
are commented out), so the fitted A_beta is only a residue of the threshold
draw, and every Monte Carlo of ours, the offset bench's included, sees
threshold mismatch alone. The drawn pair `azcomp_pair` (per side 20/2 um,
W*L = 40 um2, like stage 1) reads 1.87 mV extracted against 1.79 mV from its
schematic. `doc/pelgrom.md` has the method, the per-size sigmas and the hand
calculation.

## Design equations and sizing

`cavaz/preamp.py` holds the three-stage model as plain functions of the sizes,
the tables, the Pelgrom fit and the gate delays, evaluated at the worst of 45
crossings with the bleed error held explicitly. It reads each device at its own
finger width, carries the coupled gates' wiring from the extracted stage 1, the
input transmission gates from the tables, and the auto-zero phase as one
linear network of the whole chain. The auto-zero rule is judged as the error
stored after three same-sign full-scale phases and after a 10 mV start in five
periods, with the release times stretched by the crossing's gate delay
(`cavaz delays`, an inverter chain in ngspice at every crossing, 1.43 times tt
at ss, 125 C, 3.0 V). Tails and bleeders are mirrors at their own drain
voltage. On the sized stage 1 the model gives 21.55 dB at tt against 21.56 dB
from the extracted cell, and 19.94 dB at its worst crossing (ff, 125 C, 3.0 V)
against 19.95 dB. `doc/preamp.md` gives the figures, the
checks against ngspice and what the model leaves out.

`cavaz size` (`make size`) searches the stages in gm/ID terms with optuna
(TPE, seed 1, 400 trials), from the hand-set start in `design/size_start.toml`,
against the locked rows with named margins (`doc/size.md`), and refines the
best trial with 80 Nelder-Mead evaluations. Stages 2 and 3 are searched as
one, each stage is held over its own gain row, and the bias units are searched
with the stages. The committed `design/azcomp.toml` is trial 343 of that run as
refined: 56.53 dB, 0.804 settled at 40 ns, 135 uVrms and 84.1 uA at their
worst crossings, and 14,474 um2 in the area model, before extraction. `cavaz build` writes the SPICE
netlist and the xschem schematic and symbol of every stage to `build/`. The
committed views in `xschem/` are held equal by signoff's `rebuilt` check
(`make views` refreshes them), and a test netlists each schematic back with
xschem and compares it with the written SPICE netlist device by device.

## CI budget

Measured on this machine (8 cores, one thread a run) with the deck that
`signoff` wrote for `stage1_ac` at tt, 27 C, 3.3 V, rerun by hand three times
with `time ngspice -b run.sp`, once whole and once with its `.control` block
emptied:

| item | time |
|---|---|
| model load as signoff writes it (the corner's model files included directly) | 0.30 s |
| `.op` and `.ac` of the extracted stage 1 as first drawn | 0.05 s |
| one 100 ns period of `.tran` on the extracted stage 1 as first drawn (25 MOS, 51 capacitors) | 0.27 s |
| `stage1_overload` as first drawn, `.ac` and four periods of `.tran`, extracted stage 1 (6 points at tt, 6.3 s of CPU in `signoff sim`) | 1 s |
| whole `signoff run signoff/azcomp.toml` (75 bench runs, DRC, LVS, extraction, one fault) | 11 s (33 s on 2 cores) |
| whole `.ci/run` on a clean clone (`git clone`, then `bash .ci/run` with an empty HOME and a bare PATH), held to 2 cores with `taskset -c 0,1`, venv, pip install and device tables included, commit b56a24f | 26 min 26 s |
| of which `make tables` alone, five corners, both devices, five widths, on the same 2 cores (commit 885b048) | 3 min 54 s |
| of which the tests (676, with the ngspice decks, the layout extraction case and the sizing tests), commit b56a24f | 4 min 54 s |
| of which `signoff run signoff/azcomp.toml` (seven cells, the stage, chain, preamplifier and leak benches), commit b56a24f | 17 min 30 s |
| of which the 45 runs of `stage1_keep` with its post script (about 2.6 s a point, mostly loading the model) | about 1 min |

A `.lib` load of `sky130.lib.spice` takes about 4 s instead (`doc/tables.md`),
so our own decks load the models once per corner.

For the whole block we assume eight times stage 1's devices and 3 s per
period once the latch and phase generator are in. With the lock's point
counts:

| item | runs | CPU time |
|---|---|---|
| `ac` (gain, PSRR, two `.noise` runs) | 45 | 60 s |
| `decide`, 6 periods | 30 | 550 s |
| `offset_nominal`, bisection of 12 decisions of 2 periods | 30 | 2,160 s |
| `offset`, 40 mismatch samples, same bisection | 40 | 2,880 s |
| fault `az_caps_small` (offset and noise rows again) | 85 | 2,940 s |
| short system bench, 2 instances, 100 periods | 1 | 600 s |
| DRC, LVS, extraction, device tables, tests | | 600 s |
| total | | 9,790 s |

The device tables cost about 300 s of CPU more than before, since they hold
five widths. On 2 cores that is about 82 minutes, so the plan does not close within
60 minutes with a 12-step bisection. It closes (about 38 minutes) if the offset
bench finds the trip point in at most 4 decisions, with a two-point linear
interpolation near the trip (the plan allows a linear method that holds below
50 uV). The offset bench of step 4 must be built that way, and the budget is to
be measured again on the first extracted whole block. That estimate left out
the chain benches of the stages and the preamplifier, which already take
17 min 30 s of the sign-off run on 2 cores (commit b56a24f), so the whole
block's benches must come in below about 20 minutes on 2 cores, or the stage
benches that the preamplifier's rows cover must be thinned.

## Open items

`signoff/pending` lists every row, cell and fault of the specification that is
not built or not met, with its reason. CI prints it. No release is cut while it
holds a row.

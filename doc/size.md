# Sizing the three stages

`cavaz size` chooses the sizes of the three preamplifier stages and the input transmission gates
with optuna's TPE sampler (fixed seed, fixed number of trials, both written into the output) on the
model of `cavaz/preamp.py`, and writes `design/azcomp.toml`. The build never reruns it.

## Search variables

Each device is drawn in gm/ID terms or from the bias units. A trial picks, for each stage, the
number of tail units, `k_b`, the coupling capacitance, the auto-zero switch width, and a gm/ID and
an L for the input pair and the diode. The width of each of these two follows from the table's
current density at that gm/ID and L, read at tt, 27 C, at a fixed bias:

| device | table width | VDS | VSB | gm/ID range | lengths |
|---|---|---|---|---|---|
| input pair | 5 um | 1.0 V | 0.75 V | 8 to 24 | 0.5, 0.6, 0.8, 1, 2 um |
| diode | 2 um | 1.0 V | 0 | 3 to 14 | 0.5, 0.8, 1, 2, 4, 8 um |

The width is then rounded onto what the generator draws and the tables hold. The pair takes finger
widths of 1 to 5 um, 1 to 4 fingers a unit and 2 or 4 units a side (the fewest fingers on a tie),
and the diode one device of 1 to 5 um. A target beyond 5 um is drawn at 5 um, so such a device runs
at a lower gm/ID than chosen. The capacitance becomes the fewest MIM units of at most 30 um a side
(1 x 1 up to 4 x 4) on a 0.2 um grid. The rounded design is what the model evaluates. A gm/ID that
the table cannot reach at that L makes the trial infeasible.

Tails and bleeders are mirrors of `azcomp_bias`, so they are drawn from its units. The ibias diode
and the turn into the bleeder diode are two NMOS units each, so an NMOS unit carries 2.5 uA and
the bleeder diode takes 5 uA. A trial picks the NMOS unit (1 or 2 um wide, L of 1, 2 or 4 um), the
PMOS unit (1 or 2 um, L of 0.8, 1, 2 or 4 um) and the number of PMOS units in the bleeder diode (2
to 6, so a PMOS unit carries 2.5 down to 0.83 uA). A stage's tail is 4 to 24 NMOS units (stage
1) or 2 to 12 (stages 2 and 3), and its bleeder the whole number of PMOS units nearest to `k_b` of
the half tail. The `k_b` written is the one those units give, and it must lie within 0.5 to 0.9.
Searching `k_b` and rounding it keeps the space smooth, where a count of bleeder units would leave
most values outside that range. `cavaz.sizes.load_bias` refuses a sizes file whose tail or bleeder
is not the unit, or whose tail current or `k_b` is not its unit count.

Stages 2 and 3 share one set of variables and differ only in their load, which halves the search
to 23 variables. The input gates take 1 to 8 NMOS and 1 to 8 PMOS fingers of 5/0.5 um.

The earlier search over the raw sizes (51 variables, on the model before the input gates and the
loop network were in it) found no feasible design in 400 trials from a hand-set start, with gain
missed in 301 of them.

## Objective and constraints

The objective is the supply current plus the area, each as a fraction of its target below. Every
row is a constraint (`Trial.set_constraint`). A trial that misses one is infeasible and is never
chosen, and a trial whose model finds no operating point gets a violation of 1000.

A stage's `load_ff` is the next stage's coupled gate in series with its coupling capacitor, plus
15 fF of wiring and junctions, taken at its largest over the crossings evaluated. Stage 3 drives
the latch, 30 fF.

The targets are the locked rows of `signoff/azcomp.limits.toml` with the margins of
`cavaz/size.py`. Each figure is the worst of the model over the crossings with a bleed error of
+-5%, taken both ways.

| figure | row | target | reason for the margin |
|---|---|---|---|
| gain before extraction | 50 dB | 55 dB | the model carries the gate wiring of the extracted stage 1 but not the output wiring and junctions |
| noise, 1 kHz to 10 MHz | 200 uVrms | 160 uVrms | the study accepts the model within 25% of ngspice |
| residual offset, 3 sigma | 2 mV | 1.5 mV | a 40-sample sigma reads up to 22% high, and the mean offset is not modelled |
| supply current | 100 uA | 90 uA | mirror errors other than the bleed, and crowbar current in the latch |
| area | 20,000 um2 | 16,000 um2 | routing between stages, and the area model is a two-point fit to drawn stages |
| settled at the end of the 40 ns window | | 0.8 | 0.45 V at the latch for 1 mV at 55 dB, with room for unmodelled capacitance |
| auto-zero switch and input gate overdrive | 0.3 V | 0.32 V | a 10% tail mirror error moves each output by about 12 mV |
| error stored after three full-scale phases, and five periods after a 10 mV start | 0.1 mV | 0.05 mV | the loop model is linear and leaves out injection, the well steps and slewing |
| tail headroom | | 0.05 V | tail device in saturation |
| tail current against its whole units | 10% | 8% | each mirror at its own drain voltage in the model, the row on the extracted stage |

The current includes budgets for parts that are not drawn yet: 3 uA for the latch and 212 fF of
switched capacitance for the phase generator (about 7 uA), and the input gates' own CV f. The area
includes 3,000 um2 for the latch, phase generator and bias, and the input gates at 24 times their
gate area.

One evaluation of the three-stage chain at one crossing costs about 0.1 s, so the search evaluates
seven crossings with both bleed signs (ff at 125 C and 3.0 and 3.6 V, ss at 125 C and 3.0 and 3.6 V,
ss and sf at -40 C and 3.0 V, ff at -40 C and 3.6 V), spread over `--jobs` processes. The feasible
trials are then checked at all 45 crossings, best first, and the first that holds every target
there is written. A run in which none of the ten best does fails and writes nothing.

## Start

The hand-set start in `design/size_start.toml` was found by evaluating a few gm/ID points by hand
at the search crossings on an earlier form of the model. It is evaluated as it stands, and its
gm/ID image on the search grid is the sampler's first trial. It no longer holds the area target
with the area model fitted to the drawn stages, so the run finds its designs elsewhere. Short
input devices in the later stages matter, because the next stage's gate, with its Miller part, is
most of each output's load.

## Stage gain rows

Each stage's gain with its coupling factor is held over its own project row in
`signoff/azcomp.toml` (`stage1_gain` 19.1 dB, `stage2_gain` and `stage3_gain` 17.95 dB each, the
rest of the 55 dB chain split evenly) by 0.5 dB, the part the extracted stage 1 read below the
model at its worst crossing. Without these, the best design put 22 dB in stage 1 and left stages 2
and 3 at 17.4 dB at ff, 125 C.

## Refinement

The best feasible trial is then refined by scipy's Nelder-Mead from that trial, with no randomness.
It moves the tail currents, bleed fractions, coupling capacitors and the four gm/ID values of each
searched stage (14 variables, scaled to their ranges), and holds the lengths, the switch widths and
the input gates. Each point is rounded (0.1 uA, 0.001, 1 fF, 0.01 of gm/ID), drawn and evaluated
at the search crossings as a trial is. A missed constraint costs ten times its violation, and the
best feasible point replaces the trial only if it is cheaper. The run stops after 80 evaluations
(`--refine`).

## Result

```
cavaz size --sizes design/size_start.toml --trials 400 --jobs 6
```

(`make size`) ran in 10 min 53 s after `make tables` had rebuilt the device tables. 5 of 400
trials were feasible at the search crossings. Trial 343, the best of them, went from 1.856 to
1.840 in the objective in the refinement (its best point at evaluation 29 of 80) and held every
target at all 45 crossings. It is the committed `design/azcomp.toml`. Its header lists the worst
figures, and `doc/size_run.txt` holds the printout with the fraction each loop keeps a period at
every crossing.

| figure | worst | target | where |
|---|---|---|---|
| gain | 56.53 dB | at least 55 dB | ff, 125 C, 3.3 V, bleed -5% |
| stage 1, 2, 3 gain with coupling | 19.60, 18.45, 18.45 dB | at least 19.6, 18.45, 18.45 dB | ff, 125 C, bleed -5% |
| settled at 40 ns | 0.804 | at least 0.8 | ss, 125 C, 3.0 V, bleed +5% |
| noise | 135.4 uVrms | at most 160 uVrms | ff, 125 C, 3.6 V, bleed +5% |
| offset, 3 sigma | 1.17 mV | at most 1.5 mV | ff, 125 C, 3.0 V, bleed -5% |
| supply current | 84.1 uA | at most 90 uA | ff, 125 C, 3.6 V, bleed +5% |
| auto-zero switch, equaliser and well switch overdrive | 0.370, 0.365, 0.381 V | at least 0.32 V | sf, -40 C, 3.0 V, bleed -5% |
| input gate overdrive | 0.331 V | at least 0.32 V | ss, -40 C, 3.0 V |
| tail against its units | 6.6% | at most 8% | ss, -40 C, 3.0 V, bleed -5% |
| left five periods after a 10 mV start | 0.0007 mV | at most 0.05 mV | ss, 125 C, 3.0 V, bleed -5% |
| slowest loop time constant | 19.9 ns | | ss, 125 C, 3.6 V, bleed +5% |
| kept of a stage 1, 2, 3 start in one period | 0.141, 0.057, 0.126 | | ss, 125 C, 3.0 V, bleed -5% |
| area | 14,474 um2 | at most 16,000 um2 | |

The bias units are 1/1 um for both devices, with four PMOS units in the bleeder diode, and the
stages are the ones tabled in the README: 12 tail units and `k_b` 0.75 in stage 1, 5 tail units
and `k_b` 0.80 in stages 2 and 3. The input gates have one NMOS and two PMOS fingers of 5/0.5 um.
Gain, settling and the stage gain rows sit at their margins, so they bind. The error stored after
three full-scale phases is nil in the model, which counts only the plate that the input gate
leaves off `inn` and none of the charge that a full-scale phase leaves on the coupled gates, so
that row is judged by the overload bench (`doc/overload.md`), and the miss of the model is listed.

Drawn by the generator from these sizes, stage 1 covers 6,982 um2 and stages 2 and 3 2,494 um2
each, against 5,282 and 2,736 um2 in the area model, which was fitted to the stage 1 and stage 2
cells of an earlier drawing from bias units (4,596.5 and 2,579.5 um2) and reads this stage 1 24%
small.

Two runs before this one held the NMOS unit to 1 or 2 um long, after a 4 um unit had come out of
the stage generator with an unwired tail. Neither found a feasible design in 400 trials, and the
refinement from the least-missing trial found none in 80 evaluations. With the generator fixed
(a tail wider than the pair's guard ring) the 4 um unit is back in the search, and this run chose
the 1 um unit.

## Tests

`tests/test_size.py` runs in about 70 s on one core. It covers two runs with the same seed giving
the same bytes (with one and two processes), each target just inside and just past, the worst pick
in both orders, the rounding of each device and of the MIM array against hand figures, an
unreachable gm/ID, the drawn pair's gm/ID read back at its width, missing or garbled sizes,
tables, Pelgrom, delay and limits files, a current target below the fixed parts, a current target
too low for the gain, and a design that holds at the crossings searched and misses at the whole
check. Its short runs start from `tests/cases/size/start.toml`, search the two slowest crossings
and check three. It also reevaluates the committed `design/azcomp.toml` at all 45 crossings and
checks that its header states the model's worst figures, and it runs the refinement twice from one
trial to see that it repeats and never worsens the trial.

# Sizing the three stages

`cavaz size` chooses the sizes of the three preamplifier stages with optuna's TPE sampler (fixed
seed, fixed number of trials, both written into the output) on the model of `cavaz/preamp.py`. For
each stage it draws the tail current, `k_b`, the input pair (finger width, L, fingers per unit, units
per side), the diode, the bleeder, the tail device, the auto-zero switch width and the MIM unit array.
The switch stays at the kit's 0.5 um length, and every width and L is taken on the tables' grid,
because the model reads each device at its own finger width and refuses any other.

The objective is the supply current plus the area, each as a fraction of its target below. Every
row is a constraint (`Trial.set_constraint`). A trial that misses one is infeasible and is never
chosen, and a trial whose model finds no operating point gets a violation of 1000. The chosen trial
is the feasible one with the lowest objective.

A stage's `load_ff` is the next stage's coupled gate in series with its coupling capacitor, plus
15 fF of wiring and junctions, taken at its largest over the crossings evaluated. Stage 3 drives
the latch, 30 fF.

## Targets

The targets are the locked rows of `signoff/azcomp.limits.toml` with the margins of
`cavaz/size.py`. Each figure is the worst of the model with a bleed error of +-5%, taken both ways.

| figure | row | target | reason for the margin |
|---|---|---|---|
| gain before extraction | 50 dB | 55 dB | the model carries the gate wiring of the extracted stage 1 but not the output wiring and junctions |
| noise, 1 kHz to 10 MHz | 200 uVrms | 160 uVrms | the study accepts the model within 25% of ngspice |
| residual offset, 3 sigma | 2 mV | 1.5 mV | a 40-sample sigma reads up to 22% high, and the mean offset is not modelled |
| supply current | 100 uA | 90 uA | mirror errors other than the bleed, and crowbar current in the latch |
| area | 20,000 um2 | 16,000 um2 | routing between stages, and the area is a one-point fit to the stage 1 cell |
| settled at the end of the 40 ns window | | 0.8 | 0.45 V at the latch for 1 mV at 55 dB, with room for unmodelled capacitance |
| auto-zero switch overdrive, slowest crossing | 0.3 V | 0.32 V | a 10% tail mirror error moves each output by about 12 mV |
| auto-zero time constant, every crossing | 9.4 ns | 8.17 ns | the model read up to 15% away from ngspice on stage 1 before the gate wiring was carried |
| tail headroom | | 0.05 V | tail device in saturation |

The current includes budgets for parts that are not drawn yet: 3 uA for the latch and 212 fF of
switched capacitance for the phase generator (about 7 uA). The area includes 3,000 um2 for the
latch, phase generator, bias and input gates. One evaluation of the three-stage chain at one crossing costs about
0.2 s, so the search evaluates six crossings with both bleed signs (ff at 125 C and 3.3 and 3.6 V,
ss at 125 C and 3.0 and 3.6 V, ss and sf at -40 C and 3.0 V), spread over `--jobs` processes. The
chosen design is then checked at all 45 crossings. A miss there, or the input transmission gate
missing 0.3 V in `preamp.check_limits`, fails the run and nothing is written.

## Result

The first trial is the hand-set design of `tests/cases/size/start.toml` with its widths moved onto
the tables' grid (stage 1 diode 4 um, stages 2 and 3 diode and bleeder 1 um). On the model as it
stands, which reads every device at its own width and carries the gate wiring, that start misses
three targets at the 45 crossings: 53.8 dB of gain against 55 dB (ff, 125 C, 3.0 V, bleed -5%),
0.62 settled against 0.8 (sf, 125 C, 3.6 V, bleed +5%) and an auto-zero time constant of 8.54 ns
against 8.17 ns (ss, 125 C, 3.0 V, bleed -5%). Stage 2 is the slow pole, 21 ns with its 10 uA
tail into 90 fF. The default seed (1) and trial count (400) were run from it as

```
cavaz size --sizes START --out OUT --trials 400 --jobs 6
```

on 8 cores, in 8 min 19 s, and no trial was feasible. The misses were gain in 301 trials, the
auto-zero time constant in 225, settling in 198, noise in 148, no operating point in 88, offset in
54, switch overdrive in 51, tail headroom in 48, current in 12 and area in 8.

On the earlier model (10 um tables, no gate wiring) the original start held every target at the
45 crossings with 55.26 dB, 0.833 settled and 7.99 ns, and 4 of 400 trials were feasible. Those
margins came from the errors the model has since lost, so `design/azcomp.toml` is still set by
hand and `cavaz size` has no design to write yet.

Gain, noise and the auto-zero time constant bind together. A wider diode or switch raises the
overdrive and speeds the loop but costs gain, and a smaller C1 speeds the loop but raises the
sampled noise. The search in 51 dimensions rarely lands in the narrow region where all three hold.

`design/azcomp.toml` was not rewritten. The built stage 1 cell depends on it.

We tried the stage 1 of this design through the generator and sign-off in a copy of the tree,
with `design/azcomp.toml` replaced by the output above and the bench bias currents set to 34 uA
and 14.62 uA. `signoff run signoff/azcomp.toml` passed DRC, LVS and extraction (6,674 um2), and
on the extracted cell gave:

| row | limit | worst | where | range |
|---|---|---|---|---|
| `stage1_gain` | at least 19.1 dB | 19.75 dB | fs, 125 C, 3.0 V | 19.75 to 23.42 dB |
| `stage1_gate_dc` | at most 10 mV | 0.017 mV | fs, 125 C, 3.6 V | |
| `stage1_overload` | within 0.1 mV | -7.51 mV | ss, 125 C, 3.0 V | -7.51 to -0.014 mV, 24 of 30 outside |

The switch is three times wider and C1 a quarter smaller, so the auto-zero loop recovers the
charge lost in an overload faster, and the overload error drops by a factor of five. Switching the
design in means rerunning the hand calculation, the model's stage 1 comparison and the figures
that quote the present stage 1.

## Tests

`tests/test_size.py` runs in about 22 s. It covers two runs with the same seed giving the same
bytes (with one and two processes), each target just inside and just past, the worst pick in both
orders, missing or garbled sizes, tables, Pelgrom and limits files, a current target below the fixed
parts, a current target too low for the gain, and a design that holds at the crossings searched
and misses at the whole check. Its short runs search the two slowest crossings and check three.

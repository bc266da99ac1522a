# Overload recovery of the stages

A full-scale compare phase must not change what the next auto-zero phase stores. Stage 1 as first
drawn kept its switch wells on the outputs, so a full-scale input lifted the coupled gate over its
switch's gate-side junction, and the charge lost there was not restored: the extracted cell stored
-1.5 to -39 mV at the input. Each stage now switches its wells to `vdd` in compare and equalises
its outputs before the switches close. `benches/stage1_overload.sp` judges the result, noiseless,
on the extracted stage 1 at both supply ends of the lock's corners (30 points): six zero-input
periods, three full-scale periods of one sign, one zero-input period, for each sign, with the
stored error read against the sixth period.

## What each change did

| change | where and how it was run | stored error | forward bias of a gate over its well |
|---|---|---|---|
| wells on the outputs, no equaliser (stage 1 as first drawn) | `signoff run`, extracted, 30 points | -1.5 to -39 mV | the junction conducts |
| switched wells, 1/0.5 um equaliser of two PMOS through a midpoint | bench on the schematic, ss, 125 C, 3.0 V | -0.090 mV | 0.25 V (0.44 V at sf, -40 C, 3.0 V) |
| the same with a 4/0.5 um equaliser, on a copy of the netlist | bench on the schematic, ss, 125 C, 3.0 V | -0.00008 mV | |
| one 4/0.5 um equaliser on the switched well, 2/0.5 um well switches, the sized stage 1 | `signoff run`, extracted, 30 points, one rest period | 0.019 to 0.124 mV, 3 outside | 0.13 to 0.38 V, 4 outside |
| the same, rest read in the sixth period | ngspice on signoff's decks, ss, 125 C, 3.0 V and sf, -40 C, 3.0 V | 0.022 to 0.048 mV | 0.22 and 0.38 V |
| the same, switches closing over 1 ns instead of 0.2 ns | `signoff run`, extracted, 30 points | 0.017 to 0.056 mV | 0.10 to 0.21 V (first period) |

The two-device equaliser trapped its channel charge on the midpoint when it opened, which lifted
the midpoint 0.7 to 0.9 V over both outputs, a p+ junction forward-biased in an output's well. One
device with its body on the switched well has no such node. Both signs stored the same positive
error with one rest period, because the loops were still settling from the operating point
(stage 1 keeps 0.32 of a start a period at ss, 125 C, 3.0 V in the model), so the rest is read once
decisions are valid. The closing edge of `azb` couples through the switch's gate capacitance into
its well, which only the well switch holds, and the dip reached 0.38 V below the gate at sf, -40 C,
3.0 V with a 0.2 ns edge.

## The levers, one at a time

We took trial 388, the sized design while the study ran, and changed one lever of the plan at a
time, then ran
`stage1_overload` once on the extracted stage 1 at ss, 125 C, 3.0 V and at sf, -40 C, 3.0 V
(`signoff sim`, which extracts the changed cell, checks it in LVS and runs signoff's deck). Changed
cells were rebuilt by our generator and were not run through DRC. The timing levers were run on a
copy of the bench with its edges moved. The retention is the stage 1 loop's in cavaz's model, at the
same two crossings. The stored error is the larger of the two signs, which were both positive.

| lever | change | stored error, ss / sf (mV) | stage 1 keeps a period, model, ss / sf | forward bias in the full-scale periods, ss / sf (V) |
|---|---|---|---|---|
| none | trial 388 as sized | 0.034 / 0.010 | 0.158 / 0.035 | 0.009 / 0.042 |
| none | no full-scale phase (control) | 0.0000015 / 0.000026 | | 0.009 / 0.043 |
| equaliser time | 2.6 ns instead of 6.6 ns, switches close at 6.1 ns | 0.025 / 0.007 | 0.119 / 0.025 | 0.005 / 0.004 |
| equaliser time | 13.6 ns, switches close at 17.1 ns | 0.044 / 0.019 | 0.259 / 0.063 | 0.031 / 0.102 |
| switch width | 2 um instead of 5 um | 0.040 / 0.011 | 0.173 / 0.028 | 0.010 / 0.011 |
| switch width | 10 um (past the tables, model read from 5 um) | 0.034 / 0.009 | 0.154 / 0.038 | 0.031 / 0.092 |
| C1 | 0.70 times (one 25 um unit) | 0.020 / 0.008 | 0.075 / 0.007 | 0.009 / 0.044 |
| C1 | 1.39 times (two 25 um units) | 0.056 / 0.021 | 0.261 / 0.092 | 0.009 / 0.041 |
| stage 1 current | 22.5 uA (9 tail units, 7 bleeder units) | 0.059 / 0.019 | 0.185 / 0.048 | 0.011 / 0.050 |
| stage 1 current | 32.5 uA (13 tail units, 11 bleeder units) | 0.021 / 0.006 | 0.137 / 0.026 | 0.009 / 0.034 |
| split of the period | auto-zero released at 60 ns instead of 50 ns | 0.017 / 0.006 | 0.097 / 0.014 | 0.009 / 0.042 |
| split of the period | released at 40 ns | 0.074 / 0.028 | 0.260 / 0.083 | 0.009 / 0.041 |

Every lever acted through the stage 1 loop. At ss, 125 C the stored error is 0.15 to 0.32 mV
times the model's retention in all eleven rows, so a full-scale phase leaves roughly 0.2 mV,
referred to the input, on the coupled gates when the switches close, and the loop keeps its share
of it into compare. The equaliser rows moved the closing of the switches with the equaliser, so the
short equaliser helped only through the 4 ns it gave the loop, and the long one cost 7 ns of
auto-zero. The split of the period is the strongest timing lever, but a 30 ns compare window leaves
0.64 settled in the model against the 0.8 that sizing asks. A smaller C1 or more tail current
shortens the loop, whose time constant goes as the coupled gate's capacitance over gm. The smaller
C1 costs stage 1 gain (19.16 dB in the model, under the 19.6 dB sizing target), and 22.5 uA gives
18.55 dB in the model, under the 19.1 dB row. The switch width hardly moves the loop, and a 10 um
switch couples the `azb` edge into its switched well through twice the gate capacitance, which
reached 0.31 V of forward bias at sf in the first period.

The design keeps the sizes that `cavaz size` chose. The committed trial 343 stores 0.003 to
0.025 mV in the sign-off run (30 points, worst at ss, 125 C, 3.0 V), within 0.1 mV, and each lever
that would lower it costs gain, settling or current that the sizing has no margin for.

## What the forward-bias row reads

The row `stage1_forward_bias` reads the largest forward bias over the whole run. It is set in the
first period, at the first equaliser edge after the operating point, and it is the same for both
signs and with no full-scale phase at all. In the full-scale periods and the one after them the
largest forward bias is 0.009 V at ss, 125 C and 0.042 V at sf, -40 C in the runs above. The bench
now prints that figure apart as `forward_overload_v`, and the row keeps the whole run. On trial 343
the sign-off run reads 0.119 to 0.243 V in the row and 0.009 to 0.012 V in `forward_overload_v`
over its 30 points.

## What the model does not hold

The model's stored error counts only the charge that the input gate leaves on the C1 plate when
the equalisers open, which decays in tens of picoseconds, so it reads about 1e-10 mV (6e-11 mV
for trial 388) against 0.034 mV on the extracted cell. It has no term for the error that a
full-scale phase leaves on the coupled gates, and only its loop retention follows the bench. The
model's compare window is a fixed 40 ns and does not follow the split of the period.

## The chain

`preamp_overload` runs the same sequence on the extracted `azcomp_preamp`, with the input gates,
the three stages and the bias cell, and every phase driven by the bench after the plan's timing
table. It reads each stage's coupled-gate difference at 55.45 ns, when all three stages are
released and both plates still sit on `inn`, refers each to the input by the gain in front of its
gates (from a `.ac` in compare), and sums the three. The sign-off run reads 0.011 to 0.11 mV over
30 points, with ss, 125 C, 3.0 V (0.1095 mV) and sf, 125 C, 3.0 V (0.1027 mV) past 0.1 mV, and the
forward bias of a coupled gate over its well reaches 0.34 to 0.43 V at every point.

On the schematic the forward bias has two sources. When the equaliser opens at 10 ns, stage 2's
outputs jump 0.3 to 0.4 V and stage 3's gates follow through C3, while stage 3's outputs, which
carry its switch wells, rise only about 0.1 V. The gate on the `wb` side then sits 0.37 to 0.41 V
over its well in every period, and the `wa` side stays below 0.1 V, because the equaliser's body is
`wa`. After a negative full-scale phase, opening the compare gate kicks `platen` up, stage 1's pair
current collapses for a moment while the plates return, and with the equaliser closed the bleeders
lift stage 1's output common mode by about 0.5 V, which stage 2's gates follow to 0.45 to 0.49 V
over their wells. A 1 ns `eqb` edge or a 0.3 ns `azb` edge left the first case at 0.37 and
0.35 V. Both rows are listed in `signoff/pending`. The input gate sequence must also fit between
3 and 4 ns, because the plates must be on `inn` before the stage wells move to their outputs:
closing the auto-zero gates over 1 ns from 4.4 ns left stage 1's gate 1.0 V over its well and the
chain stored -0.105 mV at tt.

### Attempts on the forward bias of the chain

Each attempt was run by `signoff sim --schematic` of `preamp_overload` on a copy of the project
(schematic only, no layout or extraction), at ss, -40 C, 3.6 V; ss, 125 C, 3.0 V and sf, -40 C,
3.0 V. The figures are the largest forward bias over the run at those three points.

| attempt | change | forward bias (V) | stored error (mV) |
|---|---|---|---|
| as drawn | one equaliser, body `wa` | 0.543, 0.453, 0.540 | -0.006, +0.019, +0.022 |
| A1 | two equaliser halves of W/2 in parallel, one in `wa` and one in `wb` | 0.503, 0.442, 0.487 | within 0.0004 |
| A2 | two halves in series, bodies `wb` and `wa` | 0.489, 0.439, 0.454 | within 0.0005 |
| B1 | A1, stage wells to the outputs at 9 ns instead of 4 ns | 0.251, 0.190, 0.265 | within 0.0004 |
| B2 | A1, stage wells to the outputs at 10.0 to 10.2 ns, after the equalisers open, auto-zero switches closing from 10.3 ns | 0.160, 0.113, 0.165 | within 0.0006 |
| B2 alone | B2's timing with one equaliser | 0.664, 0.484, 0.732 | -0.013, -0.041, -0.018 |
| C1, C3 | A1 with stage 1's bleeders at 6 or 11 units | 0.552 to 0.566, 0.331 to 0.419 | |

The parallel split makes both sides of each stage alike and takes the stored error on the
schematic to nil, and the later well edge removes the rise of stage 2's gates after a negative
full-scale phase. Only both together hold 0.3 V. B1 keeps the plan's order of events but passed
only with its well edge 6 ns after the equaliser closes; with that gap scaled to 0.7 of tt it read
0.37 V. B2 changes the order of the timing table: the wells would move after the equalisers open
and before the auto-zero switches close, derived from the equaliser's edge by the phase
generator. The split is not drawn yet (the stage generator, its schematic template and its tests
hold one equaliser), so the rows stay listed with their extracted figures.

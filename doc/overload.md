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
| the same, switches closing over 1 ns instead of 0.2 ns | `signoff run`, extracted, 30 points | 0.017 to 0.056 mV | 0.10 to 0.21 V |

The two-device equaliser trapped its channel charge on the midpoint when it opened, which lifted
the midpoint 0.7 to 0.9 V over both outputs, a p+ junction forward-biased in an output's well. One
device with its body on the switched well has no such node. Both signs stored the same positive
error with one rest period, because the loops were still settling from the operating point
(stage 1 keeps 0.32 of a start a period at ss, 125 C, 3.0 V in the model), so the rest is read once
decisions are valid. The closing edge of `azb` couples through the switch's gate capacitance into
its well, which only the well switch holds, and the dip reached 0.38 V below the gate at sf, -40 C,
3.0 V with a 0.2 ns edge.

The other levers of the plan (C1, the stage 1 current and the split of the period) were not tried,
because the stored error is within its limit without them.

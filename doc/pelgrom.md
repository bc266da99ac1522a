# Mismatch of the 5 V pairs

`cavaz pelgrom` measures the kit's threshold and current-factor mismatch on the input pair as the
stage generator draws it, at the six sizes of `[mismatch]` in `design/azcomp.toml`. Each side has
4 fingers (2 units of 2 fingers), so the per-side W*L runs from 2 to 160 um2. The NMOS pair is the
netlist that `cavaz build` writes. The PMOS pair uses the same template with
`sky130_fd_pr__pfet_g5v0d10v5`, its body tied to its source. The results are in
`design/pelgrom.toml`, which the tool writes and which we commit. The tables below come from
`make pelgrom` (`cavaz pelgrom --jobs 4`, 200 samples a size, `tt_mm`, 27 C) on this tree.

## How the kit draws mismatch

We read `sky130.lib.spice` and the files under `/opt/pdk/sky130A/libs.tech/combined/continuous/`:

- Section `tt_mm` of `sky130.lib.spice` sets `MC_MM_SWITCH=1` and `mismatch_factor=1`.
- In `models_fet.spice` the instance line of `sky130_fd_pr__nfet_g5v0d10v5` carries
  `delvto = {... + sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}`,
  and `sky130_fd_pr__pfet_g5v0d10v5` has the same term with its own constant.
- `models_global.spice` sets `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03` ("data 11.6/sqrt(2)")
  and `sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02` ("estimated, was zero"). Its header
  states that the mismatch between two devices is the constant times sqrt(2/dimension).
- The `deltox` and `mulu0` mismatch lines of both devices are commented out. The kit therefore has
  no current-factor mismatch term for these devices, only threshold.

Each finger is its own subcircuit instance, so every finger gets its own draw. We checked this in
ngspice 45 on a few pairs: the fingers differ, the same `.options seed` repeats the draws, another
seed changes them, and `reset` keeps them. A Monte Carlo is therefore one netlist holding 200
copies of the pair, parsed once. The draws of a seed also depend on the compatibility mode, and
the tool runs in the kit's own mode (`ngbehavior=hsa`), which is also about four times faster to
parse than the default.

## Method

Every run puts 200 pairs on common gate, drain and source sources, each side behind its own 0 V
source, and sweeps |VGS| from 0.79 V to 1.81 V in 10 mV steps at |VDS| = 1.8 V. At two gate
biases, 0.8 V (near threshold) and 1.8 V (strong inversion), the log ratio of the side currents
obeys, to first order,

    ln(IA/IB) = dbeta/beta - (gm/ID) dVth

with gm/ID of the pair from a central difference of its mean log current. The two equations give
dVth and dbeta/beta for every sample, and sigma is the sample standard deviation (200 samples).
The first-order model holds for any shape of the I-V curve, and on synthetic EKV currents it
recovers a known dVth to 0.01%.

We first tried the square law through two strong-inversion points (|VGS| 1.4 V and 1.8 V). In a
60-pair trial against the mean operating-point `vth` of the fingers, that method read dVth 66% high
at L = 0.5 um and 10% high at L = 2 um, because velocity saturation bends sqrt(ID). The method above
tracks the operating-point `vth` with a slope of 1.00 to 1.01 on the NMOS and 1.00 to 1.014 on the
PMOS at L = 0.5, 2 and 4 um. The current method is kept rather than reading `vth` directly because it
sees what the circuit sees (a side of fingers near threshold conducts like an exponentially
weighted mean of their thresholds, not their plain mean), and because it needs no device names, so it runs unchanged on the
extracted netlist.

The fit is least squares on the variances, `sigma^2 = A^2 / WL`, with each size weighted by the
variance of its own sample variance under the law. This gives `A^2 = mean(WL sigma^2)`, which
follows a chi-square distribution with 6 x 199 degrees of freedom, so the 95% interval is exact
when the law holds. `law_p` is Bartlett's test of `WL sigma^2` being equal at every size. A small
value means that the sizes do not follow `1/sqrt(WL)` and that the interval is too narrow.

Seeds are fixed. The NMOS sizes use seeds 1 to 6, the PMOS sizes 7 to 12, and both drawn-pair runs
use seed 4, the seed of the NMOS size that is drawn.

## Coefficients

| device | A_VT (mV um) | 95% interval | law_p | A_beta (% um) | 95% interval | law_p |
|---|---|---|---|---|---|---|
| `nfet_g5v0d10v5` | 11.44 | 11.00 to 11.91 | 0.063 | 0.144 | 0.139 to 0.150 | 1e-13 |
| `pfet_g5v0d10v5` | 16.72 | 16.07 to 17.42 | 0.47 | 0.53 | 0.51 to 0.55 | 2e-10 |

A_VT follows the law for both devices, and both intervals hold the kit's own value (next section).
A_beta does not follow the law. Since the kit has no current-factor term, dbeta/beta is only a
residue of the threshold draw (the threshold enters the model's mobility, and fingers in parallel
do not average linearly). It is anticorrelated with dVth (correlation -0.3 at 2 um2 to -0.97 at
160 um2). The sizer must not add A_beta in quadrature with A_VT as an independent term. With these
models the offset of a pair is its dVth.

## Per-size sigmas

The hand column is the kit's constant times sqrt(2/WL) per side.

| finger W x L (um) | WL per side (um2) | NMOS sigma(dVth) (mV) | hand | NMOS sigma(dbeta/beta) (%) | PMOS sigma(dVth) (mV) | hand | PMOS sigma(dbeta/beta) (%) |
|---|---|---|---|---|---|---|---|
| 1 x 0.5 | 2 | 8.88 | 8.20 | 0.134 | 12.33 | 12.00 | 0.481 |
| 2 x 1 | 8 | 4.10 | 4.10 | 0.055 | 5.69 | 6.00 | 0.165 |
| 4 x 1 | 16 | 2.50 | 2.90 | 0.029 | 3.87 | 4.24 | 0.108 |
| 5 x 2 | 40 | 1.79 | 1.83 | 0.022 | 2.63 | 2.68 | 0.087 |
| 10 x 2 | 80 | 1.26 | 1.30 | 0.013 | 1.90 | 1.90 | 0.056 |
| 10 x 4 | 160 | 0.93 | 0.92 | 0.010 | 1.39 | 1.34 | 0.039 |

A sample sigma of 200 has a standard error of 5%, so single sizes scatter by up to about 10%
around the line. The NMOS 4 x 1 um size reads 14% low with seed 3. Four more seeds (101 to 104,
scratch runs, not kept) gave 2.91, 2.88, 2.62 and 2.78 mV at that size, so the low value is the
draw and not the size.

## Hand calculation at the drawn size

The drawn pair (size 3) has 4 fingers of W = 5 um and L = 2 um a side.

- One finger draws `delvto` with sigma 8.2 mV / sqrt(5 x 2) = 2.59 mV.
- Four fingers in parallel average to 2.59 / sqrt(4) = 1.30 mV a side.
- The difference of two sides is sqrt(2) x 1.30 = 1.83 mV.

Written as a Pelgrom coefficient of the pair, this is sqrt(2) x 8.2 = 11.6 mV um for the NMOS and
sqrt(2) x 12.0 = 17.0 mV um for the PMOS. The "about 8 mV um" of the architecture is the
single-device constant. Its offset figure of 1.8 mV at 40 um2 already uses the pair value.

| NMOS at 40 um2 | sigma(dVth) (mV) |
|---|---|
| hand, from `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5` | 1.83 |
| fit, 11.44 mV um / sqrt(40) | 1.81 (1.74 to 1.88) |
| Monte Carlo of the size alone | 1.79 |

The PMOS at the same size gives 2.68 mV by hand and 2.64 mV (2.54 to 2.75) from the fit.

## Extracted against schematic

The drawn cell `azcomp_pair` was extracted with `signoff extract signoff/azcomp.toml azcomp_pair`
and run with the same method and seed as its schematic `build/spice/azcomp_pair.spice`.

| netlist | sigma(dVth) (mV) | mean dVth (mV) | sigma(dbeta/beta) (%) |
|---|---|---|---|
| schematic | 1.792 | -0.058 | 0.0221 |
| extracted | 1.869 | 0.151 | 0.0213 |

The extracted netlist holds the 8 fingers with the drawn W and L (the tool checks this and fails on
any other device), some with drain and source swapped, and 8 dummies with every terminal on `vss`.
The dummies draw random numbers too, so the two runs do not share their samples and the two sigmas
are independent estimates. The 4% difference lies within the 14% band of two 200-sample sigmas,
and both means lie within 1.2 standard errors (0.13 mV) of zero. The kit's mismatch
has no layout term (no gradient and no well or diffusion proximity in the draw), so extraction can
only change mismatch through device size and count, which match. `design/pelgrom.toml` keeps the
larger of the two (`worst_dvth`) for the sizer.

## Running it

`make pelgrom` rebuilds the layout, extracts the drawn pair and runs the 14 Monte Carlo runs, two
to four at a time, each on one thread in its own folder under `build/pelgrom/`. It took 120 s with
`--jobs 4` on this machine, and one run of 200 pairs takes about 14 s alone. CI does
not run it. `tests/test_pelgrom.py` runs in about 5 s and includes one real run of 10 samples of
the smallest NMOS pair, which must reproduce the first ten samples of the committed run
(`tests/cases/pelgrom/nfet0_first10.csv`). A change to the bias, the method or the sizes therefore
needs `make pelgrom` and a new copy of that file.

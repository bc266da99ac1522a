## Device tables

`cavaz tables` sweeps `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` in
batch ngspice 45 and writes one table per device and process corner, for example
`design/gmid/nfet_g5v0d10v5_tt.npz`. `cavaz/gmid.py` loads the tables and answers the lookups
of the design equations.

```
make tables                                   # all five corners, two ngspice runs at a time
cavaz tables --corners tt,ss --jobs 4 --out design/gmid --work build/gmid --kit sky130
cavaz tables --plots                          # also draws doc/gmid/*.png, needs matplotlib
cavaz tables --fixture tests/cases/gmid       # also rewrites the committed test subset
cavaz tables --time-loads --corners tt        # model-load timing, writes no table
```

### How the tables are made

Each corner is one ngspice process in its own folder under `--work` (`build/gmid/tt` and so
on), and at most `--jobs` of them run side by side. A `.spiceinit` in the folder sets one
thread (`set num_threads=1`) and the kit's own `ngbehavior=hsa` and `ng_nomodcheck`. The deck
(`cavaz/templates/gmid_sweep.sp.j2`) loads `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
once with `.lib ... <corner>`. It holds one nfet and one pfet for every length, each
W = 10 um, nf = 1, AD = AS = 0.29 W and PD = PS = 2 (W + 0.29), as our netlist writer draws
them. The `.control` block loops over temperature (`option temp`), VSB and VDS with `alter`,
and each `dc` sweep of VGS records all twenty devices at once. At every point of the noise grid
one `.noise` run gives the drain-current noise of all devices, one generator at a time.

The build fails and writes no table at all when a run returns an error, prints an `Error` line,
stops before the end of its control block, leaves a raw file missing or with the wrong number of
plots, or gives a non-finite or non-positive value where the table needs one. Tables are
written under temporary names and renamed only after every one of them is complete. An unknown
kit name (`nokit`) or a missing model library stops the build before any run.

We use three parts of spicelib 1.6.4:

- `NGspiceSimulator`, subclassed so that it passes `-D ngbehavior=hsa`, the kit's mode, in place
  of spicelib's default `kiltpsa`.
- `RunTask`, one thread a corner, which starts ngspice in the run folder.
- `RawRead`, which reads the raw files that the deck writes with `write`.

RunTask looks for the `-r` raw file, which ngspice removes after a `.control` run. Its log
message about the missing file is muted, and our own checks above stand in for it.

#### A change from the plan

The plan loops over L with `alterparam` and `reset`. We draw one instance per length instead,
each with a literal L, because ngspice bins a parameter-valued L differently at a bin edge. The
5 V devices change bins at L = 0.6, 0.8, 1, 2, 4 and 8 um (at W = 10 um). With `L=1` on the
instance line ngspice takes bin 18 (1 to 2 um), and with `L={gate_length}` it takes bin 19
(0.8 to 1 um). A table built with `alterparam` therefore disagreed with a direct `.op` of
`L=1` at `ss`, 27 C, VDS 1.5 V by 1.7% in gds/ID of the nfet (VGS 0.9 V) and by 11% in gds/ID
and 2.6% in ID of the pfet. Our netlists carry literal lengths, so the tables must too. The model
library is still loaded once per corner.

### Grid and contents

| axis | values |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8 um |
| temperature | -40, 27, 125 C |
| VDS | 0.05, 0.15, 0.3, 0.6, 1, 1.5, 2.2, 3.3 V |
| VSB | 0, 0.25, 0.5, 1, 1.5, 2 V |
| VGS | 0 to 3.3 V in 50 mV steps |
| noise VDS, VSB | 0.6, 1.5, 3.3 V and 0, 0.25, 0.5, 1 V |
| noise VGS | 0.1 to 2.5 V in 100 mV steps |

| array | unit | source |
|---|---|---|
| `id_w` | A/um | current in a 0 V source in series with the drain, junction leakage included |
| `gm_id`, `gds_id`, `gmb_id` | 1/V | BSIM4 operating point over `id_w` |
| `cgg_w` | F/um | `cgg + cgso + cgdo` |
| `cgd_w`, `cgs_w` | F/um | `cgdo - cgd`, `cgso - cgs` |
| `vth`, `vdsat` | V | BSIM4 operating point |
| `sid_white_w` | A²/Hz/um | drain-current noise at 1 MHz less its flicker part |
| `sid_flicker_w` | A²/Hz/um | flicker part at 1 Hz |
| `flicker_exponent` | | slope of the flicker part between 1 Hz and 1 MHz |

PMOS voltages and currents are magnitudes (VGS = VS - VG and so on). Each file also holds the
device, corner, width and a `generator` string that names `cavaz tables`, the model library path
and the ngspice version.

Noise is kept only where VDS is at least vdsat + 50 mV and reads NaN elsewhere, because the kit
gives a fully-on nfet negative thermal noise. A negative or missing noise value inside
saturation fails the build. Below about 1e-10 A/um the drain current is mostly junction leakage
and gmin, so gm/ID there says little about the channel.

### Lookups

```python
from cavaz import gmid

nfet = gmid.load_corners("design/gmid", "nfet")
nfet["tt"].value("gm_id", l=1.0, vgs=0.9, vds=1.5, vsb=0.5, temp=27)
nfet["tt"].at_gm_id("id_w", 12.0, l=1.0, vds=1.5, vsb=0.5, temp=27)     # or "vgs"
gmid.worst_over(nfet, "id_w", "least", l=1.0, vds=1.5, vsb=0.5, gm_id=12.0)
```

- Values between grid points are piecewise cubic Hermite (PCHIP) along each axis, in log L,
  with ID/W and gds/ID taken as logarithms. Temperature is not interpolated, and a lookup names
  one of the table's three temperatures.
- A lookup outside an axis fails with a `TableError` that names the axis, the value and the
  table's range. Nothing is extrapolated.
- Noise is interpolated linearly as white/gm and flicker/gm², scaled back with gm at the query,
  and a lookup that touches a point outside saturation fails.
- A gm/ID lookup inverts the falling branch of gm/ID against VGS above its last peak, which is
  the strong-inversion side, and fails outside it.
- `worst` and `worst_over` pick the least or greatest value over corners and temperatures and
  return the corner and temperature where it was found.

### Results

#### Build

The whole set (five corners, both devices) takes 41 s with `--jobs 2` on this machine
(8 cores), of which each corner's ngspice run takes 10.5 to 11.6 s. The ten tables come to
63 MB, about 6.3 MB each.

#### Model loads

`.venv/bin/python -m cavaz tables --time-loads --corners tt` builds the tt deck once with all
ten lengths and then once per length (ten decks), one run at a time on one thread each, and
prints both wall times. Two runs on this machine, otherwise idle (load average below 1.2):

| run | one load, all lengths | one load per length, ten runs | ratio |
|---|---|---|---|
| 1 | 11.2 s | 50.8 s | 4.5 |
| 2 | 10.6 s | 46.1 s | 4.3 |

A model load alone takes about 4 s here (`ngspice -b` on a deck with only the `.lib` line and
one `.op`: 3.9 to 4.7 s in three runs).

#### Accuracy

The tests compare one point of each device at each corner (L = 1 um, VGS 0.9 and 1.2 V,
VDS 1.5 V, VSB 0, 27 C) with a direct `.op`, and gm/ID, ID/W and gds/ID agree within 1% (in
fact within 1e-6, since the points lie on the grid). Between grid points we checked 30 random
nfet points at tt, 27 C (L 0.5 to 8 um, VDS 0.3 to 3 V, VSB 0 to 1.5 V, VGS 0.9 to 2.45 V)
against one direct `.op` deck, with a one-off script that is not in the repository:

| quantity | median error | largest error |
|---|---|---|
| ID/W at a given VGS | 0.10% | 1.6% |
| gm/ID at a given VGS | 0.07% | 2.2% |
| gds/ID at a given VGS | 1.3% | 6.1% |
| ID/W at a given gm/ID | 0.13% | 3.8% |
| gds/ID at a given gm/ID | 1.4% | 6.1% |

The white and flicker noise at four points between noise grid points (L = 1 um, VDS 1.5 V,
VSB 0 to 0.75 V) were within 9% and 8% of a direct `.noise`.

#### Gate capacitance

The BSIM4 operating-point values `cgg`, `cgd` and `cgs` are intrinsic and leave out the overlap
capacitance, which the model reports apart as `cgso` and `cgdo` (bias dependent, capmod 2). The
tables add them. We compared both with the gate current of an `.ac` run at 100 kHz, nfet,
L = 1 um, W = 10 um, tt, 27 C:

| VGS, VDS | `cgg` alone | `cgg + cgso + cgdo` | from `.ac` | `cgdo - cgd` | Cgd from `.ac` |
|---|---|---|---|---|---|
| 0.3 V, 1.5 V | 11.8 fF | 17.9 fF | 17.9 fF | 2.91 fF | 2.91 fF |
| 1.0 V, 1.5 V | 19.3 fF | 25.5 fF | 25.5 fF | 2.99 fF | 2.99 fF |
| 1.0 V, 0.05 V | 24.0 fF | 30.5 fF | 30.5 fF | 14.3 fF | 14.3 fF |
| 3.3 V, 0.05 V | 25.1 fF | 31.5 fF | 31.5 fF | 15.6 fF | 15.6 fF |

`cgg` alone is 20% to 35% low. The tests check the tables' Cgg against the `.ac` gate current
of both devices at two points each, within 1%.

#### gm/ID ceiling

The largest gm/ID on the falling branch at L = 1 um, VDS 1.5 V, at tt and the least over the
five corners:

| device | VSB | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| nfet | 0 | 24.0 (23.9) | 18.7 (18.7) | 14.1 (14.1) |
| nfet | 0.5 V | 25.5 (25.5) | 19.8 (19.8) | 15.1 (15.0) |
| pfet | 0 | 28.3 (28.2) | 22.0 (22.0) | 16.5 (16.5) |
| pfet | 0.5 V | 30.9 (30.9) | 24.1 (24.0) | 18.1 (18.1) |

The nfet's subthreshold gm/ID is a plateau near 17.5 /V at 27 C with a small hump before it
falls, so at tt, 27 C, VSB 0 it stays between 17.4 and 18.7 /V from VGS 0.25 to 0.8 V, over
more than four decades of current. A gm/ID of 18 /V is thus at the top of weak inversion at 27 C,
cannot be reached at 125 C, and fixes the current only loosely. Lookups by gm/ID are better
conditioned below about 14 /V, where the curve falls steeply with VGS.

Other things a designer will meet in the tables:

- The nfet's intrinsic gain is not monotonic in L across bins. At tt, 27 C, VDS 1.5 V it is
  about the same at L = 2 and 4 um and lower at 3 um.
- White noise at gm/ID 10 /V, L = 1 um, tt, 27 C corresponds to gamma = 1.4 for the nfet and
  0.6 for the pfet (Sid / 4kT gm). The flicker exponent is 0.89 (nfet) and 0.88 (pfet).

#### Plots

Made by `.venv/bin/python -m cavaz tables --fixture tests/cases/gmid --plots` from the tables
described here, tt, 27 C, VDS 1.5 V, VSB 0, W 10 um. Each PNG names its run in the caption and
in its metadata.

- `doc/gmid/gmid_idw.png`, gm/ID against ID/W for L = 0.5, 1, 2, 4 and 8 um.
- `doc/gmid/gmid_gain.png`, intrinsic gain gm/gds against gm/ID on the falling branch.
- `doc/gmid/gmid_ft.png`, fT = gm/(2 pi Cgg) against gm/ID on the falling branch.

### What is committed

The tables are far above the size of a committed view, so `design/gmid/` is rebuilt on demand
with `make tables` and is not committed. A fixed subset, L = 1 um, VDS 1.5 V, VSB 0, all
three temperatures, all corners and both devices, is committed in `tests/cases/gmid/` (207 kB)
as our own test input. It is written by `cavaz tables --fixture tests/cases/gmid`, and its
`generator` string names the subset and the build it came from.

### Tests

`tests/test_tables.py` takes 23 s on two cores (`taskset -c 0,1`). It builds a small table in a
temporary folder (one length, one temperature, VGS 0.8 to 1.2 V in 5 mV steps) and runs one
direct `.op` deck per corner, two at a time. It covers:

- the committed subset and the small build against a direct `.op` at every corner, and the
  tables' Cgg against the `.ac` gate current
- gm from a central difference of ID (5 mV) against the table's gm, within 1%
- a lookup at each table edge passes, and just past each edge, at a temperature not in the
  table, or outside the gm/ID branch it fails
- noise outside saturation fails, with the saturation margin met exactly and missed by 1 mV
- missing, garbled, truncated, misshapen and non-numeric tables fail
- the worst pick in both orders of unequal values, and over corners and temperatures
- the kit name `nokit`, a missing model library, an unknown corner, `--jobs 0` and a noise
  grid off the main grid fail
- a corrupt deck at one corner fails the build, and no table is left for either corner

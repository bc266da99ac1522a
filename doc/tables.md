## Device tables

`cavaz tables` sweeps `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` in
batch ngspice 45 and writes one table per device and process corner, for example
`design/gmid/nfet_g5v0d10v5_tt.npz`. Each table holds every finger width the generator may draw,
and `cavaz/gmid.py` answers the lookups of the design equations at one of those widths.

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
once with `.lib ... <corner>`. It holds one nfet and one pfet for every width and length, each
nf = 1, AD = AS = 0.29 W and PD = PS = 2 (W + 0.29), as our netlist writer draws them. The
`.control` block loops over temperature (`option temp`), VSB and VDS with `alter`, and each `dc`
sweep of VGS records all 35 devices of each type at once. At every point of the noise grid one
`.noise` run gives the drain-current noise of all devices, one generator at a time.

A corner's raw files come to about half a gigabyte and are removed as soon as its tables are
made. The noise run writes its whole plot: naming the 140 vectors we keep added about 0.03 s to
each of the 1,800 writes, against 0.05 s for the noise run itself (119 s against 61 s of ngspice
for the tt corner).

The build fails and writes no table at all when a run returns an error, prints an `Error` line,
stops before the end of its control block, leaves a raw file missing or with the wrong number of
plots, or gives a non-finite or non-positive value where the table needs one. Tables are
written under temporary names and renamed only after every one of them is complete. An unknown
kit name (`nokit`) or a missing model library stops the build before any run.

We use two parts of spicelib 1.6.4:

- `NGspiceSimulator`, subclassed so that it passes `-D ngbehavior=hsa`, the kit's mode, in place
  of spicelib's default `kiltpsa`.
- `RunTask`, one thread a corner, which starts ngspice in the run folder.

RunTask looks for the `-r` raw file, which ngspice removes after a `.control` run. Its log
message about the missing file is muted, and our own checks above stand in for it.

The raw files are read by `tables.read_plots`, not by spicelib's `RawRead`. `RawRead` parses each
plot header a byte at a time, and on one corner's noise file (1,800 plots of about 1,000 vectors)
it took 100 s of the 130 s that reading took. `read_plots` reads ngspice's binary format (an ASCII
header a plot, then float64 values point by point) and refuses a truncated file, a missing binary
section, a complex plot, a header without its counts and a variable line it cannot read. A test
compares it with `RawRead` on the same file, vector by vector.

#### Widths

The kit bins the 5 V devices in W as well as in L. A review of the first tables, which held
W = 10 um only, found that at the same bias a 5, 2 and 1 um finger differs from a 10 um one by up to 4, 17 and 27% in ID/W, 5, 25 and 49% in gm/ID and 28, 64 and
66% in gds/ID, so a table at one width misreads every narrower finger. The tables therefore
sweep each finger width the generator may draw (`gmid.WIDTHS`, 1 to 5 um in 1 um steps), and a
lookup first picks one of them with `TableSet.width(w)`. A width that was not swept fails with a
`TableError`; nothing is interpolated or extrapolated in W. The sizes loader refuses a stage whose
finger widths are not in the list, and `cavaz size` draws its widths from it. The pairs of the
mismatch fit keep their own widths, since their figures come from their own Monte Carlo.

The lengths are the kit's L bin edges. Each width doubles the sweep's device count, so the
lengths in the middle of a bin (1.5, 3 and 6 um) were dropped when the widths were added, and
`cavaz size` takes its lengths from the same grid.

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
| W (finger) | 1, 2, 3, 4, 5 um |
| L | 0.5, 0.6, 0.8, 1, 2, 4, 8 um |
| temperature | -40, 27, 125 C |
| VDS | 0.05, 0.15, 0.3, 0.6, 0.8, 1, 1.25, 1.5, 1.8, 2.2, 3.3 V |
| VSB | 0, 0.25, 0.5, 0.75, 1, 1.5, 2 V |
| VGS | 0 to 3.3 V in 50 mV steps |
| noise VDS, VSB | 0.6, 1, 1.5, 3.3 V and 0, 0.25, 0.5, 0.75, 1, 1.5 V |
| noise VGS | 0.1 to 2.5 V in 100 mV steps |

The stage 1 pair sits at VSB 0.47 to 1.06 V and the bleeder at VDS 1.0 to 1.5 V when hot, so
0.75 V of VSB and 1.25 V of VDS were added there, with 0.8 and 1.8 V of VDS for the tail and the
diode.

Each array carries W as its first axis, per um of the finger's own width.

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
device, corner and a `generator` string that names `cavaz tables`, the model library path and
the ngspice version. The file format is `cavaz-gmid-2`; a table of the earlier format, which held
W = 10 um only, fails to load and asks for `make tables`.

Noise is kept only where VDS is at least vdsat + 50 mV and reads NaN elsewhere, because the kit
gives a fully-on nfet negative thermal noise. A negative or missing noise value inside
saturation fails the build. Below about 1e-10 A/um the drain current is mostly junction leakage
and gmin, so gm/ID there says little about the channel.

### Lookups

```python
from cavaz import gmid

nfet = gmid.load_corners("design/gmid", "nfet")
pair = nfet["tt"].width(5.0)
pair.value("gm_id", l=1.0, vgs=0.9, vds=1.5, vsb=0.5, temp=27)
pair.at_gm_id("id_w", 12.0, l=1.0, vds=1.5, vsb=0.5, temp=27)     # or "vgs"
gmid.worst_over(nfet, "id_w", "least", w=5.0, l=1.0, vds=1.5, vsb=0.5, gm_id=12.0)
```

- A width is one of the swept ones, picked exactly.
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

The whole set (five corners, both devices) took 3 min 54 s with `--jobs 2` on this machine
(8 cores, with a sign-off run beside it), each corner's ngspice run 64 to 76 s, and reading one
corner's raw files about 9 s. The ten tables come to 350 MB, about 35 MB each.

Before the raw files were read by our own reader and the noise plot was written whole, one corner
with eight widths and ten lengths took 435 s in ngspice and 90 s to read. Cutting the widths to
the five drawn ones and the lengths to the bin edges, writing the noise plot whole and reading
the raw files ourselves brought a corner to 79 s (`cavaz tables --corners tt --jobs 1`).

#### Model loads

Measured on the earlier grid (W = 10 um only, ten lengths) with
`.venv/bin/python -m cavaz tables --time-loads --corners tt`, which builds the tt deck once with
all lengths and then once per length, one run at a time on one thread each. Two runs on this
machine, otherwise idle (load average below 1.2):

| run | one load, all lengths | one load per length, ten runs | ratio |
|---|---|---|---|
| 1 | 11.2 s | 50.8 s | 4.5 |
| 2 | 10.6 s | 46.1 s | 4.3 |

A model load alone takes about 4 s here (`ngspice -b` on a deck with only the `.lib` line and
one `.op`: 3.9 to 4.7 s in three runs).

#### Accuracy

The tests compare the committed subset (L = 1 um, VDS 1.5 V, VSB 0, W 1 and 5 um) with a direct
`.op` at every corner, two values of VGS each, and ID/W, gm/ID and gds/ID agree within 1% (in
fact within 1e-6, since the points lie on the grid). A second test runs a direct `.op` at eight
points between grid points at tt, at the drawn widths and the biases where stage 1 sits (pair at
W 5 um and VSB 0.62 to 0.95 V, bleeder at W 3 um, L 4 um and VDS 1.12 and 1.35 V at 125 C,
diode, tail and closed switch), and asks for 1% in ID/W and gm/ID and 2% in gds/ID. The largest
differences were 0.30% in ID/W, 0.51% in gm/ID and 0.55% in gds/ID.

The same eight points at W = 10 um against the earlier tables (built again from the commit before
this change) read up to 1.58% off in ID/W and 1.62% in gm/ID at VSB 0.85 V, and 0.54% in the
bleeder's gds/ID at VDS 1.35 V, 125 C. The new grid reads them within 0.02% and 0.51%.

The grid was the smaller error. Reading narrow fingers from a 10 um table is what misled the stage
model, and `doc/preamp.md` gives the stage 1 figures before and after.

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

The largest gm/ID on the falling branch at W = 5 um, L = 1 um, VDS 1.5 V, at tt and the least
over the five corners:

| device | VSB | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| nfet | 0 | 23.6 (23.4) | 18.4 (18.3) | 13.9 (13.9) |
| nfet | 0.5 V | 25.2 (25.0) | 19.6 (19.6) | 14.8 (14.8) |
| pfet | 0 | 27.8 (27.8) | 21.7 (21.6) | 16.3 (16.2) |
| pfet | 0.5 V | 30.5 (30.4) | 23.7 (23.7) | 17.9 (17.8) |

The nfet's subthreshold gm/ID is a plateau near 17.5 /V at 27 C with a small hump before it
falls, so at tt, 27 C, VSB 0 it stays between 16.8 and 18.4 /V from VGS 0.25 to 0.8 V, over
more than four decades of current. A gm/ID of 18 /V is thus at the top of weak inversion at 27 C,
cannot be reached at 125 C, and fixes the current only loosely. Lookups by gm/ID are better
conditioned below about 14 /V, where the curve falls steeply with VGS.

Other things a designer will meet in the tables:

- The nfet's intrinsic gain is not monotonic in L across bins. On the earlier 10 um tables at
  tt, 27 C, VDS 1.5 V it was about the same at L = 2 and 4 um and lower at 3 um.
- White noise at gm/ID 10 /V, W = 5 um, L = 1 um, tt, 27 C corresponds to gamma = 1.35 for the
  nfet and 0.60 for the pfet (Sid / 4kT gm). The flicker exponent is 0.89 (nfet) and 0.88 (pfet).

#### Plots

Drawn by `tables.plot`, the function behind `cavaz tables --plots`, from the tables described
here, tt, 27 C, VDS 1.5 V, VSB 0, W 5 um. Each PNG names its source in the caption and in its
metadata.

- `doc/gmid/gmid_idw.png`, gm/ID against ID/W for L = 0.5, 1, 2, 4 and 8 um.
- `doc/gmid/gmid_gain.png`, intrinsic gain gm/gds against gm/ID on the falling branch.
- `doc/gmid/gmid_ft.png`, fT = gm/(2 pi Cgg) against gm/ID on the falling branch.

### What is committed

The tables are far above the size of a committed view, so `design/gmid/` is rebuilt on demand
with `make tables` and is not committed. A fixed subset, W = 1 and 5 um, L = 1 um, VDS 1.5 V,
VSB 0, all three temperatures, all corners and both devices, is committed in `tests/cases/gmid/`
(364 kB) as our own test input. `cavaz tables --fixture tests/cases/gmid` writes it after a
build; the committed files were written by the same function (`tables.write_fixture`) from the
tables of the build above, and their `generator` string names the subset and that build.

### Tests

`tests/test_tables.py` takes about 35 s on this machine. It builds a small table in a temporary
folder (two widths, one length, one temperature, VGS 0.8 to 1.2 V in 5 mV steps) and runs one
direct `.op` deck per corner, two at a time. It covers:

- the committed subset and the small build against a direct `.op` at every corner at both
  widths, and the tables' Cgg against the `.ac` gate current
- the full tables at eight points between grid points against a direct `.op` (needs
  `make tables`)
- a 1 um and a 5 um finger differ in gm/ID, and a width that was not swept fails
- our raw reader against spicelib's `RawRead`, and a truncated, binary-less, complex, countless
  or unreadable raw file, a missing one and an unknown vector fail
- gm from a central difference of ID (5 mV) against the table's gm, within 1%
- a lookup at each table edge passes, and just past each edge, at a temperature not in the
  table, or outside the gm/ID branch it fails
- noise outside saturation fails, with the saturation margin met exactly and missed by 1 mV
- missing, garbled, truncated, misshapen and non-numeric tables fail
- the worst pick in both orders of unequal values, and over corners and temperatures
- the kit name `nokit`, a missing model library, an unknown corner, `--jobs 0` and a noise
  grid off the main grid fail, and so do a stored table whose noise axis is off its main grid
  and one of the earlier format
- the build removes its raw files
- a corrupt deck at one corner fails the build, and no table is left for either corner

import argparse
import sys


def build(args):
    from pathlib import Path

    from cavaz import netlist, schematic, sizes
    from cavaz.layout import bias, inputs, pair, preamp, stage

    for name in netlist.stage_names(args.sizes):
        path = netlist.write_stage(args.sizes, name, Path(args.out) / "spice" / f"{netlist.cell_name(name)}.spice")
        print(f"wrote {path}")
        for path in schematic.write_stage(args.sizes, name, Path(args.out) / "xschem"):
            print(f"wrote {path}")
    if sizes.load_bias(args.sizes) is not None:
        path = netlist.write_bias(args.sizes, Path(args.out) / "spice" / f"{netlist.BIAS_CELL}.spice")
        print(f"wrote {path}")
    if sizes.load_inputs(args.sizes) is not None:
        path = netlist.write_inputs(args.sizes, Path(args.out) / "spice" / f"{netlist.INPUTS_CELL}.spice")
        print(f"wrote {path}")
        if sizes.load_bias(args.sizes) is not None and netlist.stage_names(args.sizes) == list(netlist.STAGES):
            path = netlist.write_preamp(args.sizes, Path(args.out) / "spice" / f"{netlist.PREAMP_CELL}.spice")
            print(f"wrote {path}")
    pairs, drawn = sizes.load_pairs(args.sizes)
    for index, table in enumerate(pairs):
        path = Path(args.out) / "spice" / f"{netlist.pair_name(index)}.spice"
        path.write_text(netlist.pair(netlist.pair_name(index), table))
        print(f"wrote {path}")
    path = Path(args.out) / "spice" / "azcomp_pair.spice"
    path.write_text(netlist.pair("azcomp_pair", pairs[drawn]))
    print(f"wrote {path}")
    if not args.no_layout:
        paths = stage.build(args.sizes, args.out) + pair.build("azcomp_pair", pairs[drawn], args.out)
        if sizes.load_bias(args.sizes) is not None:
            paths += bias.build(args.sizes, args.out)
        if sizes.load_inputs(args.sizes) is not None:
            paths += inputs.build(args.sizes, args.out)
            if sizes.load_bias(args.sizes) is not None and netlist.stage_names(args.sizes) == list(netlist.STAGES):
                paths += preamp.build(args.sizes, args.out)
        for path in paths:
            print(f"wrote {path}")
    return 0


def delays(args):
    from cavaz import delays as gate_delays

    return gate_delays.main(args)


def pelgrom(args):
    from cavaz import pelgrom as mismatch

    return mismatch.main(args)


def ringcheck(args):
    from cavaz import ringcheck as check

    return check.main(args)


def size(args):
    from cavaz import size as sizing

    return sizing.main(args)


def tables(args):
    from cavaz import tables as device_tables

    return device_tables.main(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cavaz", description="azcomp sizing, netlist and layout")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("build", help="write netlists and layouts from the sizes")
    step.add_argument("--sizes", default="design/azcomp.toml")
    step.add_argument("--out", default="build")
    step.add_argument("--no-layout", action="store_true", help="netlists only")
    step.set_defaults(run=build)

    step = commands.add_parser("delays", help="inverter chain delay at every crossing, against tt")
    step.add_argument("--out", default="design/delays.toml")
    step.add_argument("--work", default="build/delays", help="run folders, one a crossing")
    step.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    step.add_argument("--kit", default="sky130")
    step.set_defaults(run=delays)

    step = commands.add_parser("pelgrom", help="fit the kit's pair mismatch by Monte Carlo")
    step.add_argument("--sizes", default="design/azcomp.toml")
    step.add_argument("--out", default="design/pelgrom.toml")
    step.add_argument("--work", default="build/pelgrom", help="one run folder a size under it")
    step.add_argument("--samples", type=int, default=200)
    step.add_argument("--jobs", type=int, default=2, help="ngspice processes at once, 1 to 4")
    step.add_argument("--kit", default="sky130")
    step.add_argument("--schematic", default="build/spice/azcomp_pair.spice", help="drawn pair, schematic")
    step.add_argument("--extracted", default="build/extracted/azcomp_pair.spice", help="drawn pair, extracted")
    step.set_defaults(run=pelgrom)

    step = commands.add_parser("ringcheck", help="prove the guard ring around the input pair")
    step.add_argument("gds")
    step.add_argument("cell")
    step.add_argument("--kit", default="sky130")
    step.add_argument("--pair-nets", default="gp,gn", help="labels of the pair's gate nets")
    step.add_argument("--ground", default="vss", help="label of the net the ring must reach")
    step.set_defaults(run=ringcheck)

    step = commands.add_parser("size", help="size the three stages with optuna over the model's worst crossings")
    step.add_argument("--sizes", default="design/azcomp.toml", help="[mismatch] table and the first trial's stages")
    step.add_argument("--out", default="design/azcomp.toml")
    step.add_argument("--tables", default="design/gmid")
    step.add_argument("--pelgrom", default="design/pelgrom.toml")
    step.add_argument("--limits", default="signoff/azcomp.limits.toml")
    step.add_argument("--delays", default="design/delays.toml")
    step.add_argument("--seed", type=int, help="sampler seed, 1 if not given")
    step.add_argument("--trials", type=int, help="number of trials, 400 if not given")
    step.add_argument("--jobs", type=int, help="processes evaluating the crossings of a trial, 4 if not given")
    step.add_argument("--refine", type=int, help="Nelder-Mead evaluations after the search, 80 if not given")
    step.set_defaults(run=size)

    step = commands.add_parser("tables", help="gm/ID tables of the 5 V devices from ngspice sweeps")
    step.add_argument("--corners", default="tt,ss,ff,sf,fs")
    step.add_argument("--out", default="design/gmid")
    step.add_argument("--work", default="build/gmid", help="run folders, one a corner")
    step.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    step.add_argument("--kit", default="sky130")
    step.add_argument("--fixture", metavar="DIR", help="also write the fixed test subset to DIR")
    step.add_argument("--plots", action="store_true", help="also draw the plots (needs matplotlib)")
    step.add_argument("--plot-dir", default="doc/gmid")
    step.add_argument("--time-loads", action="store_true",
                      help="time one model load for all L against one load per L, first corner only")
    step.set_defaults(run=tables)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except Exception as error:  # every failure ends non-zero with its message
        print(f"cavaz {args.command}: error: {error}", file=sys.stderr)
        return 1

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from runlog import NUMBER, RunLogError, printed  # noqa: E402

CELL = "azcomp_preamp"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
COMPARE_BAND = (1e3, 10e6)
SAMPLE_BAND = (1e3, 10e9)
POINTS_PER_DECADE = 50
FLATNESS_DB = 0.1
ELECTRON = 1.602176634e-19
RESTING_FRACTION = 0.1          # |vds| below this fraction of kT/q
INTEGRAL_TOLERANCE = 0.02       # our integral of the kit's spectrum against ngspice's own
TIMEOUT_S = 1800

STATES = {
    "compare": {"pa": "0", "pab": "{vdd}", "pc": "{vdd}", "pcb": "0", "wab": "{vdd}", "wcb": "0",
                "az1b": "{vdd}", "az2b": "{vdd}", "az3b": "{vdd}", "eqb": "{vdd}", "wob": "{vdd}", "wvb": "0"},
    "autozero": {"pa": "{vdd}", "pab": "0", "pc": "0", "pcb": "{vdd}", "wab": "0", "wcb": "{vdd}",
                 "az1b": "0", "az2b": "0", "az3b": "0", "eqb": "{vdd}", "wob": "0", "wvb": "{vdd}"},
}
SWITCH_GATE = {"compare": "pc", "autozero": "pa"}

# coupled gate p and n, and the plates they couple to, as nets of the chain cell
STAGES = {
    1: ("xstage1.gp", "xstage1.gn", "platep", "platen", "out1n", "out1p"),
    2: ("xstage2.gp", "xstage2.gn", "out1p", "out1n", "out2n", "out2p"),
    3: ("xstage3.gp", "xstage3.gn", "out2p", "out2n", "outn", "outp"),
}

NGSPICE_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                           r"timestep too small|no such command|is not a valid .* line|^undefined parameter|"
                           r"unable to open input file|^too (few|many) parameters for subcircuit|"
                           r"warning from checkvalid|is not available or has zero length",
                           re.IGNORECASE)


class NoiseBenchError(Exception):
    pass


# NETLIST

@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass(frozen=True)
class Device:
    path: tuple                 # instance names from the chain cell down, the device's own last
    model: str
    nodes: tuple                # d g s b, as nets of the chain cell

    @property
    def element(self):
        return ".".join(("xdut",) + self.path)

    @property
    def simulated(self):
        # The kit wraps each transistor in a subcircuit whose one device is m<model>.
        if self.path[-1].startswith("m"):
            return f"m.{self.element}"
        return f"m.{self.element}.m{self.model}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseBenchError(f"continuation line with nothing before it: {raw.strip()[:80]!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text, folder=None):
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".include":
            if folder is None:
                raise NoiseBenchError(f"cannot follow {line!r} without the netlist's folder")
            path = Path(folder) / words[1].strip("\"'")
            for name, cell in parse_netlist(path.read_text(errors="replace"), path.parent).items():
                cells.setdefault(name, cell)
        elif words[0] == ".subckt":
            if current is not None:
                raise NoiseBenchError(f".subckt {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if current is None:
                raise NoiseBenchError(".ends without .subckt")
            # ngspice keeps the first definition of a subcircuit, and so do we
            cells.setdefault(current.name, current)
            current = None
        elif current is not None and not words[0].startswith("."):
            current.elements.append(words)
    if current is not None:
        raise NoiseBenchError(f".subckt {current.name} has no .ends")
    return cells


def element_nodes(words):
    letter = words[0][0]
    if letter in "xm":
        plain = [word for word in words[1:] if "=" not in word and word != "params:"]
        if len(plain) < 2:
            raise NoiseBenchError(f"cannot read the nodes of {' '.join(words)[:80]!r}")
        return plain[:-1], plain[-1]
    if letter in "rclvidbkj" and len(words) >= 3:
        return words[1:3], None
    if letter in "egfh" and len(words) >= 5:
        return words[1:5], None
    return [], None


def devices_of(cells, top=CELL):
    if top not in cells:
        raise NoiseBenchError(f"the netlist has no .subckt {top}")
    found, nets = [], set(cells[top].ports)

    def walk(cell, path, binding):
        for words in cell.elements:
            nodes, model = element_nodes(words)
            resolved = tuple(binding.get(node) or ".".join(path + (node,)) for node in nodes)
            nets.update(resolved)
            if model in cells:
                inner = cells[model]
                if len(inner.ports) != len(resolved):
                    raise NoiseBenchError(f"{words[0]} in {cell.name} has {len(resolved)} nodes for"
                                          f" {model}'s {len(inner.ports)} ports")
                walk(inner, path + (words[0],), {**dict(zip(inner.ports, resolved)), "0": "0"})
            elif words[0][0] in "xm" and model and re.search(r"nfet|nmos", model):
                if len(resolved) < 4:
                    raise NoiseBenchError(f"{words[0]} in {cell.name} has fewer than four nodes")
                found.append(Device(path + (words[0],), model, resolved[:4]))

    walk(cells[top], (), {port: port for port in cells[top].ports} | {"0": "0"})
    return found, nets


def gated_by(devices, net):
    chosen = [device for device in devices if device.nodes[1] == net]
    if not chosen:
        raise NoiseBenchError(f"no NMOS of {CELL} has its gate on {net}")
    return chosen


def is_fully_on(values, temp_c):
    # With vds far below kT/q the channel rests at equilibrium, so its noise is 4kT gds at any gate
    # drive. The compare gate's NMOS is only 30 to 100 mV over threshold at ss and fs, cold, 3.0 V.
    thermal_v = BOLTZMANN * (temp_c + KELVIN) / ELECTRON
    return values["vgs"] > values["vth"] and abs(values["vds"]) <= RESTING_FRACTION * thermal_v


def fully_on(devices, operating_point, net, temp_c):
    missing = [device.simulated for device in devices if device.simulated not in operating_point]
    if missing:
        raise NoiseBenchError(f"no operating point for {', '.join(missing)}")
    chosen = [device for device in devices if is_fully_on(operating_point[device.simulated], temp_c)]
    if not chosen:
        listed = ", ".join(f"{device.simulated} (vgs {operating_point[device.simulated]['vgs']:.3f} V,"
                           f" vth {operating_point[device.simulated]['vth']:.3f} V,"
                           f" vds {operating_point[device.simulated]['vds']:.3g} V)" for device in devices)
        raise NoiseBenchError(f"no NMOS with its gate on {net} is fully on: {listed}")
    return chosen


def net_name(nets, net):
    # An extracted cell keeps a labelled inner net as xstage1_gp where the schematic has xstage1.gp.
    for candidate in (net, net.replace(".", "_")):
        if candidate in nets:
            return candidate
    raise NoiseBenchError(f"net {net} of {CELL} is not in the netlist")


def bench_node(ports, net):
    return net if net in ports or net == "0" else f"xdut.{net}"


# FIGURES

def read_figures(text, names):
    found = printed(text, names)
    values = {}
    for name in names:
        words = found[name.lower()]
        if not words:
            raise NoiseBenchError(f"{name} is missing from the ngspice log")
        numbers = set()
        for word in words:
            if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
                raise NoiseBenchError(f"{name} = {word!r} is not a finite number")
            numbers.add(float(word))
        if len(numbers) > 1:
            raise NoiseBenchError(f"{name} is printed {len(words)} times with different values")
        values[name] = numbers.pop()
    return values


def read_raw(path):
    """Vectors of an ngspice ASCII raw file by lower-case name; a complex value becomes a complex number."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise NoiseBenchError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            variables_at = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise NoiseBenchError(f"{path} has no variable list")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise NoiseBenchError(f"{path} does not give its variable and point counts") from None
    names = [lines[variables_at + index].split()[1].lower() for index in range(count)]
    try:
        start = lines.index("Values:", variables_at + count) + 1
    except ValueError:
        raise NoiseBenchError(f"{path} has no values") from None
    words = " ".join(lines[start:]).split()
    if len(words) != points * (count + 1):
        raise NoiseBenchError(f"{path} holds {len(words)} words for {points} points of {count} vectors")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = words[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, word in zip(names, row):
            parts = word.split(",")
            try:
                value = complex(float(parts[0]), float(parts[1])) if len(parts) == 2 else float(parts[0])
            except ValueError:
                raise NoiseBenchError(f"{path}: {name} = {word!r} is not a number") from None
            vectors[name].append(value)
    return vectors


def vector(vectors, name, source):
    if name.lower() not in vectors:
        raise NoiseBenchError(f"{name} is not in {source}")
    values = vectors[name.lower()]
    if not all(math.isfinite(abs(value)) for value in values):
        raise NoiseBenchError(f"{name} in {source} holds a value that is not finite")
    return values


# NOISE ARITHMETIC

def thermal_density(temp_c, conductance, transfer):
    """4kT g |Z|^2 in V^2/Hz at the output, for a channel conductance g across a device with transimpedance Z."""
    if not conductance > 0:
        raise NoiseBenchError(f"channel conductance {conductance!r} S is not positive")
    return 4 * BOLTZMANN * (temp_c + KELVIN) * conductance * abs(transfer) ** 2


def integrate(frequencies, density):
    """Trapezoids in log frequency over the points given, for a density sampled evenly per decade."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise NoiseBenchError("a spectrum needs at least two points and one value per point")
    total = 0.0
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if not high > low > 0:
            raise NoiseBenchError(f"frequencies {low!r} and {high!r} do not rise")
        total += 0.5 * (density[index] * low + density[index + 1] * high) * math.log(high / low)
    return total


def replaced_spectrum(total, removed, added):
    """The spectrum with each removed term taken out and each added one put in; it must stay positive."""
    spectrum = []
    for index, value in enumerate(total):
        value = value - sum(term[index] for term in removed) + sum(term[index] for term in added)
        if not value > 0:
            raise NoiseBenchError(f"the spectrum is {value:.3g} V^2/Hz at point {index} after replacement,"
                                  " so a device with negative noise is left in it")
        spectrum.append(value)
    return spectrum


def flatness_db(gain_low_db, gain_high_db):
    spread = abs(gain_low_db - gain_high_db)
    if spread > FLATNESS_DB:
        raise NoiseBenchError(f"the gain moves {spread:.3f} dB from 1 kHz to 100 kHz, over {FLATNESS_DB} dB,"
                              " so the coupled gates are not biased flat across the band")
    return spread


def at_frequency(frequencies, values, target):
    for frequency, value in zip(frequencies, values):
        if abs(frequency / target - 1) < 1e-6:
            return value
    raise NoiseBenchError(f"{target:g} Hz is not a point of the sweep")


# DECKS

def sweep(band):
    return f"dec {POINTS_PER_DECADE} {band[0]:g} {band[1]:g}"


def deck_body(state, header, netlist, ports, nets, devices, control):
    lines = [f"azcomp preamplifier chain: noise in the {state} state",
             f".include {header}", f".include {netlist}",
             "Vsup vdd 0 {vdd}", "Vgnd vss 0 0", "Ibias vdd ibias 5u"]
    lines += [f"V{port} {port} 0 {level}" for port, level in STATES[state].items()]
    # Compare holds each coupled gate on its drain through a noiseless inductor, as preamp_ac does.
    # Auto-zero closes the switches, and a noiseless copy of each plate-to-gate voltage is read out.
    if state == "compare":
        for stage, (gate_p, gate_n, _, _, drain_p, drain_n) in STAGES.items():
            for side, gate, drain in (("p", gate_p, drain_p), ("n", gate_n, drain_n)):
                lines.append(f"Lg{stage}{side} {bench_node(ports, net_name(nets, gate))}"
                             f" {bench_node(ports, net_name(nets, drain))} 1e9")
    lines += ["Vinn inn 0 dc 1.65", "Vdiff inp inn dc 0 ac 1", "Cldp outp vss 30f", "Cldn outn vss 30f"]
    lines += [f"Itest{index} {bench_node(ports, device.nodes[0])} {bench_node(ports, device.nodes[2])} dc 0 ac 0"
              for index, device in enumerate(devices)]
    for stage, (gate_p, gate_n, plate_p, plate_n, _, _) in STAGES.items() if state == "autozero" else ():
        lines.append(f"Esample{stage}p sample{stage}p 0 {bench_node(ports, net_name(nets, gate_p))}"
                     f" {bench_node(ports, net_name(nets, plate_p))} 1")
        lines.append(f"Esample{stage}n sample{stage}n 0 {bench_node(ports, net_name(nets, gate_n))}"
                     f" {bench_node(ports, net_name(nets, plate_n))} 1")
    lines.append(f"Xdut {' '.join(ports)} {CELL}")
    return "\n".join(lines + [".control", "set sqrnoise", "set filetype=ascii", *control, ".endc", ".end", ""])


def operating_point_lines(devices):
    lines = ["op"]
    for index, device in enumerate(devices):
        for quantity in ("vgs", "vth", "vds", "gds"):
            lines.append(f"let fet{index}_{quantity} = @{device.simulated}[{quantity}]")
        lines.append(f"print fet{index}_vgs fet{index}_vth fet{index}_vds fet{index}_gds")
    return lines


def transfer_lines(devices, band, probes, prefix):
    lines = ["alter @vdiff[acmag] = 0"]
    for index in range(len(devices)):
        lines += [f"alter @itest{index}[acmag] = 1", f"ac {sweep(band)}",
                  f"write {prefix}_fet{index}.raw {' '.join(probes)}", f"alter @itest{index}[acmag] = 0"]
    return lines + ["alter @vdiff[acmag] = 1"]


def noise_lines(output, band, name):
    # ngspice numbers the noise plots on from earlier analyses, so they are reached from the last one.
    return [f"noise {output} vdiff {sweep(band)} 1",
            f"write {name}_total.raw", "setplot previous", f"write {name}_density.raw"]


def gate_probe(stage, ports, nets):
    gate_p, gate_n = STAGES[stage][:2]
    return f"v({bench_node(ports, net_name(nets, gate_p))})", f"v({bench_node(ports, net_name(nets, gate_n))})"


def compare_deck(header, netlist, ports, nets, devices):
    gates = [probe for stage in STAGES for probe in gate_probe(stage, ports, nets)]
    control = operating_point_lines(devices)
    control += [f"ac {sweep(COMPARE_BAND)}", f"write compare_gain.raw v(outp) v(outn) {' '.join(gates)}"]
    control += transfer_lines(devices, COMPARE_BAND, ["v(outp)", "v(outn)"], "compare")
    control += noise_lines("v(outp,outn)", COMPARE_BAND, "compare")
    return deck_body("compare", header, netlist, ports, nets, devices, control)


def autozero_deck(header, netlist, ports, nets, devices):
    probes = [f"v(sample{stage}{side})" for stage in STAGES for side in "pn"]
    control = operating_point_lines(devices)
    control += transfer_lines(devices, SAMPLE_BAND, probes, "autozero")
    for stage in STAGES:
        control += noise_lines(f"v(sample{stage}p,sample{stage}n)", SAMPLE_BAND, f"autozero{stage}")
    return deck_body("autozero", header, netlist, ports, nets, devices, control)


# RUNS

def run_ngspice(folder, name, text):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise NoiseBenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NoiseBenchError(f"ngspice ran past {TIMEOUT_S} s on {deck}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if errors or done.returncode != 0:
        first = (errors or [f"exit code {done.returncode}"])[0]
        raise NoiseBenchError(f"ngspice failed on {deck}: {first}; see {log}")
    return output


def operating_point(log, devices):
    quantities = ("vgs", "vth", "vds", "gds")
    values = read_figures(log, [f"fet{index}_{quantity}" for index in range(len(devices)) for quantity in quantities])
    return {device.simulated: {quantity: values[f"fet{index}_{quantity}"] for quantity in quantities}
            for index, device in enumerate(devices)}


def replaced_noise(folder, name, state, devices, chosen, point, temp_c, output, gain=None):
    """Output noise of one run, in V^2, with the kit's terms of the chosen devices put back as 4kT g.

    Returns the total, the part put in and the part taken out, each referred through gain where it is given.
    """
    density = read_raw(folder / f"{name}_density.raw")
    frequencies = [value.real for value in vector(density, "frequency", name)]
    total = vector(density, "onoise_spectrum", name)
    removed, added = [], []
    for device in chosen:
        removed.append(vector(density, f"onoise.{device.simulated}", name))
        transfer = read_raw(folder / f"{state}_fet{devices.index(device)}.raw")
        plus, minus = (vector(transfer, probe, name) for probe in output)
        conductance = point[device.simulated]["gds"]
        added.append([thermal_density(temp_c, conductance, high - low) for high, low in zip(plus, minus)])
    spectrum = replaced_spectrum(total, removed, added)
    extra = [sum(term[index] for term in added) for index in range(len(frequencies))]
    kit = [sum(term[index] for term in removed) for index in range(len(frequencies))]
    if gain is not None:
        spectrum = [value / abs(factor) ** 2 for value, factor in zip(spectrum, gain)]
        extra = [value / abs(factor) ** 2 for value, factor in zip(extra, gain)]
        kit = [value / abs(factor) ** 2 for value, factor in zip(kit, gain)]
        check = [value / abs(factor) ** 2 for value, factor in zip(total, gain)]
        reference = vector(read_raw(folder / f"{name}_total.raw"), "inoise_total", name)[0]
    else:
        check = total
        reference = vector(read_raw(folder / f"{name}_total.raw"), "onoise_total", name)[0]
    ours = integrate(frequencies, check)
    if abs(ours / reference - 1) > INTEGRAL_TOLERANCE:
        raise NoiseBenchError(f"{name}: our integral of the kit's spectrum, {ours:.4g} V^2, is not within"
                              f" {INTEGRAL_TOLERANCE:.0%} of ngspice's {reference:.4g} V^2")
    return integrate(frequencies, spectrum), integrate(frequencies, extra), integrate(frequencies, kit)


def measure(environment):
    try:
        header, netlist, folder = (Path(environment[f"SIGNOFF_{key}"]) for key in ("HEADER", "NETLIST", "DIR"))
        temp_c = float(environment["SIGNOFF_TEMP"])
    except KeyError as error:
        raise NoiseBenchError(f"{error.args[0]} is not set; run the bench through signoff") from None
    except ValueError:
        raise NoiseBenchError(f"SIGNOFF_TEMP = {environment['SIGNOFF_TEMP']!r} is not a number") from None
    try:
        text = netlist.read_text(errors="replace")
    except OSError as error:
        raise NoiseBenchError(f"cannot read {netlist}: {error.strerror}") from None
    cells = parse_netlist(text, netlist.parent)
    devices, nets = devices_of(cells)
    ports = cells[CELL].ports
    for needed in ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss", *STATES["compare"]):
        if needed not in ports:
            raise NoiseBenchError(f"{CELL} has no port {needed}")
    figures = {}

    # COMPARE STATE
    candidates = gated_by(devices, SWITCH_GATE["compare"])
    log = run_ngspice(folder, "compare", compare_deck(header, netlist, ports, nets, candidates))
    point = operating_point(log, candidates)
    chosen = fully_on(candidates, point, SWITCH_GATE["compare"], temp_c)
    gains = read_raw(folder / "compare_gain.raw")
    frequencies = [value.real for value in vector(gains, "frequency", "compare_gain")]
    plus, minus = (vector(gains, probe, "compare_gain") for probe in ("v(outp)", "v(outn)"))
    gain = [high - low for high, low in zip(plus, minus)]
    low_db, high_db = (20 * math.log10(abs(at_frequency(frequencies, gain, target))) for target in (1e3, 100e3))
    figures["noise_gain_db"] = low_db
    figures["noise_flatness_db"] = flatness_db(low_db, high_db)
    power, extra, kit = replaced_noise(folder, "compare", "compare", candidates, chosen, point, temp_c,
                                       ("v(outp)", "v(outn)"), gain)
    figures["fully_on_compare"] = len(chosen)
    figures["vn_compare_uvrms"] = 1e6 * math.sqrt(power)
    figures["vn_replaced_uvrms"] = 1e6 * math.sqrt(extra)
    figures["vn_removed_uvrms"] = 1e6 * math.copysign(math.sqrt(abs(kit)), kit)     # the kit's own reading, signed

    # GAIN FROM THE INPUT TO EACH COUPLED GATE AT 1 KHZ
    front = {}
    for stage in STAGES:
        plus, minus = (vector(gains, probe, "compare_gain") for probe in gate_probe(stage, ports, nets))
        front[stage] = abs(at_frequency(frequencies, [high - low for high, low in zip(plus, minus)], 1e3))
    figures["coupling_factor"] = front[1]

    # AUTO-ZERO STATE
    candidates = gated_by(devices, SWITCH_GATE["autozero"])
    log = run_ngspice(folder, "autozero", autozero_deck(header, netlist, ports, nets, candidates))
    point = operating_point(log, candidates)
    chosen = fully_on(candidates, point, SWITCH_GATE["autozero"], temp_c)
    figures["fully_on_autozero"] = len(chosen)
    sampled = 0.0
    for stage in STAGES:
        power, _, _ = replaced_noise(folder, f"autozero{stage}", "autozero", candidates, chosen, point, temp_c,
                                     (f"v(sample{stage}p)", f"v(sample{stage}n)"))
        referred = power / front[stage] ** 2
        figures[f"vn_sampled{stage}_uvrms"] = 1e6 * math.sqrt(referred)
        sampled += referred
    figures["vn_sampled_uvrms"] = 1e6 * math.sqrt(sampled)
    figures["vn_uvrms"] = 1e6 * math.sqrt((figures["vn_compare_uvrms"] * 1e-6) ** 2 + sampled)
    return figures


def main(environment):
    try:
        figures = measure(environment)
    except (NoiseBenchError, RunLogError) as error:
        print(f"preamp_noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))

#!/usr/bin/env python3
"""Loop gain of A1 around nodes A and B of the bandgap, broken at A1's input gates, at the five corners."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402
from runner import RunError  # noqa: E402

NETLIST = runner.ROOT / "cells" / "bandgap.spice"
STUDY = "bandgap_loop"

START_HZ = 1.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 100
WORKERS = 2

PHASE_MARGIN_MIN_DEG = 45.0
# The first point stands for DC only while the dominant pole is well above it.
FLAT_DEG = 5.0
# Across R1 the running core has nf VT ln 8 (42 mV at -40 C); the diodes-off state has none.
R1_MIN_MV = 20.0

# A1 input devices by name: side 1 has its gates on B, side 2 on A
INPUT = re.compile(r"^XMA([12])")
BREAK = {"1": ("B", "GB"), "2": ("A", "GA")}
SUPPLIES = ("VDD", "VSS")

KINDS = ("total", "negative", "positive")
# AC magnitudes of the sources behind GB and GA
DRIVE = {"total": (0.5, -0.5), "negative": (1, 0), "positive": (0, 1)}
NODES = ("a", "b", "ga", "gb", "pbias")

BENCH = """bandgap loop gain: A1 broken at its input gates, AC driven into GB and GA
Vdd vdd 0 {vdd}
Xbg vdd 0 vbg pbias a b qb ga gb bandgap_open
* DC path closed through the inductors, AC test signal through the capacitors
LB b gb 1e9
LA a ga 1e9
CB gb drive_b 1
CA ga drive_a 1
VB drive_b 0 dc 0 ac 0
VA drive_a 0 dc 0 ac 0
"""


# study copy of the netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise RunError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """Name, nodes, model and parameters of an X line, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "Xx":
        return None
    first_parameter = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_parameter < 3:
        raise RunError(f"cannot read the instance line {line!r}")
    return tokens[0], tokens[1:first_parameter - 1], tokens[first_parameter - 1], tokens[first_parameter:]


def is_mos(model):
    return model.startswith("sg13_") and model.endswith(("nmos", "pmos"))


def kept_lines(text, drop=()):
    """The netlist's lines without the instances named in drop (NAME itself and NAME_* units)."""
    lines = []
    dropped = {name: 0 for name in drop}
    for line in logical_lines(text):
        device = instance(line)
        gone = [key for key in drop if device and (device[0] == key or device[0].startswith(key + "_"))]
        if gone:
            dropped[gone[0]] += 1
            continue
        lines.append(line)
    missing = [name for name, count in dropped.items() if not count]
    if missing:
        raise RunError(f"no instance {', '.join(missing)} in the netlist to drop")
    return lines


def gate_load(name, nodes, model, parameters, gate):
    """A copy of an input device with its gate on the node side of the break and its other
    terminals following the real ones through unity-gain sources."""
    label = name[1:]
    lines = []
    copied = []
    for role, node in zip(("d", "s", "b"), (nodes[0], nodes[2], nodes[3])):
        if node.upper() in SUPPLIES:
            copied.append(node)
            continue
        copy = f"load_{label}_{role}"
        lines.append(f"Eload_{label}_{role} {copy} VSS {node} VSS 1")
        copied.append(copy)
    lines.append(" ".join([f"Xload_{label}", copied[0], gate, copied[1], copied[2], model, *parameters]))
    return lines


def study_netlist(lines, gate_loads=True):
    """The bandgap with A1's input gates moved to GB and GA, as subcircuit bandgap_open, and the
    names of the moved devices by side."""
    headers = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "bandgap"]]
    if len(headers) != 1:
        raise RunError(f"expected one .subckt bandgap line, found {len(headers)}")
    ports = lines[headers[0]].split()[2:]
    if [port.upper() for port in ports] != ["VDD", "VSS", "VBG", "PBIAS"]:
        raise RunError(f"unexpected ports of bandgap: {' '.join(ports)}")

    out = []
    loads = []
    moved = {"1": [], "2": []}
    for k, line in enumerate(lines):
        device = instance(line)
        if k == headers[0]:
            out.append(".subckt bandgap_open VDD VSS VBG PBIAS A B QB GA GB")
        elif device and INPUT.match(device[0]) and is_mos(device[2]):
            name, nodes, model, parameters = device
            side = INPUT.match(name).group(1)
            node, gate = BREAK[side]
            if len(nodes) != 4 or nodes[1] != node:
                raise RunError(f"{name}: expected its gate on {node}, found {line!r}")
            moved[side].append(name)
            out.append(" ".join([name, nodes[0], gate, *nodes[2:], model, *parameters]))
            if gate_loads:
                loads += [f"* gate load of {name}, kept on {node}", *gate_load(*device, node)]
        elif line.strip().lower() == ".ends":
            out += loads + [line]
        else:
            out.append(line)

    for side, names in moved.items():
        if not names:
            raise RunError(f"no A1 input device XMA{side}* with its gate on {BREAK[side][0]}")
    return "\n".join(out) + "\n", moved


def op_devices(lines):
    """Every MOS with its gate or drain on PBIAS, then the cascodes whose sources sit on the drains
    of those gated on PBIAS, then A1's input devices."""
    devices = [device for device in map(instance, lines)
               if device and is_mos(device[2]) and "PBIAS" in device[1][:2]]
    drains = {nodes[0] for _, nodes, _, _ in devices if nodes[1] == "PBIAS" and nodes[0] != "PBIAS"}
    devices += [device for device in map(instance, lines)
                if device and is_mos(device[2]) and device[1][2] in drains and device not in devices]
    devices += [device for device in map(instance, lines)
                if device and INPUT.match(device[0]) and is_mos(device[2]) and device not in devices]
    return devices


# deck

def op_figures(devices):
    """Names and ngspice expressions of the operating-point figures of the hand estimate."""
    names = []
    expressions = []
    for name, _, model, _ in devices:
        for parameter in ("ids", "gm", "gds", "gmb", "cgg"):
            figure = f"{name.lower()}_{parameter}"
            names.append(figure)
            expressions.append(f"let {figure} = @n.xbg.{name.lower()}.n{model}[{parameter}]")
    return names, expressions


def deck(corner, op_expressions=()):
    lines = [BENCH, ".control", "set num_threads=1", "option klu", "op",
             "let vbg_v = v(vbg)", "let r1_mv = 1000 * (v(b) - v(qb))",
             "let a_v = v(a)", "let b_v = v(b)", "let pbias_v = v(pbias)",
             "print vbg_v r1_mv a_v b_v pbias_v"]
    for expression in op_expressions:
        lines += [expression, f"print {expression.split()[1]}"]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for kind in KINDS:
        gb, ga = DRIVE[kind]
        lines += [f"alter VB acmag={gb}", f"alter VA acmag={ga}",
                  f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
                  f"wrdata {corner}_{kind}.txt " + " ".join(f"v({node})" for node in NODES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# reading the sweeps

def read_sweep(path):
    """Frequency and the complex voltages of NODES from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path.name}: no AC output written")
    rows = path.read_text().splitlines()
    expected = ["frequency"] + [f"v({node})" for node in NODES for _ in (0, 1)]
    if not rows or rows[0].split() != expected:
        raise RunError(f"{path.name}: unexpected header {rows[0] if rows else 'none'!r}")
    frequencies = []
    values = {node: [] for node in NODES}
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        if len(fields) != len(expected):
            raise RunError(f"{path.name}, line {number}: {len(fields)} columns, expected {len(expected)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path.name}, line {number}: cannot read {row!r}") from None
        if not all(math.isfinite(x) for x in numbers):
            raise RunError(f"{path.name}, line {number}: not a finite number in {row!r}")
        frequencies.append(numbers[0])
        for k, node in enumerate(NODES):
            values[node].append(complex(numbers[1 + 2 * k], numbers[2 + 2 * k]))
    return frequencies, values


def transfer(kind, values):
    """Loop gain of one run, signed so that a negative loop is positive at DC."""
    result = []
    for a, b, ga, gb in zip(*(values[node] for node in ("a", "b", "ga", "gb"))):
        if kind == "total":
            top, bottom = -(b - a), gb - ga
        elif kind == "negative":
            top, bottom = -b, gb
        elif kind == "positive":
            top, bottom = a, ga
        else:
            raise RunError(f"unknown run {kind!r}")
        if bottom == 0:
            raise RunError(f"{kind}: no test signal at the injection node")
        result.append(top / bottom)
    return result


# margins

def check_sweep(frequencies, gains):
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise RunError("a sweep needs at least two points and one gain a point")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise RunError("frequencies must be positive and rise")
    if not all(math.isfinite(gain.real) and math.isfinite(gain.imag) and gain != 0 for gain in gains):
        raise RunError("a gain is zero or not finite")


def unwrapped_degrees(gains):
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        phase = math.degrees(cmath.phase(gain))
        phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def dc_gain(frequencies, gains):
    """The first point, which must lie on the flat part: its phase within FLAT_DEG of 0 or 180."""
    check_sweep(frequencies, gains)
    phase = abs(math.degrees(cmath.phase(gains[0])))
    if min(phase, 180 - phase) > FLAT_DEG:
        raise RunError(f"phase at {frequencies[0]:g} Hz is {phase:.1f} deg off 0 or 180, so the sweep "
                       "does not start at DC")
    return gains[0]


def crossings(x, y, level):
    """Where y passes level between neighbouring points, as (x, t, k) with t the fraction from k to k+1."""
    found = []
    for k in range(len(y) - 1):
        if (y[k] > level) != (y[k + 1] > level):
            t = (level - y[k]) / (y[k + 1] - y[k])
            found.append((x[k] + t * (x[k + 1] - x[k]), t, k))
    return found


def margins(frequencies, gains):
    """DC gain, unity-gain frequency and phase margin (the least over every unity crossing), and the
    least gain margin over every phase crossover, if any. Interpolated linearly in log frequency."""
    dc = dc_gain(frequencies, gains)
    logs = [math.log10(f) for f in frequencies]
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_degrees(gains)
    figures = {"dc_db": decibels[0], "dc_positive": dc.real > 0,
               "unity_hz": None, "phase_margin_deg": None, "gain_margin_db": None, "crossover_hz": None}

    unity = crossings(logs, decibels, 0.0)
    if not unity:
        raise RunError(f"the loop gain does not cross unity between {frequencies[0]:g} and {frequencies[-1]:g} Hz")
    if dc.real > 0:
        least = None
        for x, t, k in unity:
            margin = 180 + phases[k] + t * (phases[k + 1] - phases[k])
            if least is None or margin < least[0]:
                least = (margin, 10 ** x)
        figures["phase_margin_deg"], figures["unity_hz"] = least
        for x, t, k in crossings(logs, phases, -180.0):
            margin = -(decibels[k] + t * (decibels[k + 1] - decibels[k]))
            if figures["gain_margin_db"] is None or margin < figures["gain_margin_db"]:
                figures["gain_margin_db"], figures["crossover_hz"] = margin, 10 ** x
    else:
        figures["unity_hz"] = 10 ** unity[0][0]
    return figures


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def phase_split(frequencies, values, unity_hz):
    """Phase lag of A1 beyond its integrator (GB - GA to PBIAS) and of the core (PBIAS to B - A) at the
    sweep point nearest the unity-gain frequency, from the total run."""
    check_sweep(frequencies, values["pbias"])
    if not frequencies[0] <= unity_hz <= frequencies[-1]:
        raise RunError(f"{unity_hz:g} Hz lies outside the sweep")
    k = min(range(len(frequencies)), key=lambda n: abs(math.log10(frequencies[n] / unity_hz)))
    pbias = values["pbias"][k]
    drive = values["gb"][k] - values["ga"][k]
    core = values["b"][k] - values["a"][k]
    if drive == 0 or core == 0:
        raise RunError(f"no signal at {frequencies[k]:g} Hz")
    amplifier = wrapped(-90 - math.degrees(cmath.phase(pbias / drive)))
    return amplifier, wrapped(180 - math.degrees(cmath.phase(core / pbias)))


def verdict(total, negative_dc, positive_dc):
    """Reasons the corner fails; none when it passes."""
    reasons = []
    if not total["dc_positive"]:
        reasons.append("loop gain negative at DC (positive feedback dominates)")
    if total["dc_db"] <= 0:
        reasons.append("DC loop gain not above 0 dB")
    if total["phase_margin_deg"] is None or total["phase_margin_deg"] < PHASE_MARGIN_MIN_DEG:
        reasons.append(f"phase margin below {PHASE_MARGIN_MIN_DEG:g} deg")
    if not abs(negative_dc) > abs(positive_dc):
        reasons.append("positive loop not smaller than the negative loop")
    return reasons


# runs

OP_NAMES = ["vbg_v", "r1_mv", "a_v", "b_v", "pbias_v"]


def check_operating_point(printed, corner):
    if printed["r1_mv"] < R1_MIN_MV:
        raise RunError(f"{corner}: {printed['r1_mv']:.1f} mV across R1, so the operating point is the "
                       "diodes-off state")
    return printed


def run_corner(folder, corner, netlist_path, op_names=(), op_expressions=()):
    path = runner.write_deck(folder / f"{corner}.sp", deck(corner, op_expressions), runner.header(corner),
                             [netlist_path])
    printed = check_operating_point(runner.run_one(path, [*OP_NAMES, *op_names]), corner)
    sweeps = {kind: read_sweep(folder / f"{corner}_{kind}.txt") for kind in KINDS}
    gains = {kind: (frequencies, transfer(kind, values)) for kind, (frequencies, values) in sweeps.items()}
    total = margins(*gains["total"])
    split = phase_split(*sweeps["total"], total["unity_hz"]) if total["dc_positive"] else None
    negative = dc_gain(*gains["negative"])
    positive = dc_gain(*gains["positive"])
    return {"op": printed, "total": total, "negative": negative, "positive": positive, "split": split,
            "reasons": verdict(total, negative, positive)}


def si(value, unit):
    if value == 0:
        return f"0 {unit}"
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                          (1e-12, "p")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value / 1e-15:.3g} f{unit}"


def table(rows):
    """reST simple table of runner.table; the first row is the heading."""
    return runner.table(rows[0], rows[1:])


def result_rows(results):
    rows = [["Corner", "DC gain", "Unity gain", "Phase margin", "Gain margin", "abs T_neg", "abs T_pos",
             "Ratio", "Verdict"]]
    for corner, result in results.items():
        if isinstance(result, Exception):
            rows.append([corner, "", "", "", "", "", "", "", f"not judged: {result}"])
            continue
        total = result["total"]
        phase = "" if total["phase_margin_deg"] is None else f"{total['phase_margin_deg']:.1f} deg"
        gain = "none" if total["gain_margin_db"] is None else \
            f"{total['gain_margin_db']:.1f} dB at {si(total['crossover_hz'], 'Hz')}"
        negative, positive = abs(result["negative"]), abs(result["positive"])
        rows.append([corner, f"{total['dc_db']:.1f} dB", si(total["unity_hz"], "Hz"), phase, gain,
                     f"{negative:.4g}", f"{positive:.4g}", f"{negative / positive:.3f}",
                     "pass" if not result["reasons"] else "fail: " + "; ".join(result["reasons"])])
    return rows


def split_rows(results):
    rows = [["Corner", "Unity gain", "A1 lag beyond 90 deg", "Core lag"]]
    for corner, result in results.items():
        if isinstance(result, dict) and result["split"] is not None:
            amplifier, core = result["split"]
            rows.append([corner, si(result["total"]["unity_hz"], "Hz"), f"{amplifier:.1f} deg", f"{core:.1f} deg"])
    return rows


def op_rows(printed, devices):
    rows = [["Instance", "Id", "gm", "gds", "gmb", "cgg"]]
    for name, *_ in devices:
        key = name.lower()
        rows.append([name, si(abs(printed[f"{key}_ids"]), "A"), si(printed[f"{key}_gm"], "S"),
                     si(printed[f"{key}_gds"], "S"), si(printed[f"{key}_gmb"], "S"),
                     si(printed[f"{key}_cgg"], "F")])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--drop", action="append", default=[], metavar="INSTANCE",
                        help="delete an instance and its INSTANCE_* units from the study copy")
    parser.add_argument("--no-gate-load", action="store_true",
                        help="leave out the copies of the input devices that keep A and B loaded")
    parser.add_argument("--corners", nargs="+", default=list(runner.CORNERS), choices=list(runner.CORNERS))
    arguments = parser.parse_args(argv)

    if not arguments.netlist.is_file():
        raise RunError(f"{arguments.netlist} does not exist")
    lines = kept_lines(arguments.netlist.read_text(), arguments.drop)
    study, moved = study_netlist(lines, not arguments.no_gate_load)
    devices = op_devices(lines)
    folder = runner.run_folder(STUDY)
    netlist_path = folder / "bandgap_open.spice"
    netlist_path.write_text(study)

    def run(corner):
        names, expressions = op_figures(devices) if corner == "tt" else ((), ())
        return run_corner(folder, corner, netlist_path, names, expressions)

    results = runner.run_parallel(run, arguments.corners, WORKERS)

    print(f"{arguments.netlist} at {runner.checkout_commit(arguments.netlist)}, "
          f"A1 broken at {', '.join(moved['1'] + moved['2'])}"
          + (f", without {', '.join(arguments.drop)}" if arguments.drop else "")
          + (", no gate-load copies" if arguments.no_gate_load else ""))
    print(f"run folder {folder}\n")
    print(table(result_rows(results)))
    splits = split_rows(results)
    if len(splits) > 1:
        print("\nPhase at the unity-gain frequency, from the total run\n")
        print(table(splits))
    if isinstance(results.get("tt"), dict):
        op = results["tt"]["op"]
        print(f"\nOperating point at tt: A {op['a_v']:.4f} V, B {op['b_v']:.4f} V, PBIAS {op['pbias_v']:.4f} V, "
              f"VBG {op['vbg_v']:.4f} V, {op['r1_mv']:.2f} mV across R1\n")
        print(table(op_rows(op, devices)))
    failed = [corner for corner, result in results.items() if not isinstance(result, dict) or result["reasons"]]
    return 1 if failed else 0


if __name__ == "__main__":
    runner.script("bandgap_loop", main)

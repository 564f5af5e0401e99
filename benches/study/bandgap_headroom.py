#!/usr/bin/env python3
"""Headroom of A1 and the bandgap's PMOS sources: drain-source voltage against the model's saturation voltage."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import runner  # noqa: E402
from bandgap_loop import instance, is_mos, logical_lines, table  # noqa: E402
from runner import RunError  # noqa: E402

NETLIST = runner.ROOT / "cells" / "bandgap.spice"
STUDY = "bandgap_headroom"
JUDGED = ("ss_hot", "ss_cold_fastpassives")
WORKERS = 2
R1_MIN_MV = 20.0
# PSP prints its own vds. A larger gap to the node voltages means the wrong nodes were read.
VDS_AGREE_V = 1e-3

# Roles in report order: instance name pattern, and whether the device must be saturated.
# Only the bottom device of a self-cascode may sit in triode; the top one carries the gain.
# A device drawn as chains of fingers in series (XMA1_1a, XMA1_1b, ...) is judged by the drain-end finger of
# each chain. The fingers below it sit in triode as the source end of one long channel would, and the top
# finger's Vds - Vdsat equals the whole chain's in the square law, body effect aside.
ROLES = (
    ("tail", r"XMT(_\d+)?", True),
    ("input, bottom", r"XMA[12](_\d+a)?", False),
    ("input, top", r"XMA[12]C", True),
    ("load", r"XML[12](_\d+a)?", True),
    ("source", r"XM[123]_\d+(_\d+a)?", True),
    ("cascode", r"XM[123]C", True),
)

PORTS = {"VDD": "vdd", "VSS": "0", "VBG": "vbg", "PBIAS": "pbias"}

BENCH = """bandgap headroom: operating point of A1 and the sources at the corner
Vdd vdd 0 {vdd}
Xbg vdd 0 vbg pbias bandgap
.nodeset v(vbg)=0.6 v(pbias)={vdd-0.55} v(xbg.s)={vdd} v(xbg.sb)=0
"""


# devices from the netlist

def devices(text):
    """Role, name, model, drain and source of every MOS of the bandgap subckt that a role claims,
    in the order of ROLES and then of the netlist."""
    found = []
    inside = False
    seen = False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "bandgap":
            inside = seen = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        device = instance(line) if inside else None
        if not device or not is_mos(device[2]):
            continue
        name, nodes, model, _ = device
        for role, pattern, must in ROLES:
            if re.fullmatch(pattern, name, re.IGNORECASE):
                if len(nodes) != 4:
                    raise RunError(f"{name}: expected drain, gate, source and bulk, found {line!r}")
                found.append({"role": role, "name": name, "model": model, "drain": nodes[0].upper(),
                              "source": nodes[2].upper(), "must": must})
                break
    if not seen:
        raise RunError("no bandgap subckt in the netlist")
    missing = [role for role, _, _ in ROLES if not any(device["role"] == role for device in found)]
    if missing:
        raise RunError(f"no instance for {', '.join(missing)} in the bandgap subckt")
    order = [role for role, _, _ in ROLES]
    return sorted(found, key=lambda device: order.index(device["role"]))


def node_vector(node):
    return PORTS.get(node, f"xbg.{node.lower()}")


def node_figure(node):
    return f"v_{node.lower()}"


# deck

def printed_names(found):
    nodes = sorted({node for device in found for node in (device["drain"], device["source"])} - {"VSS"})
    names = ["r1_mv", "vbg_v"] + [node_figure(node) for node in nodes]
    for device in found:
        names += [f"{device['name'].lower()}_vds", f"{device['name'].lower()}_vdss"]
    return names


def deck(found):
    lines = [BENCH, ".control", "set num_threads=1",
             "* nodeset and options of benches/bandgap.sp",
             "option klu rshunt=1e14 reltol=1e-5", "op",
             "let r1_mv = 1000 * (v(xbg.b) - v(xbg.qb))", "let vbg_v = v(vbg)", "print r1_mv", "print vbg_v"]
    for name in printed_names(found)[2:]:
        if name.startswith("v_"):
            expression = f"v({node_vector(name[2:].upper())})"
        else:
            device = next(item for item in found if name.rsplit("_", 1)[0] == item["name"].lower())
            expression = f"@n.xbg.{device['name'].lower()}.n{device['model']}[{name.rsplit('_', 1)[1]}]"
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# figures

def number(printed, name):
    value = printed.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"{name} is {value!r}, not a number")
    return value


def voltage(printed, node):
    return 0.0 if node == "VSS" else number(printed, node_figure(node))


def headroom(printed, found):
    """One row a device: its drain-source voltage (source-drain for PMOS), the model's saturation
    voltage and the difference."""
    rows = []
    for device in found:
        key = device["name"].lower()
        drain, source = voltage(printed, device["drain"]), voltage(printed, device["source"])
        pmos = device["model"].endswith("pmos")
        vds = source - drain if pmos else drain - source
        model_vds = number(printed, f"{key}_vds")
        if abs(abs(model_vds) - vds) > VDS_AGREE_V:
            raise RunError(f"{device['name']}: {vds:.4f} V from the nodes, {model_vds:.4f} V from the model")
        vdsat = number(printed, f"{key}_vdss")
        if vdsat <= 0:
            raise RunError(f"{device['name']}: saturation voltage {vdsat!r} is not positive")
        terminals = f"{device['source']} - {device['drain']}" if pmos else f"{device['drain']} - {device['source']}"
        rows.append({**device, "terminals": terminals, "vds": vds, "vdsat": vdsat, "margin": vds - vdsat})
    return rows


def state(row):
    if row["margin"] > 0:
        return "saturated"
    return "triode" if row["must"] else "triode, allowed"


def failures(rows):
    return [row["name"] for row in rows if row["must"] and not row["margin"] > 0]


def least(rows):
    """The device that must be saturated with the least margin."""
    candidates = [row for row in rows if row["must"]]
    if not candidates:
        raise RunError("no device that must be saturated")
    return min(candidates, key=lambda row: row["margin"])


def check_operating_point(printed, corner):
    if number(printed, "r1_mv") < R1_MIN_MV:
        raise RunError(f"{corner}: {printed['r1_mv']:.1f} mV across R1, so the operating point is the "
                       "diodes-off state")
    return printed


# runs

def run_corner(folder, corner, netlist, found):
    path = runner.write_deck(folder / f"{corner}.sp", deck(found), runner.header(corner), [netlist])
    printed = check_operating_point(runner.run_one(path, printed_names(found)), corner)
    return printed, headroom(printed, found)


def corner_rows(rows):
    out = [["Device", "Role", "Terminals", "Vds", "Vdsat", "Vds - Vdsat", "State"]]
    for row in rows:
        out.append([row["name"], row["role"], row["terminals"], f"{1e3 * row['vds']:.0f} mV",
                    f"{1e3 * row['vdsat']:.0f} mV", f"{1e3 * row['margin']:+.0f} mV", state(row)])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="+", default=list(runner.CORNERS), choices=list(runner.CORNERS))
    arguments = parser.parse_args(argv)

    if not arguments.netlist.is_file():
        raise RunError(f"{arguments.netlist} does not exist")
    found = devices(arguments.netlist.read_text())
    folder = runner.run_folder(STUDY)

    results = runner.run_parallel(lambda corner: run_corner(folder, corner, arguments.netlist, found),
                                  arguments.corners, WORKERS)

    print(f"{arguments.netlist} at {runner.checkout_commit(arguments.netlist)}, run folder {folder}")
    print(f"must be saturated: {', '.join(row['name'] for row in found if row['must'])}")
    summary = [["Corner", "Judged", "VBG", "Least margin", "Triode"]]
    failed = False
    for corner in arguments.corners:
        result = results[corner]
        judged = corner in JUDGED
        if isinstance(result, Exception):
            summary.append([corner, "yes" if judged else "no", "", "", f"no run: {result}"])
            failed = True
            continue
        printed, rows = result
        worst = least(rows)
        triode = [row["name"] for row in rows if row["margin"] <= 0]
        failed = failed or (judged and bool(failures(rows)))
        print(f"\n{corner}\n")
        print(table(corner_rows(rows)))
        summary.append([corner, "yes" if judged else "no", f"{printed['vbg_v']:.4f} V",
                        f"{1e3 * worst['margin']:+.0f} mV ({worst['name']})", ", ".join(triode) or "none"])
    print()
    print(table(summary))
    return 1 if failed else 0


if __name__ == "__main__":
    runner.script("bandgap_headroom", main)

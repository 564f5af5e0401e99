"""Runs a bench deck once on the schematics with plain ngspice, for the hand comparisons in the tests."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from sukprim import pdk

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
CORNER_LIBRARIES = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ"),
    "ff_slowpassives": ("mos_ff", "res_wcs", "cap_wcs", "hbt_wcs"),
}


class SimulationError(RuntimeError):
    pass


def models(corner):
    folder = pdk.ngspice_tech() / "models"
    mos, res, cap, hbt = CORNER_LIBRARIES[corner]
    return [
        f".lib {folder}/cornerMOSlv.lib {mos}",
        f".lib {folder}/cornerRES.lib {res}",
        f".lib {folder}/cornerCAP.lib {cap}",
        f".lib {folder}/cornerHBT.lib {hbt}",
    ]


def run(bench, cells, folder, corner="tt", temp=27, vdd=1.2, timeout=120):
    """Figures printed by the bench as name -> list of floats, in the order printed. A cell is a
    name in cells/ or the path of a stand-in schematic."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = pdk.ngspice_tech() / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    title, *body = (ROOT / bench).read_text().splitlines()
    # the benches take vdd from the header, as signoff gives it
    header = models(corner) + [f".temp {temp}", f".param vdd={vdd}"] + [f".include {include(cell)}" for cell in cells]
    (folder / "run.sp").write_text("\n".join([title, *header, *body]) + "\n")
    environment = dict(os.environ, PDK=pdk.KIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise SimulationError(f"ngspice failed on {bench}, see {folder / 'run.log'}")
    return parse(result.stdout)


def include(cell):
    if isinstance(cell, Path):
        if not cell.is_file():
            raise SimulationError(f"no schematic at {cell}")
        return cell
    return ROOT / "cells" / f"{cell}.spice"


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unreadable figure line: {line!r}") from error
            if not math.isfinite(value):
                raise SimulationError(f"figure is not a number: {line!r}")
            figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise SimulationError("the run printed no figure")
    return figures

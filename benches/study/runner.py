"""Plain ngspice runs of study decks on the kit's models, one process and one thread a run."""

import concurrent.futures
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import sys

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from sukprim import pdk  # noqa: E402

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# A .meas report line carries its window after the value (from= to=, at=, targ= trig=), and a deck may print
# the measured vector again under the same name.
MEASURE_WINDOW = re.compile(r"\s+(from|at|targ|trig)=.*$")
TIMEOUT_S = 300

# The corners of the bandgap specification: process, vdd, temperature, passives. scref has the first five.
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_hot": ("ss", 1.08, 125, "wcs"),
    "ff_cold": ("ff", 1.32, -40, "bcs"),
    "ss_cold_fastpassives": ("ss", 1.08, -40, "bcs"),
    "ff_hot_slowpassives": ("ff", 1.08, 125, "wcs"),
    "ss_cold_slowpassives": ("ss", 1.08, -40, "wcs"),
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

# cornerDIO.lib has no fs or sf section, so the typical diodes stand in. The bandgap has no diode device,
# so the choice does not change its figures.
DIODE_PROCESS = {"fs": "tt", "sf": "tt"}


class RunError(RuntimeError):
    pass


def kit_models():
    try:
        ngspice = pdk.ngspice_tech()
    except pdk.KitError as error:
        raise RunError(str(error)) from error
    for name in (".spiceinit", "models/cornerMOSlv.lib", "models/cornerRES.lib", "models/cornerHBT.lib"):
        if not (ngspice / name).is_file():
            raise RunError(f"{ngspice / name} is missing from the kit")
    return ngspice


def header(corner, seed=None):
    """Model, temperature and supply lines for a named corner; a seed selects the mismatch sections."""
    if corner not in CORNERS:
        raise RunError(f"unknown corner {corner!r}")
    return model_header(*CORNERS[corner], seed=seed)


def model_header(process, vdd, temp, passives, seed=None):
    """As header, for any process, supply, temperature and passives."""
    if process not in PROCESSES:
        raise RunError(f"unknown process {process!r}")
    if passives not in PASSIVES:
        raise RunError(f"unknown passives {passives!r}")
    models = kit_models() / "models"
    suffix = "" if seed is None else "_mismatch"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{passives}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{passives}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{passives}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{DIODE_PROCESS.get(process, process)}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def read_netlist(path):
    """The text of a netlist that defines the bandgap subckt."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    text = path.read_text()
    if not re.search(r"^\s*\.subckt\s+bandgap\s", text, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"{path} defines no bandgap subckt")
    return text


def checkout_commit(path):
    """Short commit of the checkout that holds path, with -dirty if git status lists path itself."""
    path = Path(path).resolve()
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=path.parent,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", path.name], cwd=path.parent,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "none (not in a git checkout)"
    return f"{head}-dirty" if changed else head


def write_deck(path, deck_text, header_lines, includes=()):
    """The kit lines go after the title, because ngspice reads the first line of a deck as its title."""
    title, *body = deck_text.splitlines()
    lines = [title, *header_lines, *(f".include {Path(item).resolve()}" for item in includes), *body]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def parse(text, names, where):
    """Every name once; a .meas report and one plain print of the same value may both stand."""
    values = {}
    kinds = {}
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise RunError(f"{where}: ngspice reported: {line.strip()}")
        if "=" not in line:
            continue
        name, _, value = (part.strip() for part in line.partition("="))
        if name not in names:
            continue
        kind = "measure" if MEASURE_WINDOW.search(value) else "print"
        value = MEASURE_WINDOW.sub("", value)
        if not NUMBER.match(value):
            raise RunError(f"{where}: cannot read {line.strip()!r}")
        if name in values:
            if kind in kinds[name] or values[name] != float(value):
                raise RunError(f"{where}: {name} printed twice")
        kinds.setdefault(name, set()).add(kind)
        values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{where}: no value printed for {', '.join(missing)}")
    return values


def run_one(deck, names, timeout=TIMEOUT_S):
    """Runs ngspice on deck in its own folder, which must hold the kit's .spiceinit, and reads names."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    deck = Path(deck)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, PDK=pdk.KIT)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        log.write_text(expired.stdout or "")
        raise RunError(f"{deck.name}: ngspice ran past {timeout} s") from expired
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise RunError(f"{deck.name}: ngspice exited with {done.returncode}, see {log}")
    return parse(done.stdout, names, deck.name)


def run_folder(study):
    """A new folder under build/study/STUDY for this run, with the kit's .spiceinit in it."""
    stamp = time.strftime("%Y%m%d-%H%M%S")
    base = ROOT / "build" / "study" / study
    folder = base / stamp
    suffix = 1
    while folder.exists():
        suffix += 1
        folder = base / f"{stamp}-{suffix}"
    folder.mkdir(parents=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
    return folder


def run_parallel(function, keys, workers):
    """function(key) for every key, at most workers at once. Each key maps to its result, or to the
    RunError it raised; any other exception stops the run."""
    keys = list(keys)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {key: pool.submit(function, key) for key in keys}
    results = {}
    for key in keys:
        try:
            results[key] = jobs[key].result()
        except RunError as error:
            results[key] = error
    return results


def raise_failures(results):
    """Raises one RunError that lists every failed run of run_parallel's results."""
    failures = [str(value) for value in results.values() if isinstance(value, RunError)]
    if failures:
        raise RunError("\n".join(failures))


def table(header, rows):
    """A reStructuredText simple table of the header and rows, each column as wide as its widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:{width}}" for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(f"{cell:{width}}" for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def script(name, main):
    """Run a study's main and leave with its status; a RunError ends the study with status 1 and its message
    on stderr after the study's name."""
    try:
        status = main()
    except RunError as error:
        print(f"{name}: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)

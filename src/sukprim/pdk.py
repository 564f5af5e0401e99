"""SG13G2 access: the SG13_dev PCell library, layer numbers and design rules from the kit's own files."""

import functools
import json
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
GRID_UM = 0.005
DBU_UM = 0.001


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist; PDK_ROOT must hold the {KIT} kit")
    return path


def klayout_tech():
    return kit_root() / "libs.tech" / "klayout"


def ngspice_tech():
    return kit_root() / "libs.tech" / "ngspice"


@functools.cache
def library():
    """Register SG13_dev once, from plain python3 or under klayout -zz."""
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found
    python = klayout_tech() / "python"
    api = python / "pycell4klayout-api" / "source" / "python"
    for folder in (python, api):
        if not (folder / "").is_dir():
            raise KitError(f"the PCell library folder {folder} is missing from the kit")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # The kit writes its preprocessed PCell modules under one fixed name in the temp folder and deletes them
    # again, so two builds that start at once (the fault builds) can delete each other's file. Each import
    # gets a temp folder of its own.
    shared_temp = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="sukprim-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except ImportError as error:
        raise KitError(f"the {LIBRARY} PCell library could not be loaded from {python}: {error}") from error
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared_temp
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise KitError(f"importing sg13g2_pycell_lib did not register {LIBRARY}")
    return found


@functools.cache
def layers():
    """Name.purpose (and bare name for drawing) to (layer, datatype), from the kit's .lyp."""
    path = klayout_tech() / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"the layer table {path} is missing from the kit")
    table = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name] = (int(layer), int(datatype))
        if name.endswith(".drawing"):
            table[name.split(".")[0]] = (int(layer), int(datatype))
    return table


@functools.cache
def rules():
    """Design rules in um, keyed as in the kit's DRC deck (M1_b, Cnt_a, ...)."""
    path = klayout_tech() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise KitError(f"the rule table {path} is missing from the kit")
    return json.loads(path.read_text())["drc_rules"]


@functools.cache
def device_limits():
    """PCell parameter limits (nmos_minW, cmim_minLW, ...) from the PCell library's tech file."""
    path = klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"the PCell tech file {path} is missing from the kit")
    return json.loads(path.read_text())["techParams"]


def si(text):
    """'1.5m', '0.15u' or '40p', as the PCell tech file writes them, as a plain number."""
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = str(text).strip()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def si_um(text):
    """A length from the PCell tech file ('0.15u', '10m') in um."""
    return si(text) * 1e6


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = TECHNOLOGY
    library()
    return layout


def layer(layout, name):
    """Layer index in layout for 'Metal1' or 'Metal1.pin'."""
    number, datatype = layers()[name]
    return layout.layer(number, datatype)


def pcell(layout, name, **params):
    """A variant of an SG13_dev PCell; parameters are given as strings, as the library expects."""
    library()
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell named {name}")
    return cell


def um(value):
    """A length in um as a PCell parameter string."""
    return f"{round(value, 4):g}u"

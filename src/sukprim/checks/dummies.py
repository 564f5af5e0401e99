"""Dummies: the device at each end of every row of an array is a dummy, a device with all its terminals
on one net.

The devices come from their markers (MOS channels and rppd resistors), and their nets are traced through
the conductor stack, so the check needs no labels, which a block's sub-cells no longer carry. Devices
of one kind whose markers overlap in y form a row.
"""

from dataclasses import dataclass

import klayout.db as db

from . import CheckError, Result, devices, run, where

KINDS = (devices.MOS, devices.RPPD)
HEADS = 2


@dataclass
class Device:
    kind: str
    box: db.Box           # the marker's bounding box
    nets: dict            # net identity -> name, over all terminals

    def dummy(self):
        return len(self.nets) == 1

    def describe(self):
        return f"{self.kind} at {where(self.box.center())} on {', '.join(sorted(self.nets.values()))}"


@dataclass
class Row:
    kind: str
    bottom: int
    top: int
    members: list

    def ends(self):
        """Devices at the least and at the greatest centre x, as (side, [Device])."""
        xs = [device.box.center().x for device in self.members]
        return [(side, [device for device in self.members if device.box.center().x == x])
                for side, x in (("left", min(xs)), ("right", max(xs)))]


def devices_of(layout, cell):
    markers = devices.markers(layout, cell, KINDS)
    nets = devices.Nets(layout, cell, KINDS)
    conductors = devices.terminal_conductors(layout, cell, markers, KINDS)
    found = []
    for kind in KINDS:
        for marker in markers[kind.name].each():
            # a resistor with one head left would read as shorted
            if kind is devices.RPPD:
                (conductor, side, heads), = devices.terminal_pieces(kind, marker, conductors)
                count = heads.count()
                if count != HEADS:
                    noun = "head" if count == 1 else "heads"
                    raise CheckError(f"rppd at {where(marker.bbox().center())} has {count} {conductor} {noun} "
                                     f"{side} it, not {HEADS}")
            found.append(Device(kind.name, marker.bbox(), devices.terminal_nets(kind, marker, conductors, nets)))
    return found


def rows_of(found):
    """Rows sorted from the bottom; devices of one kind join a row when their markers overlap it in y."""
    rows = []
    for kind in KINDS:
        current = None
        members = sorted((device for device in found if device.kind == kind.name),
                         key=lambda device: (device.box.bottom, device.box.top))
        for device in members:
            if current is not None and device.box.bottom < current.top:
                current.top = max(current.top, device.box.top)
                current.members.append(device)
                continue
            current = Row(kind.name, device.box.bottom, device.box.top, [device])
            rows.append(current)
    return sorted(rows, key=lambda row: (row.bottom, row.top, row.kind))


def check(layout, cell):
    rows = rows_of(devices_of(layout, cell))
    lines = []
    ok = True
    for number, row in enumerate(rows, 1):
        count = len(row.members)
        name = (f"row {number} ({row.kind}, y {row.bottom / 1000:.3f} to {row.top / 1000:.3f} um, "
                f"{count} {'device' if count == 1 else 'devices'})")
        missing = [(side, device) for side, end in row.ends() for device in end if not device.dummy()]
        if not missing:
            lines.append(f"{name}: dummies at both ends")
        for side, device in missing:
            ok = False
            lines.append(f"{name}, {side} end: no dummy, {device.describe()}")
    return Result(ok=ok, lines=lines)


if __name__ == "__main__":
    run("dummies", check)

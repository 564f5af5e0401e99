"""Small layouts for the layout-check tests, built from the shape lists in tests/cases/checks.

A list holds one shape a line, coordinates in um, '#' to the end of a line is a comment:

    cell NAME                        name of the top cell (default: case)
    box LAYER X1 Y1 X2 Y2
    array LAYER X1 Y1 X2 Y2 COLUMNS ROWS PITCH_X PITCH_Y    the box repeated
    polygon LAYER X1 Y1 X2 Y2 X3 Y3 ...
    text LAYER STRING X Y

gds_of_test_cell writes one of the project's test cells to a GDS file, for the checks' real-cell cases.
"""

from pathlib import Path

import klayout.db as db

from sukprim import pdk, testcells

CASES = Path(__file__).resolve().parent / "cases" / "checks"


def nm(text):
    return int(round(float(text) * 1000))


def gds_of_test_cell(name, folder):
    """GDS file folder/NAME.gds of the test cell NAME as sukprim.testcells draws it; returns its path."""
    layout, _ = testcells.build(name)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def build(name, folder):
    """GDS file in folder from the shape list tests/cases/checks/NAME.shapes, or from a shape list at
    the path name; returns its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell_name = "case"
    shapes = []
    source = name if isinstance(name, Path) else CASES / f"{name}.shapes"
    for number, line in enumerate(source.read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            kind, *rest = fields
            if kind == "cell" and len(rest) == 1:
                cell_name = rest[0]
                continue
            layer = pdk.layers()[rest[0]]
            if kind == "box" and len(rest) == 5:
                x1, y1, x2, y2 = (nm(value) for value in rest[1:])
                shapes.append((layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
            elif kind == "array" and len(rest) == 9:
                x1, y1, x2, y2 = (nm(value) for value in rest[1:5])
                columns, rows = int(rest[5]), int(rest[6])
                pitch_x, pitch_y = nm(rest[7]), nm(rest[8])
                for column in range(columns):
                    for row in range(rows):
                        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
                        shapes.append((layer, box.moved(column * pitch_x, row * pitch_y)))
            elif kind == "polygon" and len(rest) >= 7 and len(rest) % 2:
                values = [nm(value) for value in rest[1:]]
                shapes.append((layer, db.Polygon([db.Point(x, y) for x, y in zip(values[::2], values[1::2])])))
            elif kind == "text" and len(rest) == 4:
                shapes.append((layer, db.Text(rest[1], db.Trans(nm(rest[2]), nm(rest[3])))))
            else:
                raise ValueError(kind)
        except (KeyError, ValueError, IndexError) as error:
            raise ValueError(f"{source}:{number}: can't read {line.strip()!r} ({error})") from error
    cell = layout.create_cell(cell_name)
    for (number, datatype), shape in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(shape)
    path = Path(folder) / f"{source.stem}.gds"
    layout.write(str(path))
    return path

"""Over-the-cell wiring of a block: every pin rises on a via stack to Metal4, runs straight up or down on
Metal4 to its net's Metal5 trunk, and the trunk joins the pins of the net. The primitives draw nothing
above Metal4 but the resistor array's port pads, so the two top layers are free for this.

A landing is searched along the pin's own metal, nearest the trunk first, until the stack and the Metal4
run keep their space from everything drawn on the way; a pin with no such place is refused."""

import klayout.db as db

from . import draw, pdk

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5")}
SPACE = 300               # to every shape of another net, on every metal and cut layer
STEP = 250                # between landing candidates along a pin
WIDTH = 380               # Metal4 runs and Metal5 trunks, under the kit's wide-metal spacing width
DOGLEG_PINS = 8           # nearest candidates of a pin that may take a dogleg
DOGLEG_STEPS = 80         # STEPs either side
NARROW = 2000             # pins narrower than this, and twice as tall, are kept clear of other runs


class RouteError(ValueError):
    pass


def stack_shapes(x, y, low, high):
    """(layer, box) of the cuts and pads that draw.via draws from Metal<low> up to Metal<high> at (x, y)."""
    if (low, high) not in _STACKS:
        layout = pdk.new_layout()
        cell = layout.create_cell("stack")
        for level_index in range(low, high):
            draw.via(cell, f"Via{level_index}", 0, 0)
        _STACKS[(low, high)] = [(name, shape.box) for name in METALS + tuple(VIAS)
                                for shape in cell.shapes(pdk.layer(layout, name)).each()]
    return [(name, box.moved(db.Vector(x, y))) for name, box in _STACKS[(low, high)]]


_STACKS = {}


def level(metal):
    return METALS.index(metal) + 1


class Router:
    """Pins by net, trunks in a band of Metal5 tracks, and the shapes drawn so far by net."""

    def __init__(self, cell):
        self.cell = cell
        layout = cell.layout()
        self.fixed = {name: db.Region(cell.begin_shapes_rec(pdk.layer(layout, name))).merged()
                      for name in METALS + tuple(VIAS)}
        self.drawn = {name: [] for name in METALS + tuple(VIAS)}

        # connectivity of what is drawn, on a flat copy so that every net sits in the top frame; a landing
        # may touch its pin's own net on any layer
        names = METALS[:4] + ("Via1", "Via2", "Via3")
        self.flat = db.Layout()
        flat_cell = self.flat.create_cell("flat")
        indexes = {}
        for name in names:
            indexes[name] = self.flat.layer(layout.get_info(pdk.layer(layout, name)))
            flat_cell.shapes(indexes[name]).insert(self.fixed[name])
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, flat_cell, []))
        self.layers = {name: self.netlist.make_layer(indexes[name], name) for name in names}
        for name in METALS[:4]:
            self.netlist.connect(self.layers[name])
        for cut, (lower, upper) in list(VIAS.items())[:3]:
            self.netlist.connect(self.layers[cut])
            self.netlist.connect(self.layers[lower], self.layers[cut])
            self.netlist.connect(self.layers[cut], self.layers[upper])
        self.netlist.extract_netlist()
        self.trunk_y = {}
        self.widths = {}
        self.landings = {}
        self.reserved = []

    def reserve(self, net, region):
        """Keep the Metal4 runs of other nets off a tall, narrow pin such as an npn array's spine, which a
        run along it would wall in from above."""
        box = region.bbox()
        if box.width() < NARROW and box.height() > 2 * NARROW:
            self.reserved.append((net, box.enlarged(SPACE, 0)))

    def trunk(self, net, y, width=WIDTH):
        self.trunk_y[net] = y
        self.widths[net] = width

    def blocked(self, name, box, net, own):
        """True if box would break a spacing on layer name: a shape of another net within SPACE, a shape of
        net within SPACE that it does not touch (a notch), or any cut that it does not sit on exactly.
        own is the pin's net as drawn in the blocks."""
        probe = box.enlarged(SPACE - 1, SPACE - 1)
        near = self.fixed[name].interacting(db.Region(probe))
        if name in VIAS:
            if any(polygon.bbox() != box for polygon in near.each()):
                return True
            return any(shape != box and shape.touches(probe) for _, shape in self.drawn[name])
        if not near.is_empty():
            same = near.interacting(own) if own is not None else db.Region()
            if not (near - same).is_empty() or not same.not_interacting(db.Region(box)).is_empty():
                return True
        for other, shape in self.drawn[name]:
            if shape.touches(probe) and (other != net or not shape.touches(box)):
                return True
        if name == "Metal5":
            # every other net's track, over its whole possible length
            for other, y in self.trunk_y.items():
                low, high = draw.span(y, y, self.widths[other])
                if other != net and probe.bottom < high and probe.top > low:
                    return True
        return False

    def draw_shape(self, name, box, net):
        draw.rect_box(self.cell, name, box)
        self.drawn[name].append((net, box))

    def pin(self, net, metal, region):
        """Land one pin of net, whose metal (layer name) is the merged region; returns the landing point."""
        if net not in self.trunk_y:
            raise RouteError(f"net {net} has no trunk")
        target = self.trunk_y[net]
        width = self.widths[net]
        low = level(metal)
        bbox = region.bbox()
        prefer_x = draw.centre(bbox).x
        inside = next(region.each()).decompose_trapezoids()[0].bbox().center()
        probe = self.netlist.probe_net(self.layers[metal], inside)
        if probe is None:
            raise RouteError(f"pin of {net} on {metal} at {bbox} is on no drawn net")
        own = {name: self.netlist.shapes_of_net(probe, layer, True) for name, layer in self.layers.items()}

        candidates = []
        for polygon in region.each():
            for part in polygon.decompose_trapezoids():
                box = part.bbox()
                if box.width() >= box.height():
                    y = draw.centre(box).y
                    candidates += [db.Point(x, y) for x in range(draw.snap_up(box.left), box.right + 1, STEP)]
                else:
                    x = draw.centre(box).x
                    candidates += [db.Point(x, y) for y in range(draw.snap_up(box.bottom), box.top + 1, STEP)]
        # the pin's own cuts to the next metal, where a stack may sit on the cut that is there
        if low < 4:
            cuts = self.fixed[f"Via{low}"].interacting(region)
            candidates += [draw.centre(polygon.bbox()) for polygon in cuts.each()]
        candidates.sort(key=lambda point: (abs(point.y - target), abs(point.x - prefer_x)))

        # a wide net's run narrows to WIDTH where the wide one does not fit, such as between npn spines
        for run_width in dict.fromkeys((width, WIDTH)):
            for point in candidates:
                shapes = stack_shapes(point.x, point.y, low, 4) if low < 4 else []
                if self.place(net, point, point.x, shapes, own, width, target, run_width):
                    return point

        # a dogleg on Metal5 at the pin, for a pin with another net's pad in its way
        for point in [point for point in candidates if abs(point.y - target) > width + SPACE][:DOGLEG_PINS]:
            for step in sorted(range(-DOGLEG_STEPS, DOGLEG_STEPS + 1), key=abs):
                x = point.x + step * STEP
                if abs(x - point.x) < width + WIDTH + SPACE:
                    continue
                shapes = stack_shapes(point.x, point.y, low, 5) + stack_shapes(x, point.y, 4, 5)
                shapes.append(("Metal5", draw.centred(min(point.x, x), point.y, width)
                               + draw.centred(max(point.x, x), point.y, width)))
                if self.place(net, point, x, shapes, own, width, target):
                    return point
        raise RouteError(f"no landing for a pin of {net} on {metal} at {bbox}")

    def place(self, net, point, x, shapes, own, width, target, run_width=None):
        """Draw shapes and the Metal4 run at x from the pin's height to the trunk, if nothing is in the way. A pin
        under its own trunk rises straight into it. The run is as wide as the trunk unless run_width is given."""
        run_width = run_width or width
        if abs(point.y - target) <= (width - WIDTH) // 2:
            if x != point.x:
                return False
            shapes = shapes + [(name, box) for name, box in stack_shapes(x, point.y, 4, 5) if name != "Metal5"]
        else:
            run = draw.centred(x, min(point.y, target), run_width) + draw.centred(x, max(point.y, target), run_width)
            shapes = shapes + [("Metal4", run)] + [(name, box) for name, box in stack_shapes(x, target, 4, 5)
                                                   if name != "Metal5"]
        if any(self.blocked(name, box, net, own.get(name)) for name, box in shapes):
            return False
        metal4 = [box for name, box in shapes if name == "Metal4"]
        if any(other != net and any(piece.overlaps(box) for piece in metal4) for other, box in self.reserved):
            return False
        for name, box in shapes:
            self.draw_shape(name, box, net)
        self.landings.setdefault(net, []).append(db.Point(x, target))
        return True

    def finish(self):
        """Draw every trunk across its landings; returns the trunk boxes by net."""
        boxes = {}
        for net, points in self.landings.items():
            y = self.trunk_y[net]
            width = self.widths[net]
            box = (draw.centred(min(point.x for point in points), y, width)
                   + draw.centred(max(point.x for point in points), y, width))
            for name, shapes in self.drawn.items():
                if name == "Metal5" and any(other != net and shape.touches(box.enlarged(SPACE - 1, SPACE - 1))
                                            for other, shape in shapes):
                    raise RouteError(f"trunk of {net} runs into another trunk")
            self.draw_shape("Metal5", box, net)
            boxes[net] = box
        return boxes

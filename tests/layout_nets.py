"""Nets of a drawn layout through a stack of conductors, named by the port labels."""

import klayout.db as db

from sukprim import pdk


def extract(layout, cell, stack, labelled):
    """LayoutToNetlist over stack (layer names from the bottom, each joined to the next) with the
    text layers of the metals in labelled; returns it and the layers by name."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(pdk.layer(layout, name), name) for name in stack}
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[stack[-1]])
    for metal in labelled:
        label = l2n.make_text_layer(pdk.layer(layout, f"{metal}.text"), f"{metal}_text")
        l2n.connect(layers[metal], label)
    l2n.extract_netlist()
    return l2n, layers


def net_at(l2n, layer, point, dbu):
    """Name of the net on layer at point (database units), or None."""
    net = l2n.probe_net(layer, db.DPoint(point.x * dbu, point.y * dbu))
    return net.name if net is not None else None

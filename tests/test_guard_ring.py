import pytest
import klayout.db as db

from sukprim import guard_ring, pdk


def ring(kind="p", width_um=None):
    layout = pdk.new_layout()
    cell = layout.create_cell("ring")
    outer = guard_ring.guard_ring(cell, db.Box(0, 0, 8000, 5000), kind, width_um)
    return layout, cell, outer


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(pdk.layer(layout, name))).merged()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed_and_contacted(kind):
    layout, cell, outer = ring(kind)
    for name in ("Activ", "Metal1"):
        shapes = list(region(layout, cell, name).each())
        assert len(shapes) == 1 and shapes[0].holes() == 1
    contacts = region(layout, cell, "Cont")
    inner = db.Box(0, 0, 8000, 5000)
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom), db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        assert (contacts & db.Region(side)).count() >= 5


def test_kinds():
    layout, cell, outer = ring("p")
    assert not region(layout, cell, "pSD").is_empty() and region(layout, cell, "NWell").is_empty()
    layout, cell, outer = ring("n")
    assert region(layout, cell, "pSD").is_empty()
    well = region(layout, cell, "NWell")
    assert well.bbox().contains(outer.p1) and well.bbox().contains(outer.p2)
    assert (db.Region(db.Box(0, 0, 8000, 5000)) - well).is_empty()


def test_width_bounds():
    smallest = guard_ring.minimum_width() / 1000
    ring("p", smallest)
    with pytest.raises(ValueError, match="width_um"):
        ring("p", smallest - 0.005)
    with pytest.raises(ValueError, match="width_um"):
        ring("p", 0.782)
    with pytest.raises(ValueError, match="kind"):
        ring("x")

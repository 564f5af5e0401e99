import klayout.db as db
import pytest

from sukprim import draw, pdk, route


def layout_with(shapes):
    layout = pdk.new_layout()
    cell = layout.create_cell("dut")
    for name, box in shapes:
        draw.rect_box(cell, name, box)
    return layout, cell


def test_pin_without_trunk_is_refused():
    _, cell = layout_with([("Metal2", db.Box(0, 0, 5000, 400))])
    router = route.Router(cell)
    with pytest.raises(route.RouteError, match="no trunk"):
        router.pin("A", "Metal2", db.Region(db.Box(0, 0, 5000, 400)))


def test_pin_on_no_metal_is_refused():
    _, cell = layout_with([("Metal2", db.Box(0, 0, 5000, 400))])
    router = route.Router(cell)
    router.trunk("A", 20000)
    with pytest.raises(route.RouteError, match="no drawn net"):
        router.pin("A", "Metal2", db.Region(db.Box(0, 10000, 5000, 10400)))


def test_two_pins_join_on_one_trunk():
    rails = [db.Box(0, 0, 5000, 400), db.Box(30000, 0, 35000, 400)]
    layout, cell = layout_with([("Metal2", box) for box in rails])
    router = route.Router(cell)
    router.trunk("A", 20000)
    points = [router.pin("A", "Metal2", db.Region(box)) for box in rails]
    trunks = router.finish()
    assert trunks["A"].bottom < 20000 < trunks["A"].top
    assert trunks["A"].left <= min(p.x for p in points) and trunks["A"].right >= max(p.x for p in points)
    runs = [box for net, box in router.drawn["Metal4"] if net == "A" and box.height() > 10000]
    assert len(runs) == 2


def test_pin_walled_in_by_another_net_is_refused():
    # Metal3 of another net over the whole rail, and Metal4 over every place a dogleg could go
    rail = db.Box(0, 0, 2000, 400)
    layout, cell = layout_with([("Metal2", rail), ("Metal3", db.Box(-1000, -1000, 3000, 1400))])
    router = route.Router(cell)
    router.trunk("A", 20000)
    with pytest.raises(route.RouteError, match="no landing"):
        router.pin("A", "Metal2", db.Region(rail))


@pytest.mark.parametrize("gap, blocked", [(route.SPACE, False), (route.SPACE - 5, True)])
def test_space_to_another_net(gap, blocked):
    layout, cell = layout_with([("Metal4", db.Box(0, 0, 400, 4000))])
    router = route.Router(cell)
    probe = db.Box(400 + gap, 0, 800 + gap, 4000)
    assert router.blocked("Metal4", probe, "A", None) is blocked


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_drawn_shapes_of_either_net_keep_their_space(first, second):
    layout, cell = layout_with([])
    router = route.Router(cell)
    router.drawn["Metal4"].append((first, db.Box(0, 0, 400, 4000)))
    assert router.blocked("Metal4", db.Box(600, 0, 1000, 4000), second, None)
    assert not router.blocked("Metal4", db.Box(700, 0, 1100, 4000), second, None)


def test_notch_within_one_net_is_blocked():
    layout, cell = layout_with([])
    router = route.Router(cell)
    router.drawn["Metal4"].append(("A", db.Box(0, 0, 400, 4000)))
    assert router.blocked("Metal4", db.Box(500, 0, 900, 4000), "A", None)
    assert not router.blocked("Metal4", db.Box(400, 0, 800, 4000), "A", None)


def test_cut_may_only_sit_exactly_on_a_cut():
    cut = db.Box(0, 0, 190, 190)
    layout, cell = layout_with([("Via2", cut)])
    router = route.Router(cell)
    assert not router.blocked("Via2", cut, "A", None)
    assert router.blocked("Via2", cut.moved(db.Vector(100, 0)), "A", None)


@pytest.mark.parametrize("pitch, run_width", [(3000, 1000), (900, route.WIDTH)])
def test_wide_net_runs_narrow_between_spines(pitch, run_width):
    # spines of other nets on either side of A's, as in an npn array; A's trunk is 1000 wide
    spines = {"A": db.Box(0, 0, 500, 20000), "B": db.Box(-pitch, 0, 500 - pitch, 20000),
              "C": db.Box(pitch, 0, 500 + pitch, 20000)}
    layout, cell = layout_with([("Metal2", box) for box in spines.values()])
    router = route.Router(cell)
    for net, box in spines.items():
        router.trunk(net, 30000 + 3000 * "ABC".index(net), 1000 if net == "A" else route.WIDTH)
        router.reserve(net, db.Region(box))
    router.pin("A", "Metal2", db.Region(spines["A"]))
    runs = [box for net, box in router.drawn["Metal4"] if net == "A" and box.height() > 5000]
    assert [box.width() for box in runs] == [run_width]

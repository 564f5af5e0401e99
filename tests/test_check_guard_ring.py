import pytest

import shapes
from sukprim import checks, npnarray, pdk, resarray
from sukprim.checks import guard_ring

RINGED = ["guard_ring_p", "guard_ring_n", "mirror_cc_n4", "mirror_cc_p8", "mirror_cc_n2x6", "pair_cc_n4", "pair_cc_p8",
          "npn_array_1x8", "npn_array_4x32", "npn_array_25x200", "res_array_2x4", "res_array_bandgap"]


def run(name, folder, capsys, *options):
    path = shapes.build(name, folder)
    status = checks.main("guard_ring", guard_ring.check, [str(path), *options])
    return status, capsys.readouterr().out


def farthest_um(output):
    line = next(line for line in output.splitlines() if "farthest point" in line)
    return float(line.split(": ")[1].split(" um")[0]), line


def test_closed_ring_passes(tmp_path, capsys):
    status, output = run("gr_pass", tmp_path, capsys)
    assert status == checks.PASS, output
    assert "ptap ring" in output and "tied to VSS" in output
    # contact bars 0.5 um apart: the farthest point lies half way between two
    assert farthest_um(output)[0] == pytest.approx(0.25, abs=0.001)


@pytest.mark.parametrize("case, distance, status", [
    ("gr_gap_inside", 0.99, checks.PASS),
    ("gr_gap_past", 1.01, checks.VIOLATION),
])
def test_contact_reach_either_side_of_the_limit(tmp_path, capsys, case, distance, status):
    found, output = run(case, tmp_path, capsys)
    assert found == status, output
    # half the gap in the bottom row, whose middle lies at x = 3.99 or 4.01 um
    measured, line = farthest_um(output)
    assert measured == pytest.approx(distance, abs=0.001)
    assert f"({3 + distance:.3f}, " in line


@pytest.mark.parametrize("case, row", [("gr_gaps_bottom_wider", 1.75), ("gr_gaps_top_wider", 8.25)])
def test_the_wider_gap_is_reported_in_either_row(tmp_path, capsys, case, row):
    status, output = run(case, tmp_path, capsys)
    assert status == checks.PASS, output
    measured, line = farthest_um(output)
    assert measured == pytest.approx(0.9, abs=0.001)
    assert f", {row:.3f})" in line


@pytest.mark.parametrize("case, says", [
    ("gr_slit", "no closed ptap ring"),
    ("gr_ntap_round_nmos", "no closed ptap ring"),
    ("gr_device_outside", "no closed ptap ring"),
    ("gr_label_vdd", "land on VDD; all must be on VSS"),
    ("gr_unlabelled", "land on an unlabelled net"),
])
def test_faulty_rings_fail(tmp_path, capsys, case, says):
    status, output = run(case, tmp_path, capsys)
    assert status == checks.VIOLATION, output
    assert says in output


def test_pmos_needs_an_ntap_ring_on_vdd(tmp_path, capsys):
    status, output = run("gr_pmos", tmp_path, capsys)
    assert status == checks.PASS, output
    assert "ntap in NWell ring" in output and "tied to VDD" in output


def ring_blocks(output):
    """Lines printed for each ring, keyed by the ring's first line."""
    blocks = {}
    for line in output.splitlines()[1:]:
        line = line.strip()
        if line.startswith("no closed"):
            continue
        if " encloses " in line:
            header = line
            blocks[header] = []
        else:
            blocks[header].append(line)
    return blocks


def test_two_rings_each_holding_its_device_pass(tmp_path, capsys):
    status, output = run("gr_two_rings", tmp_path, capsys)
    assert status == checks.PASS, output
    blocks = ring_blocks(output)
    assert list(blocks) == [
        "ptap ring at (1.500, 1.500), 7.000 um by 7.000 um, encloses 1 of the 2 device areas outside NWell",
        "ptap ring at (11.500, 1.500), 7.000 um by 7.000 um, encloses 1 of the 2 device areas outside NWell",
    ]
    assert all(lines[-1] == "ring tied to VSS" for lines in blocks.values())


def test_device_outside_both_rings_fails_where_it_lies(tmp_path, capsys):
    status, output = run("gr_device_outside_both", tmp_path, capsys)
    assert status == checks.VIOLATION, output
    assert ("no closed ptap ring encloses 1 of the 3 device areas outside NWell, first at (5.000, 12.000)"
            in output)
    assert len(ring_blocks(output)) == 2


def test_unlabelled_second_ring_fails_and_is_named(tmp_path, capsys):
    status, output = run("gr_second_ring_unlabelled", tmp_path, capsys)
    assert status == checks.VIOLATION, output
    blocks = ring_blocks(output)
    left, right = (f"ptap ring at ({x:.3f}, 1.500), 7.000 um by 7.000 um, encloses 1 of the 2 device areas "
                   f"outside NWell" for x in (1.5, 11.5))
    assert blocks[left][-1] == "ring tied to VSS"
    assert blocks[right][-1] == "ring contacts land on an unlabelled net; all must be on VSS"


def test_ptap_ring_beside_ntap_ring_passes(tmp_path, capsys):
    status, output = run("gr_ptap_beside_ntap", tmp_path, capsys)
    assert status == checks.PASS, output
    blocks = ring_blocks(output)
    assert blocks["ntap in NWell ring 7.000 um by 7.000 um encloses all 1 device area inside NWell"][-1] == \
        "ring tied to VDD"
    assert blocks["ptap ring 7.000 um by 7.000 um encloses all 1 device area outside NWell"][-1] == \
        "ring tied to VSS"


def test_inputs_that_cannot_be_checked(tmp_path, capsys):
    assert run("gr_no_device", tmp_path, capsys)[0] == checks.CANNOT_RUN
    assert run("gr_pass", tmp_path, capsys, "--cell", "nope")[0] == checks.CANNOT_RUN
    assert checks.main("guard_ring", guard_ring.check, [str(tmp_path / "missing.gds")]) == checks.CANNOT_RUN
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert checks.main("guard_ring", guard_ring.check, [str(garbled)]) == checks.CANNOT_RUN
    assert "CANNOT RUN" in capsys.readouterr().out


def test_no_contact_layer_cannot_be_checked(tmp_path, capsys):
    path = shapes.build("gr_pass", tmp_path)
    layout, cell = checks.load(path)
    cell.shapes(layout.find_layer(*pdk.layers()["Cont"])).clear()
    layout.write(str(path))
    assert checks.main("guard_ring", guard_ring.check, [str(path)]) == checks.CANNOT_RUN
    assert "no shapes on layer Cont" in capsys.readouterr().out


def test_garbled_shape_list_is_refused(tmp_path):
    bad = tmp_path / "bad.shapes"
    bad.write_text((shapes.CASES / "gr_pass.shapes").read_text().replace("box Activ 4 4 6 6", "box Activ 4 4 six 6"))
    with pytest.raises(ValueError, match="bad.shapes:4"):
        shapes.build(bad, tmp_path)


@pytest.mark.parametrize("name", RINGED)
def test_test_cells_pass(tmp_path, name):
    result = guard_ring.check(*checks.load(shapes.gds_of_test_cell(name, tmp_path)))
    assert result.ok, result.lines


@pytest.mark.parametrize("module, name, count", [(npnarray, "npn_array_1x8", 9), (resarray, "res_array_2x4", 10)])
def test_array_without_its_ring_fails(tmp_path, monkeypatch, module, name, count):
    monkeypatch.setattr(module.guard_ring, "guard_ring", lambda cell, inner, *rest: inner)
    result = guard_ring.check(*checks.load(shapes.gds_of_test_cell(name, tmp_path)))
    assert not result.ok
    assert f"no closed ptap ring encloses the {count} device areas" in result.lines[0]

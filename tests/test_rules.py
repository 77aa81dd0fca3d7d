import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402


def um(value):
    return round(value * 1000)


def draw(path, shapes):
    """Write a one-cell GDS; shapes are (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x1, y1, x2, y2):
    return [(rules.ACTIV, x1, y1, x2, y2)]


def results(path):
    return rules.run_checks(path)[3]


# substrate ties

def test_tie_within_reach_passes(tmp_path):
    gds = draw(tmp_path / "a.gds", tie(0, 0) + nplus(5, 0, 7, 1))
    assert results(gds)["LU.b"] == []
    assert rules.main([str(gds)]) == 0


@pytest.mark.parametrize("far_edge, caught", [(19.9, False), (20.1, True)])
def test_far_end_of_nplus_just_inside_and_outside(tmp_path, far_edge, caught):
    # the tie's right edge is at x = 1; the n+ area runs from x = 3 to 1 + far_edge
    gds = draw(tmp_path / "a.gds", tie(0, 0) + nplus(3, 0, 1 + far_edge, 1))
    assert bool(results(gds)["LU.b"]) is caught


@pytest.mark.parametrize("order", ["tie left", "tie right"])
def test_every_part_of_a_long_nplus_counts(tmp_path, order):
    # near end 2 um from the tie, far end 25 um from it
    if order == "tie left":
        shapes = tie(0, 0) + nplus(3, 0, 26, 1)
    else:
        shapes = nplus(-25, 0, -2, 1) + tie(0, 0)
    found = results(draw(tmp_path / "a.gds", shapes))["LU.b"]
    assert len(found) == 1
    left, _, right, _ = found[0]
    assert right - left == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("offset, caught", [(13.7, False), (14.5, True)])
def test_diagonal_reach_is_euclidean(tmp_path, offset, caught):
    # the n+ area's far corner lies offset um right of and above the tie's corner, so
    # 19.4 um away for 13.7 and 20.5 um for 14.5; an octagon sized by 20 um reaches both
    corner = 1 + offset
    gds = draw(tmp_path / "a.gds", tie(0, 0) + nplus(corner - 1, corner - 1, corner, corner))
    assert bool(results(gds)["LU.b"]) is caught


def test_p_active_without_contact_is_no_tie(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.2, -0.2, 1.2, 1.2)] + nplus(5, 0, 7, 1)
    assert results(draw(tmp_path / "a.gds", shapes))["LU.b"]


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + [(rules.NWELL, -1, -1, 2, 2)] + nplus(5, 0, 7, 1)
    assert results(draw(tmp_path / "a.gds", shapes))["LU.b"]


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0, 42, 1) + [(rules.NWELL, 39, -1, 43, 2)]
    assert results(draw(tmp_path / "a.gds", shapes))["LU.b"] == []


# wide metal

def lines(layer, width, space, run, second_width=0.2, wide_first=True):
    """A wide line and a neighbour beside it, running together over run um."""
    wide = (layer, 0, 0, run, width)
    narrow = (layer, 0, width + space, run, width + space + second_width)
    if not wide_first:
        wide = (layer, 0, second_width + space, run, second_width + space + width)
        narrow = (layer, 0, 0, run, second_width)
    return [wide, narrow]


def wide_found(tmp_path, shapes, name):
    return results(draw(tmp_path / "w.gds", tie(-30, -30) + shapes))[name]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space, caught", [(0.21, True), (0.23, False)])
def test_metal1_wide_space(tmp_path, wide_first, space, caught):
    shapes = lines(rules.METALS["Metal1"], 0.31, space, 2.0, wide_first=wide_first)
    assert bool(wide_found(tmp_path, shapes, "wide Metal1")) is caught


@pytest.mark.parametrize("width, caught", [(0.29, False), (0.32, True)])
def test_metal1_width_threshold(tmp_path, width, caught):
    shapes = lines(rules.METALS["Metal1"], width, 0.2, 2.0)
    assert bool(wide_found(tmp_path, shapes, "wide Metal1")) is caught


@pytest.mark.parametrize("run, caught", [(0.9, False), (1.1, True)])
def test_metal1_run_threshold(tmp_path, run, caught):
    shapes = lines(rules.METALS["Metal1"], 0.5, 0.2, run)
    assert bool(wide_found(tmp_path, shapes, "wide Metal1")) is caught


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, caught", [(0.23, True), (0.25, False)])
def test_upper_metal_wide_space(tmp_path, layer, space, caught):
    shapes = lines(rules.METALS[layer], 0.40, space, 2.0)
    assert bool(wide_found(tmp_path, shapes, f"wide {layer}")) is caught


def test_upper_metal_width_threshold(tmp_path):
    shapes = lines(rules.METALS["Metal2"], 0.38, 0.23, 2.0)
    assert wide_found(tmp_path, shapes, "wide Metal2") == []


@pytest.mark.parametrize("space, run, caught", [(0.55, 11, True), (0.65, 11, False), (0.55, 9, False)])
def test_very_wide_space(tmp_path, space, run, caught):
    shapes = lines(rules.METALS["Metal3"], 11.0, space, run)
    assert bool(wide_found(tmp_path, shapes, "wide Metal3 10um")) is caught


@pytest.mark.parametrize("space, run, caught", [(4.9, 60, True), (5.1, 60, False), (4.9, 40, False)])
def test_topmetal2_space(tmp_path, space, run, caught):
    shapes = lines(rules.METALS["TopMetal2"], 6.0, space, run, second_width=2.0)
    assert bool(wide_found(tmp_path, shapes, "wide TopMetal2")) is caught


def test_clean_layout_passes_every_rule(tmp_path):
    shapes = tie(0, 0) + nplus(4, 0, 8, 2) + lines(rules.METALS["Metal1"], 1.0, 0.25, 5.0)
    gds = draw(tmp_path / "c.gds", shapes)
    assert all(found == [] for found in results(gds).values())
    assert rules.main([str(gds)]) == 0


def test_violation_sets_exit_status(tmp_path, capsys):
    gds = draw(tmp_path / "v.gds", tie(0, 0) + nplus(3, 0, 30, 1))
    assert rules.main([str(gds)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "rules: FAIL LU.b"


# inputs that must fail

def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "g.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file at all" * 10)
    assert rules.main([str(path)]) == 2


def test_truncated_file_fails(tmp_path):
    whole = draw(tmp_path / "t.gds", tie(0, 0) + nplus(3, 0, 5, 1)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert rules.main([str(path)]) == 2


def test_empty_cell_fails(tmp_path):
    assert rules.main([str(draw(tmp_path / "e.gds", []))]) == 2


def test_unknown_cell_fails(tmp_path):
    gds = draw(tmp_path / "n.gds", tie(0, 0))
    assert rules.main([str(gds), "--cell", "nothere"]) == 2

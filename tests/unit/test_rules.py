# ----------------------------------------------------------------------------
# test_rules.py   LU.b and wide-metal spacing on drawn layouts
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from twlayout import rules

ROOT = Path(__file__).resolve().parents[2]

# substrate tie at the origin and one Metal1 line far from everything
TIE = (0, 0, 1, 1)
BASE = {
    "activ":  [TIE],
    "psd":    [TIE],
    "metal1": [(-100, -100, -90, -99.8)],
}


# ---------------------------------------------------------------- helpers

def draw(tmp_path, extra=None, top="tw_core", name="core.gds"):
    """A GDS holding the base shapes and extra, both as layer -> boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    groups = dict((key, list(value)) for key, value in BASE.items())
    for key, boxes in (extra or {}).items():
        groups.setdefault(key, []).extend(boxes)
    for key, boxes in groups.items():
        index = layout.layer(*rules.LAYERS[key])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(path, *options):
    return rules.main([str(path), *options])


def counts(capsys):
    text = capsys.readouterr().out
    result = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        result[name] = int(value)
    return result


def nplus(x, y, width=1.0, height=1.0):
    """An N+ active box with its upper right corner, its far end from the tie, at x, y."""
    return {"activ": [(x - width, y - height, x, y)]}


def merge(*groups):
    result = {}
    for group in groups:
        for key, boxes in group.items():
            result.setdefault(key, []).extend(boxes)
    return result


def pair(layer, width, space, run, length=20.0, narrow=0.2, x=0.0, y=20.0):
    """A wide line of width and length, and a narrow one at space beside it over run."""
    return {layer: [(x, y, x + length, y + width),
                    (x + 1, y + width + space, x + 1 + run, y + width + space + narrow)]}


# ---------------------------------------------------------------- whole layouts

def test_clean_layout_passes(tmp_path, capsys):
    extra = merge(nplus(4, 1), pair("metal1", 0.35, 0.23, 5.0), pair("metal2", 0.4, 0.25, 5.0))
    assert run(draw(tmp_path, extra)) == 0
    assert counts(capsys) == {
        "lu_b_violations": 0,
        "metal1_wide_space_violations": 0,
        "metal2_wide_space_violations": 0,
        "metal3_wide_space_violations": 0,
        "metal4_wide_space_violations": 0,
        "metal5_wide_space_violations": 0,
        "topmetal2_wide_space_violations": 0,
        "metal_wide_space_violations": 0,
    }


def test_one_lu_b_violation_alone(tmp_path, capsys):
    extra = merge(nplus(4, 1), nplus(31, 1), pair("metal1", 0.35, 0.23, 5.0))
    assert run(draw(tmp_path, extra)) == 1
    result = counts(capsys)
    assert result["lu_b_violations"] == 1
    assert result["metal_wide_space_violations"] == 0


def test_one_metal1_violation_alone(tmp_path, capsys):
    extra = merge(nplus(4, 1), pair("metal1", 0.35, 0.21, 5.0))
    assert run(draw(tmp_path, extra)) == 1
    result = counts(capsys)
    assert result["lu_b_violations"] == 0
    assert result["metal1_wide_space_violations"] == 1
    assert result["metal_wide_space_violations"] == 1
    assert sum(value for name, value in result.items() if name.startswith(("metal2", "metal3", "metal4", "metal5", "topmetal2"))) == 0


def test_violations_are_counted_one_by_one(tmp_path, capsys):
    extra = merge(nplus(31, 1), nplus(-29, 1), nplus(1, 31),
                  pair("metal1", 0.35, 0.21, 5.0, y=20),
                  pair("metal1", 0.35, 0.21, 5.0, y=30),
                  pair("metal1", 0.35, 0.21, 5.0, y=40))
    assert run(draw(tmp_path, extra)) == 1
    result = counts(capsys)
    assert result["lu_b_violations"] == 3
    assert result["metal1_wide_space_violations"] == 3
    assert result["metal_wide_space_violations"] == 3


# ---------------------------------------------------------------- LU.b

def lu_b_count(tmp_path, capsys, extra):
    code = run(draw(tmp_path, extra))
    result = counts(capsys)
    assert code == (1 if any(result.values()) else 0)
    return result["lu_b_violations"]


@pytest.mark.parametrize("gap, expected", [(19.9, 0), (20.0, 0), (20.1, 1), (10.1, 0), (40.1, 1)])
def test_lu_b_limit_along_an_axis(tmp_path, capsys, gap, expected):
    assert lu_b_count(tmp_path, capsys, nplus(1 + gap, 1)) == expected


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (14.3, 1)])
def test_lu_b_limit_across_a_corner(tmp_path, capsys, offset, expected):
    # 19.80 um and 20.22 um from the tie's corner, both inside a square reach
    assert lu_b_count(tmp_path, capsys, nplus(1 + offset, 1 + offset)) == expected


def test_lu_b_every_part_of_a_strip(tmp_path, capsys):
    assert lu_b_count(tmp_path, capsys, nplus(43, 1, width=40)) == 1
    assert lu_b_count(tmp_path, capsys, nplus(21, 1, width=18)) == 0


def test_lu_b_ignores_n_plus_in_nwell(tmp_path, capsys):
    extra = merge(nplus(41, 1), {"nwell": [(38, -2, 44, 4)]})
    assert lu_b_count(tmp_path, capsys, extra) == 0


def test_lu_b_ignores_n_plus_under_nsd_block(tmp_path, capsys):
    extra = merge(nplus(41, 1), {"nsd_block": [(39, -1, 42, 2)]})
    assert lu_b_count(tmp_path, capsys, extra) == 0


def test_lu_b_counts_n_plus_under_pwell_drawing_in_nwell(tmp_path, capsys):
    extra = merge(nplus(41, 1), {"nwell": [(38, -2, 44, 4)], "pwell": [(39, -1, 42, 2)]})
    assert lu_b_count(tmp_path, capsys, extra) == 1


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path, capsys):
    far = {"activ": [(40, 0, 41, 1), (50, 0, 51, 1)], "psd": [(49, -1, 52, 2)],
           "nwell": [(48, -2, 53, 3)]}
    assert lu_b_count(tmp_path, capsys, far) == 1


def test_lu_b_p_plus_outside_nwell_is_a_tie(tmp_path, capsys):
    far = {"activ": [(40, 0, 41, 1), (50, 0, 51, 1)], "psd": [(49, -1, 52, 2)]}
    assert lu_b_count(tmp_path, capsys, far) == 0


@pytest.mark.parametrize("inner, expected", [(38.0, 0), (44.0, 1)])
def test_lu_b_inside_a_guard_ring(tmp_path, capsys, inner, expected):
    # N+ of 1 um at the centre, which lies inner / 2 from the ring
    left, right = 100 - inner / 2, 100 + inner / 2
    ring = [(left - 1, left - 1, right + 1, left), (left - 1, right, right + 1, right + 1),
            (left - 1, left, left, right), (right, left, right + 1, right)]
    extra = {"activ": ring + [(99.5, 99.5, 100.5, 100.5)], "psd": ring}
    assert lu_b_count(tmp_path, capsys, extra) == expected


def test_lu_b_without_any_tie_fails(tmp_path, capsys):
    layout = draw(tmp_path, nplus(4, 1))
    # the base tie becomes N+ when its pSD is gone
    stripped = db.Layout()
    stripped.read(str(layout))
    stripped.clear_layer(stripped.find_layer(*rules.LAYERS["psd"]))
    stripped.write(str(layout))
    assert run(layout) == 1
    captured = capsys.readouterr()
    assert "lu_b_violations = 2" in captured.out.splitlines()
    assert "no substrate tie" in captured.err


# ---------------------------------------------------------------- wide-metal spacing

def space_count(tmp_path, capsys, extra, layer):
    run(draw(tmp_path, merge(nplus(4, 1), extra)))
    result = counts(capsys)
    assert result["metal_wide_space_violations"] == sum(
        value for name, value in result.items() if name.endswith("_wide_space_violations")
        and name != "metal_wide_space_violations")
    return result[f"{layer}_wide_space_violations"]


@pytest.mark.parametrize("width, space, run_length, expected", [
    (0.35, 0.21, 5.0, 1),
    (0.35, 0.23, 5.0, 0),
    (0.35, 0.21, 0.9, 0),
    (0.35, 0.21, 1.1, 1),
    (0.35, 0.21, 1.0, 0),
    (0.30, 0.21, 5.0, 0),
    (0.29, 0.21, 5.0, 0),
    (0.31, 0.21, 5.0, 1),
])
def test_metal1_wide_space(tmp_path, capsys, width, space, run_length, expected):
    assert space_count(tmp_path, capsys, pair("metal1", width, space, run_length), "metal1") == expected


@pytest.mark.parametrize("width, space, run_length, expected", [
    (10.5, 0.50, 10.5, 1),
    (10.5, 0.61, 10.5, 0),
    (10.5, 0.50, 9.5, 0),
    (9.5, 0.50, 10.5, 0),
])
def test_metal1_very_wide_space(tmp_path, capsys, width, space, run_length, expected):
    assert space_count(tmp_path, capsys, pair("metal1", width, space, run_length), "metal1") == expected


@pytest.mark.parametrize("layer", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("width, space, run_length, expected", [
    (0.40, 0.23, 5.0, 1),
    (0.40, 0.25, 5.0, 0),
    (0.38, 0.23, 5.0, 0),
    (0.40, 0.23, 0.9, 0),
    (0.40, 0.23, 1.1, 1),
    (10.5, 0.50, 10.5, 1),
    (10.5, 0.50, 9.5, 0),
])
def test_upper_metal_wide_space(tmp_path, capsys, layer, width, space, run_length, expected):
    assert space_count(tmp_path, capsys, pair(layer, width, space, run_length), layer) == expected


def test_metal1_limits_apply_to_metal1_alone(tmp_path, capsys):
    # 0.35 um is wide on Metal1 only, and 0.23 um is short of the 0.24 um of Metal2
    assert space_count(tmp_path, capsys, pair("metal1", 0.35, 0.23, 5.0), "metal1") == 0
    assert space_count(tmp_path, capsys, pair("metal2", 0.35, 0.21, 5.0), "metal2") == 0


@pytest.mark.parametrize("width, space, run_length, expected", [
    (5.5, 4.9, 51.0, 1),
    (5.5, 5.1, 51.0, 0),
    (5.5, 4.9, 49.0, 0),
    (4.9, 4.9, 51.0, 0),
])
def test_topmetal2_wide_space(tmp_path, capsys, width, space, run_length, expected):
    extra = pair("topmetal2", width, space, run_length, length=60.0, narrow=2.0)
    assert space_count(tmp_path, capsys, extra, "topmetal2") == expected


def test_topmetal2_not_checked_in_ind(tmp_path, capsys):
    extra = merge(pair("topmetal2", 5.5, 4.9, 51.0, length=60.0, narrow=2.0),
                  {"ind": [(-1, 19, 61, 27.5)]})
    assert space_count(tmp_path, capsys, extra, "topmetal2") == 0


def test_two_wide_lines_give_one_violation(tmp_path, capsys):
    extra = pair("metal1", 0.35, 0.21, 5.0, narrow=0.35)
    assert space_count(tmp_path, capsys, extra, "metal1") == 1


def test_notch_of_one_polygon(tmp_path, capsys):
    # a U of two 0.35 um arms 0.21 um apart, joined at one end
    extra = {"metal1": [(0, 20, 5, 20.35), (0, 20.56, 5, 20.91), (4.5, 20, 5, 20.91)]}
    assert space_count(tmp_path, capsys, extra, "metal1") == 1


# ---------------------------------------------------------------- layouts that cannot be measured

def refused(capsys, code):
    captured = capsys.readouterr()
    assert code == 2
    assert captured.out == ""
    assert captured.err.startswith("rules: ")


def test_missing_file_fails(tmp_path, capsys):
    refused(capsys, run(tmp_path / "absent.gds"))


def test_garbage_file_fails(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_text("this is no stream file\n")
    refused(capsys, run(path))


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    refused(capsys, run(path))


def test_truncated_file_fails(tmp_path, capsys):
    path = draw(tmp_path, nplus(4, 1))
    path.write_bytes(path.read_bytes()[:120])
    refused(capsys, run(path))


def test_missing_top_cell_fails(tmp_path, capsys):
    refused(capsys, run(draw(tmp_path), "--top", "tw_latch"))


def test_named_top_cell_is_measured(tmp_path, capsys):
    assert run(draw(tmp_path, nplus(4, 1)), "--top", "tw_core") == 0
    assert counts(capsys)["lu_b_violations"] == 0


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = draw(tmp_path, nplus(4, 1))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("tw_spare")
    layout.write(str(path))
    refused(capsys, run(path))


def test_layout_without_activ_fails(tmp_path, capsys):
    path = draw(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*rules.LAYERS["activ"]))
    layout.write(str(path))
    refused(capsys, run(path))


def test_layout_without_metal1_fails(tmp_path, capsys):
    path = draw(tmp_path, merge(nplus(4, 1), pair("metal2", 0.4, 0.25, 5.0)))
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*rules.LAYERS["metal1"]))
    layout.write(str(path))
    refused(capsys, run(path))


def test_hierarchy_is_flattened(tmp_path, capsys):
    path = draw(tmp_path, nplus(4, 1))
    layout = db.Layout()
    layout.read(str(path))
    child = layout.create_cell("tw_latch")
    child.shapes(layout.layer(*rules.LAYERS["activ"])).insert(db.DBox(0, 0, 1, 1))
    top = layout.cell("tw_core")
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(30, 0))))
    layout.write(str(path))
    assert run(path) == 1
    assert counts(capsys)["lu_b_violations"] == 1


# ---------------------------------------------------------------- command line

def command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "twlayout.rules", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, timeout=120)


def test_command_line_passes_clean_layout(tmp_path):
    result = command(draw(tmp_path, nplus(4, 1)))
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout.splitlines()
    assert "metal_wide_space_violations = 0" in result.stdout.splitlines()


def test_command_line_fails_violation(tmp_path):
    result = command(draw(tmp_path, nplus(31, 1)))
    assert result.returncode == 1
    assert "lu_b_violations = 1" in result.stdout.splitlines()


def test_command_line_fails_missing_file(tmp_path):
    result = command(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert result.stdout == ""

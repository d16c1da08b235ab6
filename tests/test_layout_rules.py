#------------------------------------------------------------------------------
# test_layout_rules.py   LU.b and wide-metal spacing on drawn cases
#------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"

# GDS layer and datatype
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)
UNUSED    = (63, 0)


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def nplus(far_edge_um, side=1):
    # 0.5 um wide, level with the tie, far edge the given distance from it
    if side < 0:
        return (ACTIV, (-far_edge_um, 0, -far_edge_um + 0.5, 1))
    return (ACTIV, (1 + far_edge_um - 0.5, 0, 1 + far_edge_um, 1))


@pytest.mark.parametrize("distance, returncode, violations", [(19.0, 0, 0), (21.0, 1, 1)])
def test_lub_limit(tmp_path, distance, returncode, violations):
    code, figures = measure(draw(tmp_path / "lub.gds", TIE + [nplus(distance)]))
    assert code == returncode
    assert figures["lub_worst_um"] == pytest.approx(distance, abs=0.002)
    assert figures["lub_violations"] == violations
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_ties"] == 1


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("near, far, violations", [(12.0, 18.0, 0), (21.0, 25.0, 2)])
def test_lub_worst_of_two_areas(tmp_path, order, near, far, violations):
    # far area left of the tie, then right of it, each drawn first
    areas = [nplus(near, order), nplus(far, -order)][::order]
    code, figures = measure(draw(tmp_path / "lub.gds", TIE + areas))
    assert code == (1 if violations else 0)
    assert figures["lub_worst_um"] == pytest.approx(far, abs=0.002)
    assert figures["lub_violations"] == violations
    assert figures["lub_nplus_areas"] == 2


def test_lub_distance_is_euclidean(tmp_path):
    # 12 um right and 9 um up from the tie's corner
    corner = (ACTIV, (13.0 - 0.5, 10.0 - 0.5, 13.0, 10.0))
    code, figures = measure(draw(tmp_path / "lub.gds", TIE + [corner]))
    assert code == 0
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.003)


def test_lub_nwell_holds_no_tie(tmp_path):
    shapes = TIE + [(NWELL, (-1, -1, 2, 2)), nplus(5.0)]
    code, figures = measure(draw(tmp_path / "lub.gds", shapes))
    assert code == 1
    assert figures["lub_ties"] == 0
    assert figures["lub_violations"] == 1


def test_lub_nwell_tap_is_not_nplus(tmp_path):
    shapes = TIE + [nplus(5.0), nplus(40.0), (NWELL, (35, -1, 45, 2))]
    code, figures = measure(draw(tmp_path / "lub.gds", shapes))
    assert code == 0
    assert figures["lub_worst_um"] == pytest.approx(5.0, abs=0.002)
    assert figures["lub_nplus_areas"] == 1


#------------------------------------------------------------------------------
# wide-metal spacing
#------------------------------------------------------------------------------
def lines(layer, width, length, gaps):
    shapes, left = [], 0.0
    for gap in [None] + list(gaps):
        if gap is not None:
            left += width + gap
        shapes.append((layer, (left, 0, left + width, length)))
    return shapes


@pytest.mark.parametrize("layer, name, width, limit", [
    (METAL1, "metal1", 0.31, 0.22),
    (METAL2, "metal2", 0.40, 0.24),
    (METAL3, "metal3", 0.40, 0.24),
    (METAL4, "metal4", 0.40, 0.24),
    (METAL5, "metal5", 0.40, 0.24),
])
@pytest.mark.parametrize("offset, returncode", [(0.01, 0), (-0.01, 1)])
def test_wide_line_space(tmp_path, layer, name, width, limit, offset, returncode):
    gds = draw(tmp_path / "metal.gds", lines(layer, width, 5.0, [limit + offset]))
    code, figures = measure(gds)
    assert code == returncode
    assert figures[f"{name}_space_margin_um"] == pytest.approx(offset, abs=0.0005)
    assert figures["metal_space_violations"] == returncode
    assert len([key for key in figures if key.endswith("_space_margin_um")]) == 1


def test_narrow_line_has_no_wide_rule(tmp_path):
    gds = draw(tmp_path / "metal.gds", lines(METAL1, 0.30, 5.0, [0.20]) + lines(METAL2, 0.39, 5.0, [0.22]))
    code, figures = measure(gds)
    assert code == 0
    assert "metal1_space_margin_um" not in figures
    assert "metal2_space_margin_um" not in figures


def test_short_run_has_no_wide_rule(tmp_path):
    shapes = [(METAL1, (0, 0, 1, 5)), (METAL1, (1.2, 4.0, 2.2, 9.0))]
    code, figures = measure(draw(tmp_path / "metal.gds", shapes))
    assert code == 0
    assert "metal1_space_margin_um" not in figures


@pytest.mark.parametrize("layer, name", [(METAL1, "metal1"), (METAL2, "metal2")])
@pytest.mark.parametrize("gap, returncode, margin", [(0.62, 0, 0.02), (0.58, 1, -0.02)])
def test_ten_micron_lines(tmp_path, layer, name, gap, returncode, margin):
    code, figures = measure(draw(tmp_path / "metal.gds", lines(layer, 10.5, 12.0, [gap])))
    assert code == returncode
    assert figures[f"{name}_space_margin_um"] == pytest.approx(margin, abs=0.0005)


def test_ten_micron_rule_needs_the_run(tmp_path):
    code, figures = measure(draw(tmp_path / "metal.gds", lines(METAL1, 10.5, 9.5, [0.5])))
    assert code == 0
    assert figures["metal1_space_margin_um"] == pytest.approx(0.5 - 0.22, abs=0.0005)


@pytest.mark.parametrize("gap, returncode", [(5.1, 0), (4.9, 1)])
def test_topmetal2_wide_line(tmp_path, gap, returncode):
    code, figures = measure(draw(tmp_path / "metal.gds", lines(TOPMETAL2, 5.5, 60.0, [gap])))
    assert code == returncode
    assert figures["topmetal2_space_margin_um"] == pytest.approx(gap - 5.0, abs=0.0005)


@pytest.mark.parametrize("gaps", [(0.25, 0.30), (0.30, 0.25)])
def test_worst_of_two_gaps(tmp_path, gaps):
    code, figures = measure(draw(tmp_path / "metal.gds", lines(METAL1, 0.5, 5.0, gaps)))
    assert code == 0
    assert figures["metal1_space_margin_um"] == pytest.approx(0.03, abs=0.0005)


def test_violations_are_counted(tmp_path):
    gds = draw(tmp_path / "metal.gds", lines(METAL1, 0.5, 5.0, [0.20, 0.21, 0.30]))
    code, figures = measure(gds)
    assert code == 1
    assert figures["metal_space_violations"] == 2
    assert figures["metal1_space_margin_um"] == pytest.approx(-0.02, abs=0.0005)


#------------------------------------------------------------------------------
# inputs that must fail
#------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    code, figures = measure(tmp_path / "absent.gds")
    assert code != 0
    assert not figures


def test_garbled_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    code, figures = measure(gds)
    assert code != 0
    assert not figures


def test_truncated_file(tmp_path):
    whole = draw(tmp_path / "whole.gds", TIE + [nplus(5.0)]).read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[:len(whole) // 2])
    code, figures = measure(gds)
    assert code != 0
    assert not figures


def test_no_top_cell(tmp_path):
    gds = tmp_path / "empty.gds"
    db.Layout().write(str(gds))
    code, figures = measure(gds)
    assert code != 0
    assert not figures


def test_no_layer_read(tmp_path):
    code, figures = measure(draw(tmp_path / "other.gds", [(UNUSED, (0, 0, 5, 5))]))
    assert code != 0
    assert not figures

#------------------------------------------------------------------------------
# test_plots.py   datasheet plot readers and linearity
#------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402


def ramp(count, zero=0.35, lsb=2e-3):
    return [zero + code * lsb for code in range(count)]


# linearity

def test_ideal_ramp_is_linear():
    lsb, inl, dnl = plots.linearity(ramp(256))
    assert lsb == pytest.approx(2e-3)
    assert max(map(abs, inl)) < 1e-9
    assert max(map(abs, dnl)) < 1e-9


def test_raised_code_moves_inl_and_both_steps():
    levels = ramp(9)
    levels[4] += 1e-3
    _, inl, dnl = plots.linearity(levels)
    assert inl[4] == pytest.approx(0.5)
    assert dnl[3] == pytest.approx(0.5)
    assert dnl[4] == pytest.approx(-0.5)
    assert len(dnl) == 8


def test_worst_keeps_its_sign_in_either_order():
    assert plots.worst([0.3, -0.6, 0.1]) == -0.6
    assert plots.worst([-0.3, 0.6, -0.1]) == 0.6
    assert plots.worst([0.1, -0.6, 0.3][::-1]) == -0.6


def test_falling_transfer_fails():
    with pytest.raises(plots.PlotError):
        plots.linearity(ramp(9, lsb=-2e-3))


# readers

def test_columns_are_read_in_order(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(" 0 3.5e-01\n 1 3.52e-01\n\n")
    assert plots.read_columns(path, 2) == [[0.0, 1.0], [0.35, 0.352]]


@pytest.mark.parametrize("text", ["", "0 0.35\n1\n", "0 0.35\n1 nan?\n", "0 0.35\n1 nan\n", "0 0.35 7\n"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "none.txt", 2)


def test_figures_are_found_and_missing_ones_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: something\ninl_lsb = 0.271\ndnl_lsb = \n")
    assert plots.read_figures(log, ["inl_lsb"]) == {"inl_lsb": 0.271}
    with pytest.raises(plots.PlotError):
        plots.read_figures(log, ["inl_lsb", "dnl_lsb"])


def test_value_between_samples():
    assert plots.value_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    with pytest.raises(plots.PlotError):
        plots.value_at([0.0, 1.0], [0.0, 1.0], 3.0)

#------------------------------------------------------------------------------
# test_ir_model.py   the model's parameter file and its step
#------------------------------------------------------------------------------
import math
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), str(ROOT / "model/ir_model.sv"),
                    str(ROOT / "tests/cases/ir_model_probe_tb.sv")], check=True)
    return path


def run(image, *args):
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True)
    words = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        for key, value in zip(parts[::2], parts[1::2]):
            try:
                words[key] = float(value)
            except ValueError:
                pass
    return result.stdout, words


def parameters(tau="25.0", dead="300.0", pd="0.01", levels=256, extra=""):
    lines = ["# test parameters", f"tau_ns {tau}", f"dead_ns {dead}", f"pd_v {pd}"]
    lines += [f"level {c} {0.3 + 0.002 * c:.6f}" for c in range(levels)]
    return "\n".join(lines) + "\n" + extra


def test_ideal_without_a_file(image):
    out, words = run(image)
    assert words["start"] == pytest.approx(0.35)
    assert words["tau"] == pytest.approx(30.0)
    assert words["level255"] == pytest.approx(0.85)
    assert words["one_tau"] == pytest.approx(0.85 - 0.5 * math.exp(-1), abs=1e-6)


def test_each_parameter_lands_in_its_own_place(image, tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(parameters())
    out, words = run(image, f"+ir_model={path}")
    assert (words["tau"], words["dead"], words["pd"]) == pytest.approx((25.0, 300.0, 0.01))
    assert (words["level0"], words["level255"]) == pytest.approx((0.3, 0.81))
    assert words["one_tau"] == pytest.approx(0.81 - 0.51 * math.exp(-1), abs=1e-6)


@pytest.mark.parametrize("text", [
    parameters(levels=255),
    parameters(tau="-1"),
    parameters(dead="soon"),
    parameters(extra="gain 2\n"),
    parameters().replace("pd_v 0.01\n", ""),
], ids=["255 levels", "negative tau", "garbled dead time", "unknown name", "no pd_v"])
def test_missing_or_garbled_file_stops_the_run(image, tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    out, words = run(image, f"+ir_model={path}")
    assert "FATAL" in out and "one_tau" not in words


def test_missing_file_stops_the_run(image, tmp_path):
    out, words = run(image, f"+ir_model={tmp_path / 'none.txt'}")
    assert "FATAL" in out and "one_tau" not in words

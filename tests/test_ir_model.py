#------------------------------------------------------------------------------
# test_ir_model.py   the model's parameter file and its step
#------------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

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


def parameters(tau="25.0", damping="0.5", delay="4.0", pd="0.01", dead="20.0", step="10.0",
               levels=256, shape=(1.0, 0.5, -0.2, 0.1), extra=""):
    lines = ["# test parameters", f"tau_ns {tau}", f"damping {damping}", f"delay_ns {delay}", f"pd_v {pd}",
             f"wake_dead_ns {dead}", f"wake_step_ns {step}"]
    lines += [f"level {c} {0.3 + 0.002 * c:.6f}" for c in range(levels)]
    lines += [f"shape {k} {g}" for k, g in enumerate(shape)]
    return "\n".join(lines) + "\n" + extra


def underdamped(x, damping):
    ring = math.sqrt(1 - damping ** 2)
    return math.exp(-damping * x) * (math.cos(ring * x) + damping / ring * math.sin(ring * x))


def test_ideal_without_a_file(image):
    out, words = run(image)
    assert words["start"] == pytest.approx(0.35)
    assert (words["tau"], words["damping"], words["delay"]) == pytest.approx((15.0, 1.0, 0.0))
    assert words["level255"] == pytest.approx(0.85)
    assert words["one_tau"] == pytest.approx(0.85 - 0.5 * 2 * math.exp(-1), abs=1e-6)


def test_each_parameter_lands_in_its_own_place(image, tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(parameters())
    out, words = run(image, f"+ir_model={path}")
    assert (words["tau"], words["damping"], words["delay"], words["pd"]) == pytest.approx((25.0, 0.5, 4.0, 0.01))
    assert (words["wake_dead"], words["wake_step"], words["points"]) == pytest.approx((20.0, 10.0, 4))
    assert (words["level0"], words["level255"]) == pytest.approx((0.3, 0.81))


def test_step_waits_out_the_delay_then_rings(image, tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(parameters())
    out, words = run(image, f"+ir_model={path}")
    assert words["half_delay"] == pytest.approx(0.3, abs=1e-9)
    assert words["one_tau"] == pytest.approx(0.81 - 0.51 * underdamped(1.0, 0.5), abs=1e-6)
    assert words["three_tau"] == pytest.approx(0.81 - 0.51 * underdamped(3.0, 0.5), abs=1e-6)
    assert words["three_tau"] > 0.81


def test_release_holds_then_follows_the_shape(image, tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(parameters())
    out, words = run(image, f"+ir_model={path}")
    assert words["powered_down"] == pytest.approx(0.01, abs=1e-6)
    assert words["release_dead"] == pytest.approx(0.01, abs=1e-6)
    assert words["release_mid"] == pytest.approx(0.81 + (0.01 - 0.81) * 0.15, abs=1e-6)
    assert words["released"] == pytest.approx(0.81, abs=1e-6)


@pytest.mark.parametrize("text", [
    parameters(levels=255),
    parameters(tau="-1"),
    parameters(damping="0"),
    parameters(delay="soon"),
    parameters(extra="gain 2\n"),
    parameters().replace("pd_v 0.01\n", ""),
    parameters().replace("damping 0.5\n", ""),
    parameters(shape=(1.0,)),
    parameters().replace("shape 1 0.5\n", "") + "shape 1 0.5\n",
], ids=["255 levels", "negative tau", "no damping", "garbled delay", "unknown name", "no pd_v", "damping missing",
        "one shape point", "shape out of order"])
def test_missing_or_garbled_file_stops_the_run(image, tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    out, words = run(image, f"+ir_model={path}")
    assert "FATAL" in out and "one_tau" not in words


def test_missing_file_stops_the_run(image, tmp_path):
    out, words = run(image, f"+ir_model={tmp_path / 'none.txt'}")
    assert "FATAL" in out and "one_tau" not in words


# ---------------------------------------------------------------- overlapping steps
def test_steps_closer_than_the_settling_add_up_as_in_a_linear_circuit(tmp_path):
    # Each segment starts from the output's value and slope, so the model must equal the sum of
    # one delayed second-order response for every code edge.
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_figures

    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "model/ir_model.sv"),
                    str(ROOT / "benches/ir_model_tb.sv")], check=True)
    path = tmp_path / "p.txt"
    path.write_text(parameters())
    codes = [0, 255, 40, 200, 200, 90]
    (tmp_path / "codes.txt").write_text("\n".join(map(str, codes)) + "\n")
    out, words = run(image, f"+ir_model={path}", f"+codes={tmp_path / 'codes.txt'}",
                     f"+samples={tmp_path / 's.txt'}", "+first_ns=100", "+period_ns=30", "+sample_ns=17")
    samples = model_figures.read_indexed(tmp_path / "s.txt", len(codes))

    level = [0.3 + 0.002 * c for c in codes]
    for k, sample in enumerate(samples):
        expected = level[0]
        for j in range(1, k + 1):
            after = (k - j) * 30e-9 + 17e-9
            expected += model_figures.second_order([after], 0.0, level[j] - level[j - 1], 4e-9, 25e-9, 0.5)[0]
        assert sample == pytest.approx(expected, abs=2e-6), f"update {k}"

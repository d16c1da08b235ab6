#------------------------------------------------------------------------------
# test_code_pwl.py   tx and dc bench code sources and their generator
#------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import code_pwl  # noqa: E402


def test_single_bit_edges():
    points = code_pwl.pwl([0, 1, 1, 0], start_ns=1000.0, period_ns=250.0, edge_ns=1.0)
    assert points == [(0.0, 0), (999.5, 0), (1000.5, 1), (1499.5, 1), (1500.5, 0)]


def test_held_level_has_no_edge():
    assert code_pwl.pwl([1, 1, 1], 1000.0, 250.0, 1.0) == [(0.0, 1)]


def test_bits_rebuild_the_sequence():
    codes = [0] + code_pwl.TX_CODES
    for index, code in enumerate(codes):
        rebuilt = sum(((code >> bit) & 1) << bit for bit in range(8))
        assert rebuilt == code, index
    assert {0, 127, 128, 255} <= set(code_pwl.TX_CODES)
    assert len(code_pwl.TX_CODES) == 32


def test_tx_bench_holds_generated_sources():
    generated = subprocess.run([sys.executable, str(ROOT / "scripts" / "code_pwl.py")],
                               check=True, capture_output=True, text=True).stdout
    bench = (ROOT / "benches" / "tx.sp").read_text()
    assert generated.strip() in bench


def test_gray_order_flips_one_bit_a_step():
    codes = code_pwl.gray_codes()
    assert sorted(codes) == list(range(256))
    for before, after in zip(codes, codes[1:]):
        assert bin(before ^ after).count("1") == 1


def test_dc_bench_holds_generated_sources():
    generated = subprocess.run([sys.executable, str(ROOT / "scripts" / "code_pwl.py"), "--gray",
                                "--start-ns", "2005", "--period-ns", "2000", "--edge-ns", "5"],
                               check=True, capture_output=True, text=True).stdout
    bench = (ROOT / "benches" / "dc.sp").read_text()
    assert generated.strip() in bench

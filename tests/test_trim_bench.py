import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# NOISE SPECTRUM
def test_spectrum_file():
    spectrum = bench.read_spectrum(CASES / "noise_spectrum.txt")
    assert len(spectrum) == 7
    assert spectrum[4] == pytest.approx((1e4, 237e-9), rel=1e-9)
    assert bench.tester.noise_density(spectrum, 1e4) == pytest.approx(237e-9, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "non-numeric"),
    ("noise_zero.txt", "not positive"),
    ("noise_two_vectors.txt", "more than"),
])
def test_bad_spectrum_file(name, message):
    with pytest.raises((ValueError, bench.BenchError), match=message):
        bench.read_spectrum(CASES / name)


# SEED
@pytest.mark.parametrize("text, seed", [("", 0), ("3", 3), (" 12 ", 12)])
def test_seed(monkeypatch, text, seed):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    assert bench.seed_number() == seed


@pytest.mark.parametrize("text", ["x", "-1", "1.5"])
def test_bad_seed(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    with pytest.raises(bench.BenchError, match="SIGNOFF_SEED"):
        bench.seed_number()


def test_missing_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(bench.BenchError, match="not set"):
        bench.seed_number()

import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "model_bench.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

DRAIN_PAD, SERIES, SERIES_PAD = 0.54e-12, 4.0e-12, 0.54e-12
RESISTANCE, INDUCTANCE, CAPACITANCE = 33.0, 14.2e-9, 7.1e-12


def load_run(output_branch):
    """What the load deck prints for a load that is exactly the model's network at the carrier's harmonics."""
    figures = {"load_per_ampere": 38.7}
    for harmonic in (1, 2, 3):
        omega = 2 * math.pi * model_bench.CARRIER * harmonic
        beyond = output_branch(omega)
        rest = 1 / (1j * omega * DRAIN_PAD + 1 / (1 / (1j * omega * SERIES) + 1 / (1j * omega * SERIES_PAD + 1 / beyond)))
        figures.update({f"rest_r{harmonic}": rest.real, f"rest_x{harmonic}": rest.imag,
                        f"beyond_r{harmonic}": beyond.real, f"beyond_x{harmonic}": beyond.imag,
                        f"pad_drain_pf{harmonic}": DRAIN_PAD * 1e12, f"cseries_pf{harmonic}": SERIES * 1e12,
                        f"pad_series_pf{harmonic}": SERIES_PAD * 1e12})
    return figures


def rlc(omega):
    return RESISTANCE + 1j * (omega * INDUCTANCE - 1 / (omega * CAPACITANCE))


def test_an_rlc_output_branch_is_found_exactly():
    fit = model_bench.load_fit(load_run(rlc))
    assert fit == pytest.approx((DRAIN_PAD, SERIES, SERIES_PAD, RESISTANCE, INDUCTANCE, CAPACITANCE), rel=1e-9)


def test_the_fitted_load_matches_the_run_at_every_harmonic_for_an_rlc_branch():
    figures = load_run(rlc)
    fit = model_bench.load_fit(figures)
    for harmonic in (1, 2, 3):
        fitted = model_bench.rest_impedance(fit, harmonic)
        assert fitted.real == pytest.approx(figures[f"rest_r{harmonic}"], rel=1e-9)
        assert fitted.imag == pytest.approx(figures[f"rest_x{harmonic}"], rel=1e-9)


def test_an_output_branch_with_no_series_capacitance_is_refused():
    with pytest.raises(model_bench.BenchError, match="not an lc branch"):
        model_bench.load_fit(load_run(lambda omega: RESISTANCE + 1j * omega * INDUCTANCE * (1 - omega / 2e11)))


def test_a_die_capacitance_that_moves_with_frequency_is_refused():
    figures = load_run(rlc)
    figures["cseries_pf2"] *= 1.05
    with pytest.raises(model_bench.BenchError, match="cseries"):
        model_bench.load_fit(figures)


def test_signoff_values_replace_the_deck_defaults(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PAD_CAP", "0.62p")
    monkeypatch.delenv("SIGNOFF_F0", raising=False)
    assert model_bench.signoff_values(".param pad_cap=0.52p") == ".param pad_cap=0.62p"
    assert model_bench.signoff_values(".param f0=900e6 pad_cap={0.5p + 20f}") == ".param f0=900e6 pad_cap=0.62p"
    assert model_bench.signoff_values("* pad_cap=0.52p") == "* pad_cap=0.52p"

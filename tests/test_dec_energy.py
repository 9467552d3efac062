# ----------------------------------------------------------------------------
# tests/test_dec_energy.py  decoder energy items against known supply currents
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from swadec import dec_energy, raw

VOLTS = 1.8


class FakeWaves:
    """Supplies that each draw a constant current over 0 to 120 ns."""

    def __init__(self, amps):
        self.time = np.linspace(0.0, 120e-9, 1201)
        self.amps = amps

    def trace(self, name):
        kind, node = name[0], name[2:-1]
        if kind == "v":
            return np.full(self.time.shape, VOLTS)
        if node not in self.amps:
            raise raw.RawError(f"no trace {name!r}")
        # a source that delivers charge shows a negative branch current
        return np.full(self.time.shape, -self.amps[node])


def energy_fj(amps):
    return amps * VOLTS * 50e-9 * 1e15


def test_items_add_up_and_ratio_uses_the_reference():
    amps = {"vrow": 1e-6, "vcol": 2e-6, "vgrp": 3e-6, "vctl": 4e-6, "vref": 25e-6}
    figures = dec_energy.measure(FakeWaves(amps))
    assert figures["rows"] * 1e15 == pytest.approx(energy_fj(1e-6), rel=1e-6)
    assert figures["ctl"] * 1e15 == pytest.approx(energy_fj(4e-6), rel=1e-6)
    assert figures["sa"] * 1e15 == pytest.approx(energy_fj(10e-6), rel=1e-6)
    assert figures["sa"] / figures["ref"] == pytest.approx(0.4, rel=1e-6)


def test_swapped_items_keep_their_names():
    first = dec_energy.measure(FakeWaves(
        {"vrow": 1e-6, "vcol": 5e-6, "vgrp": 1e-6, "vctl": 1e-6, "vref": 9e-6}))
    second = dec_energy.measure(FakeWaves(
        {"vrow": 5e-6, "vcol": 1e-6, "vgrp": 1e-6, "vctl": 1e-6, "vref": 9e-6}))
    assert first["columns"] > first["rows"]
    assert second["rows"] > second["columns"]
    assert first["sa"] == pytest.approx(second["sa"], rel=1e-9)


def test_reference_that_draws_nothing_fails():
    with pytest.raises(ValueError, match="reference"):
        dec_energy.measure(FakeWaves(
            {"vrow": 1e-6, "vcol": 1e-6, "vgrp": 1e-6, "vctl": 1e-6, "vref": 0.0}))


def test_missing_item_fails():
    with pytest.raises(raw.RawError):
        dec_energy.measure(FakeWaves({"vrow": 1e-6, "vref": 9e-6}))


def test_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dec_energy.main() == 1
    assert "ratio_pct" not in capsys.readouterr().out

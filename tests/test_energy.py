# ----------------------------------------------------------------------------
# tests/test_energy.py  supply energy against a known RC charge
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from swadec import energy, raw

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_waves(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    deck = (CASES / "rc_charge.sp").read_text().replace("$rawfile", str(folder / "rc.raw"))
    (folder / "rc.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return raw.load(str(folder / "rc.raw"))


def test_capacitor_charge_draws_cv_squared(rc_waves):
    drawn = energy.source_energy(rc_waves, "vsup", "vsup", 0.5e-9, 20e-9)
    expected = 1e-12 * 1.8 ** 2
    assert drawn == pytest.approx(expected, rel=0.01)


def test_window_before_the_step_draws_nothing(rc_waves):
    assert abs(energy.source_energy(rc_waves, "vsup", "vsup", 0.1e-9, 0.9e-9)) < 1e-18


def test_sign_and_factor_on_synthetic_trace():
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.full_like(time, -1e-3)  # source delivering 1 mA
    volts = np.full_like(time, 2.0)
    assert energy.supply_energy(time, volts, current, 2e-9, 6e-9) == pytest.approx(8e-12, rel=1e-9)
    assert energy.average_power(time, volts, current, 2e-9, 6e-9) == pytest.approx(2e-3, rel=1e-9)


def test_window_outside_run_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.supply_energy(time, time, time, 0.0, 2e-9)

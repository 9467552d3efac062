# ----------------------------------------------------------------------------
# tests/test_cell_margin.py  butterfly squares and write levels
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from swadec import cell_margin

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 1801)


def inverter(inputs, threshold, low, high, width=0.002):
    """Near-ideal transfer curve: high below threshold, low above."""
    return np.interp(inputs, [threshold - width, threshold + width], [high, low])


def butterfly(q_threshold, qb_threshold, q_low, qb_low, q_high=VDD, qb_high=VDD):
    """(q, qb) with q swept, and with qb swept, for step-like halves."""
    held_q = (SWEEP, inverter(SWEEP, q_threshold, qb_low, qb_high))
    held_qb = (inverter(SWEEP, qb_threshold, q_low, q_high), SWEEP)
    return held_q, held_qb


# ----------------------------------------------------------------------------
# Read noise margin
# ----------------------------------------------------------------------------
# With thresholds t1 (q input) and t2 (qb input) and low levels d2 (q) and d1
# (qb), the q-low lobe is q in [d2, t1] by qb in [t2, VDD] and the q-high lobe
# q in [t1, VDD] by qb in [d1, t2]. The largest square is the shorter side.

def test_symmetric_butterfly_has_equal_lobes():
    held_q, held_qb = butterfly(0.9, 0.9, 0.2, 0.2)
    low, high = cell_margin.lobe_squares(held_q, held_qb)
    assert low == pytest.approx(0.7, abs=0.005)
    assert high == pytest.approx(0.7, abs=0.005)


@pytest.mark.parametrize("q_threshold, qb_threshold, lobes", [
    (0.9, 0.85, (0.75, 0.65)),
    (0.8, 0.9, (0.65, 0.7)),
])
def test_smaller_lobe_is_the_margin(q_threshold, qb_threshold, lobes):
    held_q, held_qb = butterfly(q_threshold, qb_threshold, 0.15, 0.2)
    sides = cell_margin.lobe_squares(held_q, held_qb)
    assert sides == pytest.approx(lobes, abs=0.005)
    assert cell_margin.read_snm(held_q, held_qb) == pytest.approx(min(lobes), abs=0.005)


def test_closed_lobe_is_negative():
    # the q-high half never rises above 0.8 V, under the other half's threshold
    held_q, held_qb = butterfly(0.9, 0.9, 0.2, 0.2, q_high=0.8)
    low, high = cell_margin.lobe_squares(held_q, held_qb)
    assert low > 0.5
    assert high < 0


def test_curves_that_miss_a_lobe_fail():
    held_q, held_qb = butterfly(0.9, 0.9, 0.2, 0.2)
    short = (held_qb[0][:800], held_qb[1][:800])
    with pytest.raises(cell_margin.MarginError):
        cell_margin.lobe_squares(held_q, short)


# ----------------------------------------------------------------------------
# Write margin
# ----------------------------------------------------------------------------

LEVELS = np.linspace(0.0, VDD, 21)


def write_blocks(q_offset, qb_offset):
    """Blocks of both write sweeps for step-like halves.

    A half driven from a bitline at level L reaches min(VDD, L + offset), so
    with both thresholds at 0.9 V the q-high lobe closes at bl = 0.9 - q_offset
    and the q-low lobe at blb = 0.9 - qb_offset.
    """
    held_qb = [(level, inverter(SWEEP, 0.9, 0.2, min(VDD, level + q_offset)), SWEEP)
               for level in LEVELS]
    held_q = [(level, SWEEP, inverter(SWEEP, 0.9, 0.2, min(VDD, level + qb_offset)))
              for level in LEVELS]
    return held_q, held_qb


@pytest.mark.parametrize("q_offset, qb_offset, levels", [
    (0.5, 0.6, (0.4, 0.3)),
    (0.6, 0.5, (0.3, 0.4)),
])
def test_lower_write_level_is_the_margin(q_offset, qb_offset, levels):
    held_q, held_qb = write_blocks(q_offset, qb_offset)
    assert cell_margin.write_levels(held_q, held_qb) == pytest.approx(levels, abs=0.01)
    assert cell_margin.write_margin(held_q, held_qb) == pytest.approx(0.3, abs=0.01)


def test_cell_that_cannot_be_written_fails():
    # even with its bitline at ground the q half stays above the threshold
    held_q, held_qb = write_blocks(1.0, 0.6)
    with pytest.raises(cell_margin.MarginError, match="still open"):
        cell_margin.write_margin(held_q, held_qb)


def test_closing_level_interpolates():
    levels = [0.0, 0.1, 0.2, 0.3]
    sizes = [-0.15, -0.05, 0.05, 0.15]
    assert cell_margin.closing_level(levels, sizes) == pytest.approx(0.15)


@pytest.mark.parametrize("sizes", [[0.1, 0.2, 0.3], [-0.3, -0.2, -0.1], [-0.1, 0.1, -0.1, 0.1]])
def test_lobe_that_does_not_close_once_fails(sizes):
    with pytest.raises(cell_margin.MarginError):
        cell_margin.closing_level(np.linspace(0.0, 1.0, len(sizes)), sizes)


def test_uneven_outer_sweep_fails():
    level = np.repeat([0.0, 0.9, 1.8], [5, 5, 4])
    with pytest.raises(cell_margin.MarginError, match="uneven"):
        cell_margin.split_sweep(level, np.arange(level.size, dtype=float))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(cell_margin.MarginError, match="not found"):
        cell_margin.load_sweep(str(tmp_path / "absent.raw"), cell_margin.NODES)


@pytest.mark.parametrize("name", ["garbled.raw", "rc_charge.sp"])
def test_garbled_sweep_fails(name):
    with pytest.raises(cell_margin.MarginError):
        cell_margin.load_sweep(str(CASES / name), cell_margin.NODES)


def test_bench_without_its_files_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cell_margin.main() == 1
    assert "=" not in capsys.readouterr().out

# ----------------------------------------------------------------------------
# swadec/cell_margin.py  bitcell read noise margin and write margin
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
from spicelib import RawRead

Q_NODE = "v(xcell.q_node)"
QB_NODE = "v(xcell.qb_node)"
# points of the common axis on which the two rotated curves are compared
GRID = 4001


class MarginError(Exception):
    pass


def load_sweep(path, names):
    """Named traces of a DC sweep, in sweep order."""
    if not os.path.isfile(path):
        raise MarginError(f"{path}: raw file not found")
    try:
        sweep = RawRead(path, verbose=False, dialect="ngspice")
        stored = sweep.get_trace_names()
        lower = [name.lower() for name in stored]
        traces = []
        for name in names:
            if name.lower() not in lower:
                raise MarginError(f"{path}: no trace {name!r}")
            wave = sweep.get_trace(stored[lower.index(name.lower())]).get_wave()
            traces.append(np.real(np.asarray(wave, dtype=complex)))
    except MarginError:
        raise
    except Exception as error:
        raise MarginError(f"{path}: not a readable raw file ({error})") from error
    for trace in traces:
        if trace.size < 3 or trace.shape != traces[0].shape or not np.all(np.isfinite(trace)):
            raise MarginError(f"{path}: sweep is missing or garbled")
    return traces


# ----------------------------------------------------------------------------
# Read noise margin
# ----------------------------------------------------------------------------

def _rotated(q, qb):
    u = (q - qb) / math.sqrt(2.0)
    v = (q + qb) / math.sqrt(2.0)
    order = np.argsort(u)
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise MarginError("a transfer curve folds back on itself")
    return u, v


def lobe_squares(held_q, held_qb):
    """Sides of the largest squares in the butterfly's two lobes.

    held_q is (q, qb) with q swept, held_qb with qb swept. The first side is
    the lobe in which q is low, the second the lobe in which q is high. A lobe
    that has closed gives the nearest approach of the curves, negative.
    """
    u_one, v_one = _rotated(*held_q)
    u_two, v_two = _rotated(*held_qb)
    low, high = max(u_one[0], u_two[0]), min(u_one[-1], u_two[-1])
    if not low < 0.0 < high:
        raise MarginError("the two transfer curves do not span both lobes")
    u = np.linspace(low, high, GRID)
    gap = np.interp(u, u_one, v_one) - np.interp(u, u_two, v_two)
    q_low = np.max(gap[u <= 0.0]) / math.sqrt(2.0)
    q_high = np.max(-gap[u >= 0.0]) / math.sqrt(2.0)
    return float(q_low), float(q_high)


def read_snm(held_q, held_qb):
    """Read static noise margin: the smaller lobe's largest square."""
    return min(lobe_squares(held_q, held_qb))


# ----------------------------------------------------------------------------
# Write margin
# ----------------------------------------------------------------------------

def split_sweep(level, *traces):
    """Blocks of a two-level sweep, one per level of the outer source.

    level is the outer source's node, constant within a block. Blocks come in
    sweep order, each as (level, traces...).
    """
    breaks = np.nonzero(np.abs(np.diff(level)) > 1e-9)[0] + 1
    blocks = []
    for piece in np.split(np.arange(level.size), breaks):
        if piece.size < 3 or np.ptp(level[piece]) > 1e-9:
            raise MarginError("the outer sweep is garbled")
        blocks.append((float(level[piece[0]]), *(trace[piece] for trace in traces)))
    if len(blocks) < 3 or any(size != blocks[0][1].size for size in (b[1].size for b in blocks)):
        raise MarginError("the outer sweep is missing or uneven")
    return blocks


def closing_level(levels, sizes):
    """Outer level at which a lobe closes, the lobe open at the top level.

    levels rise; the lobe's size must fall to zero once on the way down.
    """
    levels = np.asarray(levels, dtype=float)
    sizes = np.asarray(sizes, dtype=float)
    if np.any(np.diff(levels) <= 0):
        raise MarginError("the bitline levels do not rise")
    if sizes[-1] <= 0:
        raise MarginError("the lobe is closed with the bitline at VDD")
    if sizes[0] > 0:
        raise MarginError("the lobe is still open with the bitline at ground")
    open_ = sizes > 0
    changes = np.nonzero(open_[1:] != open_[:-1])[0]
    if len(changes) != 1:
        raise MarginError(f"the lobe opens and closes {len(changes)} times along the bitline")
    k = changes[0]
    share = -sizes[k] / (sizes[k + 1] - sizes[k])
    return float(levels[k] + share * (levels[k + 1] - levels[k]))


def write_levels(held_q_blocks, held_qb_blocks):
    """Bitline level that flips the cell, writing 0 into q and into qb.

    held_qb_blocks sweep bl with qb held, held_q_blocks sweep blb with q held,
    each block as (level, q, qb). The other half's curve is the read curve,
    the last block of the other file.
    """
    read_q = held_q_blocks[-1][1:]
    read_qb = held_qb_blocks[-1][1:]
    into_q = [lobe_squares(read_q, (q, qb))[1] for _, q, qb in held_qb_blocks]
    into_qb = [lobe_squares((q, qb), read_qb)[0] for _, q, qb in held_q_blocks]
    return (closing_level([b[0] for b in held_qb_blocks], into_q),
            closing_level([b[0] for b in held_q_blocks], into_qb))


def write_margin(held_q_blocks, held_qb_blocks):
    """Write margin: the lower bitline level that still flips the cell."""
    return min(write_levels(held_q_blocks, held_qb_blocks))


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

NODES = ("v(bl)", "v(blb)", Q_NODE, QB_NODE)


def load_blocks(path, outer):
    bl, blb, q, qb = load_sweep(path, NODES)
    swept, other = (bl, blb) if outer == "bl" else (blb, bl)
    if np.ptp(other) > 1e-6:
        raise MarginError(f"{path}: the other bitline moves")
    blocks = split_sweep(swept, q, qb)
    if abs(blocks[-1][0] - other[0]) > 1e-6:
        raise MarginError(f"{path}: the swept bitline never reaches VDD")
    return blocks


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        held_q = load_blocks(os.path.join(folder, "cell_margin_q.raw"), "blb")
        held_qb = load_blocks(os.path.join(folder, "cell_margin_qb.raw"), "bl")
        snm = read_snm(held_q[-1][1:], held_qb[-1][1:])
        write = write_margin(held_q, held_qb)
    except MarginError as error:
        print(f"cell_margin: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {snm * 1000:.2f}")
    print(f"write_mv = {write * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# swadec/dec_energy.py  decoder energy of one access, item by item
# ----------------------------------------------------------------------------

import os
import sys

from swadec import energy, raw

# 25 slots from the edge that samples the new address (opening slot 24 of the
# previous access) to the next such edge, so the address switching of the new
# access falls inside its own window
WINDOW_NS = (50.0, 100.0)

# item, rail node, source
ITEMS = (
    ("rows", "vddd_row", "vrow"),
    ("columns", "vddd_col", "vcol"),
    ("groups", "vddd_grp", "vgrp"),
    ("ctl", "vddd_ctl", "vctl"),
)


def measure(waves, window_ns=WINDOW_NS):
    """Energies in joules: each item of the selective decoder, and the reference."""
    start, stop = (edge * 1e-9 for edge in window_ns)
    figures = {name: energy.source_energy(waves, node, source, start, stop)
               for name, node, source in ITEMS}
    figures["sa"] = sum(figures[name] for name, _, _ in ITEMS)
    figures["ref"] = energy.source_energy(waves, "vref", "vref", start, stop)
    if figures["ref"] <= 0:
        raise ValueError("the reference drew no energy")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(raw.load(os.path.join(folder, "dec_energy.raw")))
    except (raw.RawError, ValueError) as error:
        print(f"dec_energy: {error}", file=sys.stderr)
        return 1
    for name in ("rows", "columns", "groups", "ctl", "sa", "ref"):
        print(f"e_{name}_fj = {figures[name] * 1e15:.4f}")
    print(f"ratio_pct = {100.0 * figures['sa'] / figures['ref']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

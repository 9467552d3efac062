#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tb/dec_energy_post.py  decoder energy of the 1111 to 0000 access
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from swadec import energy, raw  # noqa: E402

# 25 slots from the edge that samples the new address (opening slot 24 of the
# previous access) to the next such edge, so the address switching of the new
# access falls inside its own window
WINDOW_NS = (50.0, 100.0)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = raw.load(os.path.join(folder, "dec_energy.raw"))
        start, stop = (edge * 1e-9 for edge in WINDOW_NS)
        control = energy.source_energy(waves, "vddd_ctl", "vctl", start, stop)
        rows = energy.source_energy(waves, "vddd_row", "vrow", start, stop)
        reference = energy.source_energy(waves, "vref", "vref", start, stop)
    except (raw.RawError, ValueError) as error:
        print(f"dec_energy: {error}", file=sys.stderr)
        return 1
    if reference <= 0:
        print("dec_energy: the reference drew no energy", file=sys.stderr)
        return 1
    selective = control + rows
    print(f"e_ctl_fj = {control * 1e15:.4f}")
    print(f"e_sa_fj = {selective * 1e15:.4f}")
    print(f"e_ref_fj = {reference * 1e15:.4f}")
    print(f"ratio_pct = {100.0 * selective / reference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

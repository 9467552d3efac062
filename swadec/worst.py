# ----------------------------------------------------------------------------
# swadec/worst.py  worst-case pick over runs and bits
# ----------------------------------------------------------------------------

import math


def pick_worst(values, worst):
    """Index and value of the worst entry; worst is "max" or "min"."""
    if worst not in ("max", "min"):
        raise ValueError(f"worst must be 'max' or 'min', not {worst!r}")
    items = list(values)
    if not items:
        raise ValueError("nothing to pick from")
    for value in items:
        if value is None or not math.isfinite(value):
            raise ValueError(f"a value is missing or not finite: {value!r}")
    chooser = max if worst == "max" else min
    index = chooser(range(len(items)), key=items.__getitem__)
    return index, items[index]

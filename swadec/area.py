# ----------------------------------------------------------------------------
# swadec/area.py  device area of the cells from their netlists
# ----------------------------------------------------------------------------

import argparse
import re
import sys

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class NetlistError(Exception):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"cannot read size {text!r}")
    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}.get(match.group(2).lower())
    if scale is None:
        raise NetlistError(f"unknown unit in {text!r}")
    return float(match.group(1)) * scale


def read_subcircuits(paths):
    """Each subcircuit's MOS gate and diffusion area (um^2) and its instances."""
    cells = {}
    for path in paths:
        with open(path) as handle:
            lines = _logical_lines(handle.read())
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                cells[current] = {"devices": 0, "gate": 0.0, "diffusion": 0.0, "children": []}
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                params = dict(w.split("=", 1) for w in words if "=" in w)
                plain = [w for w in words[1:] if "=" not in w]
                model = plain[-1]
                cell = cells[current]
                if model in MOS_MODELS:
                    width = _number(params["w"])
                    length = _number(params["l"])
                    cell["devices"] += 1
                    cell["gate"] += width * length
                    cell["diffusion"] += _number(params.get("ad", "0")) + _number(params.get("as", "0"))
                else:
                    cell["children"].append(model)
    return cells


def totals(cells, name, seen=()):
    if name not in cells:
        raise NetlistError(f"subcircuit {name!r} is not defined")
    if name in seen:
        raise NetlistError(f"subcircuit {name!r} instantiates itself")
    cell = cells[name]
    devices, gate, diffusion = cell["devices"], cell["gate"], cell["diffusion"]
    for child in cell["children"]:
        if child.startswith("sky130_fd_sc_"):
            continue
        sub = totals(cells, child, seen + (name,))
        devices, gate, diffusion = devices + sub[0], gate + sub[1], diffusion + sub[2]
    return devices, gate, diffusion


def report(paths, names=None):
    cells = read_subcircuits(paths)
    rows = []
    for name in names or sorted(cells):
        devices, gate, diffusion = totals(cells, name)
        rows.append((name, devices, gate, diffusion, gate + diffusion))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="device area of SPICE subcircuits")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--cell", action="append", help="report only this subcircuit")
    args = parser.parse_args(argv)
    try:
        rows = report(args.netlists, args.cell)
    except (OSError, NetlistError, KeyError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':<14} {'MOS':>6} {'gate um2':>10} {'diff um2':>10} {'active um2':>11}")
    for name, devices, gate, diffusion, active in rows:
        print(f"{name:<14} {devices:>6} {gate:>10.2f} {diffusion:>10.2f} {active:>11.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

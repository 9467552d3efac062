#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# doc/plots/plot_read.py  read waveforms of a whole-macro bench run
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from swadec import raw  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot one read of a bench run")
    parser.add_argument("raw_file")
    parser.add_argument("vectors")
    parser.add_argument("output")
    parser.add_argument("--read", type=int, default=2, help="index among the reads")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    waves = raw.load(args.raw_file)
    plan = json.loads(pathlib.Path(args.vectors).read_text())
    reads = [entry for entry in plan["accesses"] if entry["kind"] == "read"]
    entry = reads[args.read]
    start = entry["slot0_ns"] - 2.0
    stop = entry["slot0_ns"] + entry["slots"] * plan["slot_ns"]
    time = waves.time * 1e9
    window = (time >= start) & (time <= stop)
    row = entry["address"]

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    axes[0].plot(time[window], waves.trace("v(clk)")[window], label="clk", lw=0.8)
    axes[0].plot(time[window], waves.trace(f"v(xmacro.wl{row})")[window], label=f"wl{row}")
    axes[0].plot(time[window], waves.trace("v(sae)")[window], label="sae")
    axes[1].plot(time[window], waves.trace("v(xmacro.bl0)")[window], label="bl0")
    axes[1].plot(time[window], waves.trace("v(xmacro.blb0)")[window], label="blb0")
    axes[2].plot(time[window], waves.trace("v(q0)")[window], label="q0")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(args.title or f"read of word {row}")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draw the datasheet's curves into doc/ from the recorded model runs: DNL and INL of the model's
draws and the sine's spectrum from model/parameters.toml, and the test-mode levels against the
endpoint line from doc/model_levels.csv."""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import enob, linearity  # noqa: E402
from model.parameters import load  # noqa: E402
from model.plots import DPI, SIZE, spectrum_plot, transfer_plot  # noqa: E402

def endpoint_errors(levels, lsb_v):
    """Each code's level against the line through codes 0 and 255, in LSB."""
    codes = sorted(levels)
    slope = (levels[255] - levels[0]) / 255
    return codes, [(levels[code] - levels[0] - code * slope) / lsb_v for code in codes]


def levels_plot(path, lsb_v):
    records = {}
    with (ROOT / "doc" / "model_levels.csv").open() as handle:
        for row in csv.DictReader(handle):
            corner = records.setdefault(row["corner"], {"transistor": {}, "model": {}})
            corner["transistor"][int(row["code"])] = float(row["transistor_v"])
            corner["model"][int(row["code"])] = float(row["model_v"])
    if not records:
        sys.exit("doc/model_levels.csv holds no levels")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for (corner, kinds), colour in zip(records.items(), ("tab:blue", "tab:green", "tab:red")):
        for kind, style in (("transistor", "o-"), ("model", "x--")):
            codes, errors = endpoint_errors(kinds[kind], lsb_v)
            axes.plot(codes, errors, style, color=colour, label=f"{corner}, {kind}")
    axes.axhline(0.5, color="grey", linewidth=0.6)
    axes.axhline(-0.5, color="grey", linewidth=0.6)
    axes.set_xlabel("forced code")
    axes.set_ylabel("level against the endpoint line (LSB)")
    axes.set_title("Test-mode levels: extracted array with schematic switches, and the model", fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    params = load(ROOT / "model" / "parameters.toml")
    transfer_plot(linearity(params), params.corner, ROOT / "doc" / "model_linearity.png")
    spectrum_plot(enob(params), params.corner, ROOT / "doc" / "model_spectrum.png")
    levels_plot(ROOT / "doc" / "test_levels.png", 2 * params.vref_v / 256)


if __name__ == "__main__":
    main()

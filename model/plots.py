"""DNL and INL of the linearity draws and the sine's spectrum, as PNG files."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import enob, linearity
from .parameters import ParameterError, load

SIZE = (6, 4)
DPI = 100


def transfer_plot(result, corner, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    codes = np.arange(1, 256)
    for dnl, inl in zip(result.dnl_lsb, result.inl_lsb):
        top.plot(codes[:-1], dnl, color="tab:blue", alpha=0.1, linewidth=0.6)
        bottom.plot(codes, inl, color="tab:red", alpha=0.1, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"{len(result.dnl_lsb)} draws at {corner}: DNL p90 {result.dnl_p90_lsb:.3f}, "
                  f"INL p90 {result.inl_p90_lsb:.3f} LSB (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def spectrum_plot(result, corner, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(result.frequency_hz[1:] / 1e3, result.spectrum_dbfs[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-120, 5)
    axes.set_title(f"Sine at {corner}: SINAD {result.sinad_db:.2f} dB, ENOB {result.enob_bits:.2f} bit (model)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--parameters", type=Path, default=Path("model/parameters.toml"))
    arguments = parser.parse_args(argv)
    try:
        params = load(arguments.parameters)
    except ParameterError as error:
        sys.exit(f"plots: {error}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    transfer_plot(linearity(params), params.corner, arguments.out / f"linearity_{params.corner}.png")
    spectrum_plot(enob(params), params.corner, arguments.out / f"spectrum_{params.corner}.png")


if __name__ == "__main__":
    main()

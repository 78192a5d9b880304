"""Datasheet plots from the model benches' results (model.json in each run folder)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import model  # noqa: E402

SIZE = (6.0, 3.4)


def read(path):
    values = json.loads(Path(path).read_text())
    if "figures" not in values:
        raise ValueError(f"{path}: no figures")
    return values


def transfer(result, png, label):
    values = read(result)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(values["curve_input"], values["curve_residue"], color="tab:blue", lw=1, label="model")
    axes.plot(values["transfer_input"], values["transfer_residue"], "o", color="tab:red", ms=4,
              label="transistors")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("held residue r(1) (V)")
    axes.set_title(f"Residue transfer, {label}: worst difference "
                   f"{values['figures']['match_error_mv']:.2f} mV")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def spectrum(result, png, label):
    values = read(result)
    levels = np.asarray(values["levels_dbfs"])
    frequency = np.arange(levels.size) * model.SAMPLE_RATE / model.RECORD / 1e3
    figures = values["figures"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], levels[1:], color="tab:blue", lw=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model spectrum, {label}: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def linearity(result, png, label):
    values = read(result)
    codes = np.asarray(values["codes"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    upper.plot(codes, values["dnl"], color="tab:blue", lw=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model linearity after calibration, {label}")
    lower.plot(np.append(codes, codes[-1] + 1), values["inl"], color="tab:green", lw=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kinds = {"transfer": transfer, "spectrum": spectrum, "linearity": linearity}
    if len(argv) != 4 or argv[0] not in kinds:
        print("usage: python3 -m swecyc.plots transfer|spectrum|linearity MODEL_JSON PNG LABEL")
        return 2
    kinds[argv[0]](argv[1], argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())

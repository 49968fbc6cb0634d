"""Datasheet plots from a signoff run of signoff/adc.toml and a mismatch record.

usage: python3 scripts/plots.py RUNDIR MISMATCHDIR OUTDIR

RUNDIR is the output folder of `signoff run signoff/adc.toml`: the model bench leaves each
corner's measured parameters in spec/model/CORNER/parameters.txt, and spec/values.csv holds every
row's figure. MISMATCHDIR is the --out folder of `make mismatch`.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import adc_model  # noqa: E402
import mismatch  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SEED = 1
LOOP_ROWS = {
    "stage 1 sample": "loop1_pm_sample", "stage 1 add": "loop1_pm_add",
    "stage 1 refuge": "loop1_pm_refuge", "stage 1 store": "loop1_pm_store",
    "stage 2 sample": "loop2_pm_sample", "stage 2 hold": "loop2_pm_hold",
}
FIGURE_SIZE = (6.4, 3.6)


def model_parameters(run_dir):
    """Measured model parameters by corner."""
    found = {}
    for path in sorted(pathlib.Path(run_dir).glob("spec/model/*/parameters.txt")):
        found[path.parent.name] = adc_model.Parameters.from_text(path.read_text())
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SystemExit(f"no model parameters under {run_dir} for {', '.join(missing)}")
    return found


def row_values(run_dir):
    """Figures of each row at each corner from spec/values.csv."""
    path = pathlib.Path(run_dir, "spec", "values.csv")
    if not path.exists():
        raise SystemExit(f"no {path}")
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])
    return values


# PLOTS

def linearity_plot(parameters, path):
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    codes = np.arange(1, adc_model.CODES)
    for corner in CORNERS:
        linearity = adc_model.inl_dnl(parameters[corner])
        inl_axis.plot(codes, linearity.inl, linewidth=0.8,
                      label=f"{corner} ({linearity.inl_max:.2f})")
        dnl_axis.plot(codes[:-1], linearity.dnl, linewidth=0.8,
                      label=f"{corner} ({linearity.dnl_max:.2f})")
    for axis, name in ((inl_axis, "INL (LSB)"), (dnl_axis, "DNL (LSB)")):
        axis.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-0.5, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylabel(name)
        axis.legend(fontsize=7, ncol=4, loc="lower center")
        axis.grid(alpha=0.3)
    dnl_axis.set_xlabel("code")
    inl_axis.set_title("Model with parameters measured on transistors, terminal-based")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def spectrum_plot(parameters, path):
    results = {corner: adc_model.enob(parameters[corner], SEED) for corner in CORNERS}
    corner = min(results, key=lambda name: results[name][0])
    enob_bits, spectrum = results[corner]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    frequency = np.arange(spectrum.size) / adc_model.SINE_SAMPLES
    axis.plot(frequency[1:], spectrum[1:], linewidth=0.6)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model at {corner}: ENOB {enob_bits:.2f} bit, noise estimated")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def loop_plot(values, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    width = 0.8 / len(CORNERS)
    positions = np.arange(len(LOOP_ROWS))
    for index, corner in enumerate(CORNERS):
        margins = []
        for row in LOOP_ROWS.values():
            if (row, corner) not in values:
                raise SystemExit(f"no figure of {row} at {corner}")
            margins.append(values[(row, corner)])
        axis.bar(positions + (index - 1.5) * width, margins, width, label=corner)
    axis.axhline(60, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xticks(positions, list(LOOP_ROWS), rotation=20, fontsize=8)
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("Stage 1 extracted, stage 2 schematic")
    axis.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def offset_plot(mismatch_dir, path):
    by_corner = mismatch.offsets(mismatch_dir)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    bins = np.arange(-1.5, 1.55, 0.1)
    for corner, samples in sorted(by_corner.items()):
        lsb = [value for _, value in samples]
        axis.hist(lsb, bins=bins, alpha=0.6, label=f"{corner}, {len(lsb)} seeds")
    axis.axvline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("shorted-input offset, normal codes (LSB)")
    axis.set_ylabel("seeds")
    axis.set_title("Offset under mismatch, transistors with stage 1 extracted")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit(__doc__)
    run_dir, mismatch_dir, out_dir = arguments
    out = pathlib.Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    parameters = model_parameters(run_dir)
    linearity_plot(parameters, out / "linearity.png")
    spectrum_plot(parameters, out / "spectrum.png")
    loop_plot(row_values(run_dir), out / "loop_margins.png")
    offset_plot(mismatch_dir, out / "offset_histogram.png")


if __name__ == "__main__":
    main(sys.argv[1:])

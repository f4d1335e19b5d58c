"""Datasheet curves from a sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oxwake import measure, network  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)


def bench_dir(run, bench, corner):
    folder = Path(run) / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no run of bench {bench} at {corner}")
    return folder


def save(figure, name):
    output = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    print(f"plot_datasheet: wrote {output.relative_to(ROOT)}", flush=True)


def plot_rf(run):
    figure, (gain_axis, loss_axis) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for corner in CORNERS:
        data = measure.read_wrdata(bench_dir(run, "rf", corner) / "rf.txt", ["zin_real", "zin_imag", "gain"])
        frequency = data["time"] / 1e6
        reflection = network.reflection(data["zin_real"] + 1j * data["zin_imag"])
        gain_axis.plot(frequency, network.gain_db(data["gain"]), color=COLOURS[corner], label=corner)
        loss_axis.plot(frequency, -20 * np.log10(np.abs(reflection)), color=COLOURS[corner], label=corner)
    gain_axis.set(xlabel="Frequency (MHz)", ylabel="Gain (dB)", title="Balun gain, calibrated code")
    loss_axis.axhline(10, color="grey", linestyle="--", linewidth=0.8)
    loss_axis.set(xlabel="Frequency (MHz)", ylabel="Return loss (dB)", title="Return loss, calibrated code")
    gain_axis.legend()
    save(figure, "datasheet_rf.png")


def plot_counts(run):
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(6.4, 4.8), sharex=True)
    for axis, corner in zip(axes, CORNERS):
        data = np.loadtxt(bench_dir(run, "model", corner) / "counts.txt", ndmin=2)
        axis.bar(data[:, 0], data[:, 1], color=COLOURS[corner], width=0.8)
        axis.axhline(32, color="grey", linestyle="--", linewidth=0.8)
        axis.set(ylabel="Ones", ylim=(0, 70))
        axis.text(0.01, 0.8, corner, transform=axis.transAxes)
    axes[0].set_title("Ones of 64 samples at each code during calibration (model)")
    axes[-1].set(xlabel="Code")
    save(figure, "datasheet_counts.png")


def plot_ber(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = np.loadtxt(bench_dir(run, "model", corner) / "ber.txt", ndmin=2)
        axis.semilogy(data[:, 0], data[:, 1], marker="o", color=COLOURS[corner], label=corner)
    axis.axhline(1e-3, color="grey", linestyle="--", linewidth=0.8)
    axis.set(xlabel="Input power (dBm)", ylabel="Bit error rate", title="Bit error rate (model)")
    axis.legend()
    save(figure, "datasheet_ber.png")


def plot_bursts(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = np.loadtxt(bench_dir(run, "model", corner) / "bursts.txt", ndmin=2)
        axis.semilogx(data[:, 0], data[:, 1], marker="o", color=COLOURS[corner], label=corner, base=2)
    axis.axhline(-42, color="grey", linestyle="--", linewidth=0.8)
    axis.set(xlabel="Burst length from the listening state (bits)", ylabel="Sensitivity (dBm)",
             title="Sensitivity for a bit error rate of 1e-3 (model)")
    axis.legend()
    save(figure, "datasheet_bursts.png")


def plot_pattern(run, corner="tt"):
    data = measure.read_wrdata(bench_dir(run, "pattern", corner) / "pattern.txt", ["bb_out", "vref", "data_out", "vth"])
    time = data["time"] * 1e6
    figure, (baseband_axis, data_axis) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    baseband_axis.plot(time, (data["bb_out"] - data["vref"]) * 1e3, color="tab:blue", label="bb_out - vref")
    baseband_axis.plot(time, (data["vth"] - data["vref"]) * 1e3, color="grey", linestyle="--", label="vth - vref")
    baseband_axis.set(ylabel="mV", title=f"Pattern 10110010 at -35 dBm, {corner} (extracted core)")
    baseband_axis.legend(loc="upper right")
    data_axis.plot(time, data["data_out"], color="tab:red")
    data_axis.set(xlabel="Time (us)", ylabel="data_out (V)")
    save(figure, "datasheet_pattern.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "oxwake" / "spec"),
                        help="folder of the run's benches")
    args = parser.parse_args(argv)
    plot_rf(args.run)
    plot_counts(args.run)
    plot_ber(args.run)
    plot_bursts(args.run)
    plot_pattern(args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())

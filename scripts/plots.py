# ==============================================================================
# plots.py  Datasheet curves from the run folders of a sign-off run
# ==============================================================================
"""Draw the filter response, the tone spectrum, the wake-up and the DAC's
linearity from the records that the response, tone, wake and dnl
testbenches leave in their run folders, and write them as small PNG files.
Every file it writes is generated, and the datasheet names the run."""

import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cirta.dnl import dnl_lsb, inl_lsb, read_points  # noqa: E402
from cirta.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE    = (6.0, 3.2)
BENCH   = Path(__file__).resolve().parents[1] / "bench"


def bench_module(name):
    """A testbench script as a module, for the hand-over instants of its two runs."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def response(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        for name, style, mode in (("response.txt", "-", "narrow"), ("wide_response.txt", "--", "wide")):
            table = np.loadtxt(spec / "response" / corner / name)
            axes.semilogx(table[:, 0], table[:, 1], style, color=colour, label=f"{corner}, {mode}")
    axes.set(xlim=(1e3, 3e6), ylim=(-40, 10), xlabel="Frequency (Hz)", ylabel="Gain from v(n1) at 1 Hz (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "response.png", dpi=100)


def tone(spec, out):
    # the whole circuit's record starts at the hand-over from the analog path
    time, (value, _) = read_wrdata(spec / "tone" / "tt" / "tone.txt", 2)
    time = time + bench_module("tone").Mode(wide=False).handover_s
    periods, points, start = 1, 2048, 56e-6
    if time[0] > start or time[-1] < start + periods / 20e3 * (1 - 1e-9):
        raise ValueError("the tone record does not cover its analysed period")
    grid = start + np.arange(points) * (periods / 20e3) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) * 2 / points
    frequency = np.arange(len(spectrum)) * 20e3 / periods
    shown = (frequency > 0) & (frequency <= 200e3)
    level = 20 * np.log10(np.maximum(spectrum[shown], 1e-9) / spectrum[periods])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.stem(frequency[shown] / 1e3, level, bottom=-120, basefmt=" ")
    axes.set(xlim=(0, 200), ylim=(-120, 5), xlabel="Frequency (kHz), one period from 56 us",
             ylabel="Output (dBc)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "tone.png", dpi=100)


def wake(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    handover = bench_module("wake").HANDOVER_S
    for corner in CORNERS:
        # the whole circuit to the hand-over, then the analog path alone
        time, (value, *_) = read_wrdata(spec / "wake" / corner / "wake.txt", 8)
        rest_time, (rest, _) = read_wrdata(spec / "wake" / corner / "wake_rest.txt", 2)
        time = np.concatenate([time, rest_time[1:] + handover])
        value = np.concatenate([value, rest[1:]])
        axes.plot(time * 1e6, value, label=corner)
    axes.set(xlabel="Time (us), pd released at 2.13 us", ylabel="out (V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=100)


def linearity(spec, out):
    folders = sorted((spec / "dnl").glob("tt_sample_*"))
    if not folders:
        raise ValueError(f"no mismatch samples of the dnl testbench under {spec / 'dnl'}")
    dnl, inl = [], []
    for folder in folders:
        levels = read_points(folder / "dnl_points.txt")["level"]
        dnl.append(dnl_lsb(levels))
        inl.append(inl_lsb(levels))
    dnl, inl = np.array(dnl), np.array(inl)
    worst = int(np.argmax(np.max(np.abs(inl), axis=1)))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    upper.fill_between(np.arange(1, 256), dnl.min(axis=0), dnl.max(axis=0), step="mid", alpha=0.5,
                       label="range of the samples")
    lower.fill_between(np.arange(256), inl.min(axis=0), inl.max(axis=0), alpha=0.5, label="range of the samples")
    lower.plot(np.arange(256), inl[worst], linewidth=0.8, color="black", label=f"{folders[worst].name}")
    lower.legend(fontsize=8)
    upper.set(ylabel="DNL (LSB)", ylim=(-0.6, 0.6),
              title=f"DAC core, tt, {len(folders)} mismatch samples, untrimmed")
    lower.set(xlabel="Code", ylabel="INL (LSB)", xlim=(0, 255))
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("run", type=Path, help="build/signoff/NAME")
    parser.add_argument("-o", "--output", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    for draw in (response, tone, wake, linearity):
        draw(spec, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

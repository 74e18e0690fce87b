# ==============================================================================
# model_records.py  Long model records from the model bench's parameters
# ==============================================================================
"""Records too long for CI, run on the parameter files that the model
testbench writes at each corner: the spectrum of a long tone record, the
DAC's linearity over many unit mismatch draws, the resistors' noise, and
the calibration over many comparator offsets. Prints a record and writes the spectrum plot."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cirta import model  # noqa: E402

# ------------------------------------------------------------------------------
# Record sizes and budgets
# ------------------------------------------------------------------------------
SPECTRUM_SAMPLES = 65536
UNIT_SIGMA       = 0.02
MISMATCH_DRAWS   = 1000
SFDR_DRAWS       = 100
OFFSET_SIGMA_V   = 5e-3
OFFSET_DRAWS     = 1000
SEED             = 7
SIZE             = (6.0, 3.2)


def linearity_record(levels):
    rng_seeds = range(SEED, SEED + MISMATCH_DRAWS)
    worst_dnl, worst_inl, monotonic = [], [], 0
    for seed in rng_seeds:
        dnl, inl = model.linearity(model.mismatched_levels(levels, UNIT_SIGMA, seed))
        worst_dnl.append(np.max(np.abs(dnl)))
        worst_inl.append(np.max(np.abs(inl)))
        monotonic += int(np.all(dnl > -1))
    return np.array(worst_dnl), np.array(worst_inl), monotonic


def calibration_record(parameters):
    rng = np.random.default_rng(SEED)
    offsets = rng.normal(0.0, OFFSET_SIGMA_V, OFFSET_DRAWS)
    codes = np.array([model.model_code(parameters, offset) for offset in offsets])
    gains = {code: model.gain_figures(parameters, int(code))["gain_75k_rel_db"] for code in np.unique(codes)}
    return codes, np.array([gains[code] for code in codes])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the Cirta model")
    parser.add_argument("parameters", type=Path, nargs="+", help="model_parameters.json of each corner")
    parser.add_argument("-o", "--output", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    for path in args.parameters:
        parameters = model.load_parameters(path)
        corner, code = parameters["corner"], model.model_code(parameters)
        levels = model.dac_levels(parameters)
        print(f"{corner}: {path}")
        print(f"  model code {code}, transistor search code {parameters['trim_code']}")

        grid, shape = model.filter_grid(parameters, code, SPECTRUM_SAMPLES)
        frequency, output, cycles = model.tone_spectrum(grid, shape, levels, SPECTRUM_SAMPLES)
        sfdr = model.sfdr_dbc(frequency, output, cycles)
        print(f"  spectrum: {SPECTRUM_SAMPLES} samples, {frequency[cycles] / 1e3:.3f} kHz full scale, "
              f"SFDR {sfdr:.1f} dBc to {frequency[-1] / 1e6:g} MHz")
        spread = []
        for seed in range(SEED, SEED + SFDR_DRAWS):
            found = model.tone_spectrum(grid, shape, model.mismatched_levels(levels, UNIT_SIGMA, seed),
                                        SPECTRUM_SAMPLES)
            spread.append(model.sfdr_dbc(*found))
        print(f"  spectrum under mismatch: {SFDR_DRAWS} draws at unit sigma {UNIT_SIGMA:.0%}, "
              f"SFDR {min(spread):.1f} dBc worst, {np.median(spread):.1f} dBc median")

        worst_dnl, worst_inl, monotonic = linearity_record(levels)
        print(f"  linearity: {MISMATCH_DRAWS} draws at unit sigma {UNIT_SIGMA:.0%}, "
              f"DNL max {worst_dnl.max():.3f} LSB (median {np.median(worst_dnl):.3f}), "
              f"INL max {worst_inl.max():.3f} LSB (median {np.median(worst_inl):.3f}), "
              f"{monotonic} monotonic")

        noise = model.integrated_noise(parameters, code) * 1e6
        print(f"  noise: resistors alone, 1 to 150 kHz, {noise:.1f} uVrms")

        codes, gains = calibration_record(parameters)
        print(f"  calibration: {OFFSET_DRAWS} comparator offsets at sigma {OFFSET_SIGMA_V * 1e3:g} mV, "
              f"codes {codes.min()} to {codes.max()}, 75 kHz gain {gains.mean():.3f} dB mean, "
              f"{gains.std():.3f} dB sigma, {gains.min():.3f} to {gains.max():.3f} dB")

        if corner == "tt":
            shown = (frequency > 0) & (frequency <= 1e6)
            level = 20 * np.log10(np.maximum(output[shown], 1e-12) / output[cycles])
            figure, axes = plt.subplots(figsize=SIZE)
            axes.plot(frequency[shown] / 1e3, level, linewidth=0.6)
            axes.set(xlim=(0, 1000), ylim=(-140, 5), xlabel="Frequency (kHz)",
                     ylabel="Output (dBc)", title=f"Model, tt, {SPECTRUM_SAMPLES} samples, full scale")
            axes.grid(True, alpha=0.3)
            figure.tight_layout()
            figure.savefig(args.output / "model_spectrum.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())

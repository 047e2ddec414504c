#!/usr/bin/env python3
import argparse
import json
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spectra", help="spectra.json that the model bench's noise estimate writes")
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    record = json.loads(Path(args.spectra).read_text())
    offsets = np.asarray(record["offsets_hz"])

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.semilogx(offsets, 10 * np.log10(record["free_ring"]), ":", color="0.5", label="free-running ring")
    for name, spectrum in record["sources"].items():
        axes.semilogx(offsets, 10 * np.log10(np.maximum(spectrum, 1e-30)), label=name)
    axes.semilogx(offsets, 10 * np.log10(record["total"]), "k", linewidth=2,
                  label=f"total, {record['jitter_ps']:.2f} ps rms")
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7)
    axes.set_title(f"phase noise at {record['f_out_hz'] / 1e9:.1f} GHz, {record['corner']}, estimate "
                   f"(BSIM-CMG default noise, reference noise left out)\nrun {args.run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=72)


if __name__ == "__main__":
    main()

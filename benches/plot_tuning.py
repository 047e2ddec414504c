#!/usr/bin/env python3
import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="csv written by osc.py --csv at tt")
    parser.add_argument("--run", required=True, help="name of the osc run the table comes from")
    parser.add_argument("--out", default=str(ROOT / "plots/tuning_tt.png"))
    args = parser.parse_args()

    bands = defaultdict(list)
    with open(args.table, newline="") as handle:
        for row in csv.DictReader(handle):
            bands[int(row["band"])].append((float(row["vctrl_v"]), float(row["freq_ghz"])))

    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    for band, points in sorted(bands.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                  color=plt.cm.viridis(band / 15), label=str(band) if band % 5 == 0 or band == 15 else None)
    axes.axhspan(3.0, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring tuning, transistor osc bench at tt 0.70 V 25 C\nrun {args.run}", fontsize=9)
    axes.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()

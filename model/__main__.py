import argparse
import json
import math

from model import linear, loop
from model.params import from_blocks, nominal


def worst_bandwidth(table, reference):
    """Bandwidth over the divides that lies farthest, as a ratio, from the reference."""
    return max((entry["bandwidth_mhz"] for entry in table.values()),
               key=lambda value: abs(math.log(value / reference)))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--blocks", help="JSON file of block-bench figures keyed by LoopParams field")
    arguments = parser.parse_args()

    if arguments.blocks:
        with open(arguments.blocks) as handle:
            params = from_blocks(json.load(handle))
    else:
        params = nominal()

    table = linear.sweep(params)
    design = linear.figures(params)
    sampled = linear.sampled_figures(params)
    figures = {
        "bandwidth_mhz": worst_bandwidth(table, design["bandwidth_mhz"]),
        "bandwidth_min_mhz": min(entry["bandwidth_mhz"] for entry in table.values()),
        "bandwidth_max_mhz": max(entry["bandwidth_mhz"] for entry in table.values()),
        "peaking_db": max(entry["peaking_db"] for entry in table.values()),
        "crossover_mhz": design["crossover_mhz"],
        "phase_margin_deg": design["phase_margin_deg"],
        "sampled_bandwidth_mhz": sampled["bandwidth_mhz"],
        "sampled_peaking_db": sampled["peaking_db"],
        "lock_ns": loop.lock_ns(params),
        "pullin_ns": loop.pull_in(params),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

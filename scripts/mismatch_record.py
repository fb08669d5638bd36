#!/usr/bin/env python3
# ============================================================================
# mismatch_record.py  record of offsets before and after trim
# ============================================================================

import argparse
import glob
import math
import os
import re
import sys
import textwrap

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..")]

from rouself import mismatch, trim  # noqa: E402
from rouself.ngspice import SimulationError  # noqa: E402

TEMP_KEYS = ("0", "27", "70")
WINDOW_MV = (1.0, 2.0)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", os.path.basename(folder))
    return int(match.group(1)) if match else None


def header_temp(folder):
    with open(os.path.join(folder, "header.spice")) as source:
        for line in source:
            if line.lower().startswith(".temp"):
                return f"{float(line.split()[1]):g}"
    raise SimulationError(f"{folder}: header has no .temp line")


def load_offsets(out, expected):
    samples = {}
    pattern = os.path.join(out, "offsets", "spec", "offsets", "*", mismatch.OFFSETS_FILE)
    for path in glob.glob(pattern):
        number = sample_number(os.path.dirname(path))
        if number is not None:
            samples[number] = mismatch.load_json(path)
    missing = sorted(set(range(1, expected + 1)) - set(samples))
    if missing:
        raise SimulationError(f"no offsets record for samples {missing}")
    return samples


def load_conditions(out):
    nominal = {}
    for path in glob.glob(os.path.join(out, "condition", "spec", "condition", "*",
                                       mismatch.CONDITION_FILE)):
        record = mismatch.load_json(path)
        nominal[f"{record['temp']:g}"] = record
    missing = [key for key in TEMP_KEYS if key not in nominal]
    if missing:
        raise SimulationError(f"no nominal blocks at {', '.join(missing)} C")
    return nominal


def load_transistor_samples(out):
    """Code and threshold of each threshold_mismatch run, by sample and temperature."""
    found = {}
    for folder in glob.glob(os.path.join(out, "threshold", "spec", "threshold", "*")):
        number = sample_number(folder)
        if number is None:
            continue
        figures = {}
        with open(os.path.join(folder, "command.log"), errors="replace") as source:
            for line in source:
                match = FIGURE.match(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
        if "code" not in figures or "threshold_mv" not in figures:
            raise SimulationError(f"{folder}: no code or threshold in its log")
        found[(number, header_temp(folder))] = (int(figures["code"]), figures["threshold_mv"])
    if not found:
        raise SimulationError("no transistor samples in the threshold run")
    return found


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def stats_row(name, values, unit):
    stats = mismatch.summary(values)
    return (f"| {name} | {stats['mean']:.3f} | {stats['sigma']:.3f} | {stats['least']:.3f} | "
            f"{stats['greatest']:.3f} | {unit} |")


def plot(path, results, transistor, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8))
    untrimmed = [result["untrimmed_mv"] for result in results.values()]
    trimmed = [result["thresholds"]["27"] for result in results.values()
               if result["code"] is not None]
    bins = np.linspace(0, max(4.0, max(untrimmed) + 0.2), 41)
    left.hist(untrimmed, bins=bins, alpha=0.6, label="code 15, untrimmed")
    left.hist(trimmed, bins=bins, alpha=0.6, label="trimmed code")
    left.axvspan(*WINDOW_MV, color="0.9", zorder=0)
    left.set_xlabel("threshold at 27 C (mV peak)")
    left.set_ylabel("samples")
    left.legend(fontsize=8)

    temps = [float(key) for key in TEMP_KEYS]
    for result in results.values():
        if result["code"] is not None:
            right.plot(temps, [result["thresholds"][key] for key in TEMP_KEYS], color="C0",
                       alpha=0.15, linewidth=0.8)
    for key, marker in (("0", "o"), ("70", "s")):
        points = [(number, value[1]) for (number, temp), value in transistor.items() if temp == key]
        if points:
            right.scatter([float(key)] * len(points), [value for _, value in points], color="C3",
                          marker=marker, s=14, zorder=3,
                          label="transistor samples 1 to 10" if key == "0" else None)
    right.axhline(WINDOW_MV[0], color="k", linewidth=0.8, linestyle="--")
    right.axhline(WINDOW_MV[1], color="k", linewidth=0.8, linestyle="--")
    right.set_xlabel("temperature (C)")
    right.set_ylabel("trimmed threshold (mV peak)")
    right.legend(fontsize=8)
    title = f"Model over {len(results)} mismatch samples, tt at 1.8 V, from {run}"
    figure.suptitle(textwrap.fill(title, 120), fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="folder of the three runs, build/mismatch")
    parser.add_argument("run", help="words that name the run")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--output", default="doc/mismatch.md")
    parser.add_argument("--plot", default="doc/mismatch.png")
    arguments = parser.parse_args()

    offsets = load_offsets(arguments.out, arguments.samples)
    nominal = load_conditions(arguments.out)
    transistor = load_transistor_samples(arguments.out)

    results = {}
    for number in sorted(offsets):
        sample = offsets[number]
        code, thresholds = mismatch.sample_thresholds(nominal, sample)
        at_27 = sample["temps"]["27"]
        untrimmed = mismatch.condition_from_record(nominal["27"], at_27["offsets_mv"],
                                                   at_27["trip_mv"])
        results[number] = {
            "seed": sample["seed"], "code": code, "thresholds": thresholds,
            "offset_mv": at_27["offsets_mv"][mismatch.NOMINAL_CODE],
            "trip_mv": at_27["trip_mv"],
            "margin_mv": untrimmed.margin_mv(mismatch.NOMINAL_CODE),
            "untrimmed_mv": untrimmed.threshold_mv(mismatch.NOMINAL_CODE),
            "draw_mv": sample["draw_difference_mv"],
        }

    def column(name):
        return [result[name] for result in results.values()]

    trimmed = {number: result for number, result in results.items() if result["code"] is not None}
    rejected = sorted(set(results) - set(trimmed))
    seeds = sorted(int(result["seed"]) for result in results.values())
    lines = [
        "# Offsets before and after trim", "",
        f"Generated by scripts/mismatch_record.py from {arguments.run}.", "",
        "## Method", "",
        f"Mismatch samples 1 to {arguments.samples} of the offsets bench (mismatch/mismatch.toml) "
        f"ran at tt, 1.8 V, with ngspice seeds {seeds[0]} to {seeds[-1]} (sample k draws seed k, "
        "as in the threshold_mismatch row). Each sample is the whole receiver deck of the "
        "threshold bench, so every device takes the same draw as in that bench. The replica's "
        "offset (det_rep less det_main, no carrier) is read from the operating point at every "
        "code at "
        "0, 27 and 70 C. The comparator's trip point is found at code 15 by a DC sweep of a "
        "source in series with its inp, in a copy of the macro that only this bench uses.", "",
        "The copy was checked against the plain receiver in every sample: the offset at code 15 "
        "and the threshold voltages of the comparator's XMB1 and the DAC's XMR1 differed by at "
        f"most {max(result['draw_mv'] for result in results.values()):.2g} mV.", "",
        "The model (rouself/model.py) takes the amplifier's gain, the gate coupling and the "
        "detector law from nominal block runs at 0, 27 and 70 C (the condition bench), and each "
        "sample's own offsets and trip point. The product trim procedure runs against the model "
        "at 27 C and 1.8 V, and the threshold at each temperature follows with the code held.", "",
        "## Before trim", "",
        "Untrimmed figures at 27 C, code 15, over the samples:", "",
        "| Figure | Mean | Sigma | Least | Greatest | Unit |",
        "|---|---|---|---|---|---|",
        stats_row("replica offset", column("offset_mv"), "mV"),
        stats_row("comparator trip point", column("trip_mv"), "mV"),
        stats_row("margin, offset plus trip", column("margin_mv"), "mV"),
        stats_row("threshold at code 15 (model)", column("untrimmed_mv"), "mV peak"),
        "",
        "A threshold of 0 at code 15 is a sample whose data is high with no carrier at that code.",
        "", "## After trim", "",
    ]
    if rejected:
        lines.append(f"The trim rejected {len(rejected)} samples: {', '.join(map(str, rejected))}.")
    else:
        lines.append("The trim accepted every sample.")
    codes = [result["code"] for result in trimmed.values()]
    lines += [f"Codes ran from {min(codes)} to {max(codes)}. Trimmed thresholds by the model:", "",
              "| Temperature | Mean | Sigma | Least | Greatest | Outside 1.0 to 2.0 mV |",
              "|---|---|---|---|---|---|"]
    for key in TEMP_KEYS:
        values = [result["thresholds"][key] for result in trimmed.values()]
        stats = mismatch.summary(values)
        lines.append(f"| {key} C | {stats['mean']:.3f} | {stats['sigma']:.3f} | "
                     f"{stats['least']:.3f} | {stats['greatest']:.3f} | "
                     f"{mismatch.outside(values, *WINDOW_MV)} of {len(values)} |")
    misses = [(number, result) for number, result in trimmed.items()
              if mismatch.outside(result["thresholds"].values(), *WINDOW_MV)]
    all_outside = len(misses) + len(rejected)
    lines += ["", f"{all_outside} of {len(results)} samples fall outside 1.0 to 2.0 mV at one "
              "temperature or more, or were rejected by the trim."]
    if misses:
        lines += ["", "| Sample | Code | 0 C | 27 C | 70 C |", "|---|---|---|---|---|"]
        for number, result in misses:
            values = " | ".join(f"{result['thresholds'][key]:.3f}" for key in TEMP_KEYS)
            lines.append(f"| {number} | {result['code']} | {values} |")

    lines += ["", "## Model against transistors", "",
              "The threshold bench's mismatch samples ran in the same make target "
              "(signoff/rouself.toml, threshold_mismatch, 1.8 V, tt), with the trim search on "
              "the transistors. Thresholds are in mV peak.", "",
              "| Sample | Model code | Transistor code | Model 0 C | Transistor 0 C | "
              "Model 70 C | Transistor 70 C | Largest difference |",
              "|---|---|---|---|---|---|---|---|"]
    differences = []
    for number in sorted({number for number, _ in transistor}):
        result = results.get(number)
        if result is None or result["code"] is None:
            lines.append(f"| {number} | none | | | | | | |")
            continue
        cells, worst, transistor_codes = [], 0.0, set()
        for key in ("0", "70"):
            if (number, key) not in transistor:
                cells += [f"{result['thresholds'][key]:.3f}", "none"]
                continue
            code, value = transistor[(number, key)]
            transistor_codes.add(code)
            cells += [f"{result['thresholds'][key]:.3f}", f"{value:.3f}"]
            worst = max(worst, abs(result["thresholds"][key] - value))
        differences.append(worst)
        lines.append(f"| {number} | {result['code']} | "
                     f"{', '.join(map(str, sorted(transistor_codes)))} | " + " | ".join(cells)
                     + f" | {worst:.3f} |")
    if differences:
        lines += ["", f"The largest difference over these samples is {max(differences):.3f} mV, "
                  f"the median {float(np.median(differences)):.3f} mV. The transistor search "
                  "reports the grid point above its threshold, 0.005 mV above it on average."]

    # samples whose code differs: how near the trim carrier the boundary code sits
    for number in sorted({number for number, _ in transistor}):
        result = results.get(number)
        codes = {code for (sample, _), (code, _) in transistor.items() if sample == number}
        if result is None or result["code"] is None or codes == {result["code"]}:
            continue
        boundary = min(codes | {result["code"]})
        at_27 = offsets[number]["temps"]["27"]
        condition = mismatch.condition_from_record(nominal["27"], at_27["offsets_mv"],
                                                   at_27["trip_mv"])
        value = condition.threshold_mv(boundary)
        lines += ["", f"In sample {number} the model trims to code {result['code']} and the "
                  f"transistors to {', '.join(map(str, sorted(codes)))}. The model's threshold at "
                  f"code {boundary} and 27 C is {value:.3f} mV, "
                  f"{abs(value - trim.TARGET_MV):.3f} mV "
                  f"from the trim carrier of {trim.TARGET_MV} mV, so an error of that size in the "
                  "model moves the code by one and the threshold by a step."]

    with open(arguments.output, "w") as target:
        target.write("\n".join(lines) + "\n")
    plot(arguments.plot, results, transistor, arguments.run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  datasheet curves and model table from a CI run
# ============================================================================

import argparse
import json
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..")]

import results_table  # noqa: E402
from rouself import blocks, model  # noqa: E402

CORNERS = ("tt_1v80_27c", "ss_1v62_0c", "ff_1v98_70c")
MODEL_MARKS = (".. model-table-begin", ".. model-table-end")
RESULTS_MARKS = (".. results-table-begin", ".. results-table-end")
TIMING_MARKS = (".. timing-table-begin", ".. timing-table-end")
POWER_MARKS = (".. power-table-begin", ".. power-table-end")
STARTUP_MARKS = (".. startup-table-begin", ".. startup-table-end")
TUNING_MARKS = (".. tuning-table-begin", ".. tuning-table-end")
WIDTH_MARKS = (".. width-table-begin", ".. width-table-end")
RECOVERY_MARKS = (".. recovery-table-begin", ".. recovery-table-end")
TIMING_ROWS = ("chain_width_4mv", "chain_width_10mv", "chain_width_20mv", "slicer_delay",
               "chain_bit_errors", "chain_bit_errors_10mv", "chain_bit_errors_20mv",
               "chain_bit_errors_50mv", "chain_bit_errors_100mv", "chain_bit_errors_300mv",
               "chain_bit_errors_weak_burst")
RECOVERY_ROWS = ("amp_recover_shift", "amp_recover_quiet", "amp_recover_blanking",
                 "chain_bit_errors_overload", "chain_quiet_after_burst")
# Width errors printed by the two chain benches, by carrier in mV
WIDTH_CARRIERS = (("chain", "4mv"), ("chain", "10mv"), ("chain", "20mv"),
                  ("chain_strong", "50mv"), ("chain_strong", "100mv"), ("chain_strong", "300mv"))
POWER_ROWS = ("power", "power_budget", "power_slow_hot")
SHARE_MARKS = (".. share-table-begin", ".. share-table-end")
# Supply current of each block as the power bench prints it, and the power
# bench's run folders: the typical corner and the stretch row's condition
SHARE_BLOCKS = (("amp", "Amplifier"), ("detector", "Detector"), ("trim_dac", "Trim DAC, code 0"),
                ("comparator", "Comparator"), ("bias", "Bias"), ("recovery", "Recovery"),
                ("reference", "Reference source, 20 nA and 1 GOhm"), ("load", "Host input on data"))
SHARE_RUNS = (("tt_1v80_27c", "tt_1v80_27c"),
              ("ss_1v62_0c_temp_70_vdd_1.8", "slow, 70 C, 1.8 V"))
STARTUP_ROWS = ("startup_settle", "startup_quiet")
TUNING_CAPACITANCE_PF = 225.0
SPECIFICATION_ROWS = ("power", "power_slow_hot", "amp_gain", "amp_phase_margin", "amp_noise",
                      "amp_noise_stretch", "threshold", "threshold_mismatch", "function_typical",
                      "chain_bit_errors", "chain_quiet", "startup_settle", "model_threshold")

# Model figures in the datasheet's table: name, words, unit, format
TABLE = (
    ("gain_db", "Gain lf_in to amp_out at 125 kHz", "dB", "{:.2f}"),
    ("closed_loop_gain", "Ci/Cf", "", "{:.2f}"),
    ("bandwidth_khz", "Upper -3 dB frequency", "kHz", "{:.0f}"),
    ("rf_cf_ms", "Rf Cf time constant", "ms", "{:.2f}"),
    ("noise_formula_pair_uv", "Input pair, formula", "uV rms", "{:.1f}"),
    ("noise_formula_feedback_uv", "Rf, kT/(A^2 Cf) in band", "uV rms", "{:.2f}"),
    ("noise_formula_coil_uv", "Coil, kT/C", "uV rms", "{:.2f}"),
    ("noise_formula_total_uv", "Formula total", "uV rms", "{:.1f}"),
    ("noise_uv", "Amplifier .noise, 10 kHz to 1 MHz", "uV rms", "{:.1f}"),
    ("coupling", "Gate coupling at 125 kHz", "", "{:.3f}"),
    ("detector_gain_125k", "det_main less det_rep per volt at 125 kHz", "", "{:.4f}"),
    ("hold_pole_khz", "Hold pole", "kHz", "{:.2f}"),
    ("comparator_pole_khz", "Comparator first pole", "kHz", "{:.2f}"),
    ("slope_factor", "Detector law n", "", "{:.3f}"),
    ("law_fit_error_pct", "Law fit, worst residual", "%", "{:.1f}"),
    ("offset_code15_mv", "Replica offset at code 15", "mV", "{:.3f}"),
    ("trip_mv", "Comparator trip point", "mV", "{:.3f}"),
    ("trim_step_mv", "Mean trim step", "mV", "{:.3f}"),
    ("trim_dnl_lsb", "Worst step against the mean", "LSB", "{:.2f}"),
    ("model_code", "Code from the model's trim", "", "{:.0f}"),
    ("model_threshold_mv", "Model threshold", "mV peak", "{:.3f}"),
    ("transistor_threshold_mv", "Transistor threshold", "mV peak", "{:.3f}"),
    ("threshold_error_mv", "Difference", "mV", "{:.3f}"),
    ("comparator_noise_amplifier_uv", "Comparator input noise: amplifier", "uV rms", "{:.1f}"),
    ("comparator_noise_gate_resistors_uv", "Comparator input noise: gate bias elements, kT/C",
     "uV rms", "{:.1f}"),
    ("comparator_noise_hold_uv", "Comparator input noise: hold capacitors, kT/C", "uV rms",
     "{:.1f}"),
    ("comparator_noise_comparator_uv", "Comparator input noise: comparator", "uV rms", "{:.1f}"),
    ("comparator_noise_total_uv", "Noise at the comparator input, sigma_low", "uV rms",
     "{:.1f}"),
    ("envelope_noise_4mv_uv", "Envelope noise under 4 mV peak", "uV rms", "{:.1f}"),
    ("margin_low_mv", "Margin with no carrier", "mV", "{:.3f}"),
    ("margin_high_4mv_mv", "Margin at 4 mV peak", "mV", "{:.2f}"),
    ("bit_error_rate_4mv_log10", "log10 bit-error rate at 4 mV (.noise-based estimate)", "",
     "{:.0f}"),
    ("frame_error_rate_4mv_log10", "log10 error rate of the 16-bit frame at 4 mV (estimate)", "",
     "{:.0f}"),
    ("false_wakes_per_s_log10", "log10 false wakes per second (.noise-based estimate)", "",
     "{:.0f}"),
)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def corner_folder(out, corner):
    folder = os.path.join(out, "spec", "model", corner)
    if not os.path.isdir(folder):
        raise SystemExit(f"{folder}: the run has no model bench at {corner}")
    return folder


def printed_figures(log):
    """Every 'name = number' line of a bench's log, by name."""
    printed = {}
    with open(log, errors="replace") as source:
        for line in source:
            match = FIGURE.match(line.strip())
            if match:
                printed[match.group(1)] = float(match.group(2))
    return printed


def load_corner(out, corner):
    folder = corner_folder(out, corner)
    with open(os.path.join(folder, "model.json")) as source:
        record = json.load(source)
    printed = printed_figures(os.path.join(folder, "command.log"))
    for name in ("transistor_threshold_mv", "threshold_error_mv"):
        if name not in printed:
            raise SystemExit(f"{folder}: the bench printed no {name}")
        record["figures"][name] = printed[name]
    record["blocks"] = os.path.join(folder, record["folder"])
    return record


def table(record, name, columns):
    return blocks.read_columns(os.path.join(record["blocks"], name), columns)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_response(records, path, run):
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for corner, record in records.items():
        frequency, (gain_db, phase_deg, _) = table(record, "amp_ac.dat", 3)
        upper.semilogx(frequency, gain_db, label=corner)
        lower.semilogx(frequency, phase_deg, label=corner)
    for axis in (upper, lower):
        axis.axvline(125e3, color="0.6", linewidth=0.8, linestyle="--")
        axis.grid(True, which="both", linewidth=0.3)
    upper.set_ylabel("gain lf_in to amp_out (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8)
    upper.set_title(f"Amplifier, extracted, with the coil ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_noise(records, path, run):
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, record in records.items():
        frequency, (gain_db, _, _) = table(record, "amp_ac.dat", 3)
        noise_frequency, (density,) = table(record, "amp_noise.dat", 1)
        gain = 10 ** (np.interp(np.log10(noise_frequency), np.log10(frequency), gain_db) / 20)
        axis.loglog(noise_frequency, density / gain * 1e9, label=corner)
    axis.axvspan(*model.BAND_HZ, color="0.92", zorder=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f".noise, amplifier extracted, coil as source ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_law(records, path, run):
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for index, (corner, record) in enumerate(records.items()):
        amplitudes = np.array(record["gate_amplitudes_v"])
        rises = np.array(record["law_rise_v"])
        curve = np.linspace(0, amplitudes.max() * 1.1, 200)
        law = model.detector_rise(curve, record["slope_factor"], record["temp"])
        color = f"C{index}"
        axis.plot(amplitudes * 1e3, rises * 1e3, "o", color=color,
                  label=f"{corner}, transistors")
        axis.plot(curve * 1e3, law * 1e3, "-", color=color, linewidth=0.9,
                  label=f"model, n = {record['slope_factor']:.2f}")
    axis.set_xlabel("carrier at the follower gate (mV peak)")
    axis.set_ylabel("det_main rise (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Detector law, schematic ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def simple_table(rows):
    """A reStructuredText simple table; the first row is the header."""
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(rows[0]), rule] + [line(row) for row in rows[1:]] + [rule]


def model_table(records, run):
    rows = [["Figure", "Unit"] + list(records)]
    for name, words, unit, form in TABLE:
        cells = []
        for record in records.values():
            value = record["figures"].get(name)
            missing = value is None or not math.isfinite(value)
            cells.append("none" if missing else form.format(value))
        rows.append([words, unit or "-"] + cells)
    return [f"Generated by scripts/datasheet_plots.py from {run}.", ""] + simple_table(rows)


def chosen_rows(names):
    rows, corners = results_table.load_rows(["signoff/rouself.limits.toml", "signoff/rouself.toml"])
    by_name = {}
    for row in rows:
        by_name.setdefault(row["name"], row)
    missing = [name for name in names if name not in by_name]
    if missing:
        raise SystemExit(f"no row named {', '.join(missing)} in signoff/")
    return [by_name[name] for name in names], corners


def source_text(values_path, row, labels):
    bench = row.get("figure", "").split(".")[0]
    spec_folder = os.path.dirname(values_path)
    extracted = results_table.extracted_cells(spec_folder, bench) if bench and labels else set()
    return results_table.netlist_text(labels, extracted)


def characteristics(values_path, run, names):
    """Min, typical and max of each row over every run of every corner; typical
    is the median of the runs at tt_1v80_27c."""
    rows, corners = chosen_rows(names)
    found, labels = results_table.load_values(values_path, corners)
    lines = [["Row", "Limit", "Unit", "Min", "Typ", "Max", "Runs", "Source"]]
    for row in rows:
        by_corner = found[row["name"]]
        values = [value for corner in corners for value in by_corner.get(corner, [])]
        typical = by_corner.get(CORNERS[0], [])
        missing = sum(1 for corner in row.get("corners", corners) if not by_corner.get(corner))
        cells = ["none"] * 3
        if values:
            cells = [f"{min(values):.4g}", f"{np.median(typical):.4g}" if typical else "-",
                     f"{max(values):.4g}"]
        runs = f"{len(values)}" + (f", {missing} corner(s) without a value" if missing else "")
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append([row["name"] + stretch, results_table.limit_text(row), row.get("unit", ""),
                      *cells, runs, source_text(values_path, row, labels[row["name"]])])
    return [f"Generated by scripts/datasheet_plots.py from {run}. Min and max are taken over "
            "every run of every corner that the row names, typical is the median of its runs at "
            "tt_1v80_27c, and the source says which netlist the runs simulated.", ""] \
        + simple_table(lines)


def corner_rows(values_path, run, names):
    """Each row's worst value at each corner, as the README's table reads them."""
    rows, corners = chosen_rows(names)
    markdown = results_table.table(rows, values_path, run, corners).splitlines()
    cells = [[cell.strip() for cell in line.strip("|").split("|")]
             for line in markdown if line.startswith("|") and not line.startswith("|---")]
    return [markdown[0].replace("scripts/results_table.py", "scripts/datasheet_plots.py"), ""] \
        + simple_table(cells)


def printed_widths(out, corner):
    """Worst width error of each frame as the chain benches printed it, in us or None."""
    widths = {}
    for bench, label in WIDTH_CARRIERS:
        log = os.path.join(out, "spec", bench, corner, "command.log")
        if not os.path.isfile(log):
            raise SystemExit(f"{log}: the run has no {bench} bench at {corner}")
        with open(log, errors="replace") as source:
            text = source.read()
        figure = re.search(rf"^width_error_{label}_us = ([-+0-9.eE]+)\s*$", text, re.M)
        differs = re.search(rf"^width_{label}: pulse count differs", text, re.M)
        if figure is None and differs is None:
            raise SystemExit(f"{log}: no width figure for the {label} frame")
        widths[label] = float(figure.group(1)) if figure else None
    return widths


def width_table(out, run):
    by_corner = {corner: printed_widths(out, corner) for corner in CORNERS}
    rows = [["Carrier at lf_in", "Unit"] + list(CORNERS)]
    for _, label in WIDTH_CARRIERS:
        rows.append([label.replace("mv", " mV peak"), "us"]
                    + [("count differs" if by_corner[corner][label] is None
                        else f"{by_corner[corner][label]:.1f}") for corner in CORNERS])
    return [f"Generated by scripts/datasheet_plots.py from {run}. Each cell is the worst "
            "high-pulse width error of the frame at that carrier, as the chain benches print "
            "it; 'count differs' is a frame whose pulse count differs from the one sent, "
            "by merged or by split pulses.", ""] \
        + simple_table(rows)


def printed_shares(out, folder):
    """Each block's supply current in nA and the total power in uW of one power run."""
    log = os.path.join(out, "spec", "power", folder, "run.log")
    if not os.path.isfile(log):
        raise SystemExit(f"{log}: the run has no power bench there")
    printed = printed_figures(log)
    names = [f"current_{block}_na" for block, _ in SHARE_BLOCKS] + ["power_uw"]
    missing = [name for name in names if name not in printed]
    if missing:
        raise SystemExit(f"{log}: the bench printed no {', '.join(missing)}")
    return {name: printed[name] for name in names}


def share_table(out, run):
    shares = {label: printed_shares(out, folder) for folder, label in SHARE_RUNS}
    rows = [["Block", "Unit"] + list(shares)]
    for block, words in SHARE_BLOCKS:
        rows.append([words, "nA"] + [f"{found[f'current_{block}_na']:.1f}"
                                     for found in shares.values()])
    rows.append(["Total power, from vdd", "uW"] + [f"{found['power_uw']:.3f}"
                                                  for found in shares.values()])
    return [f"Generated by scripts/datasheet_plots.py from {run}. Each block's current is the "
            "mean over 1 to 3 ms of the idle transient in the power bench, where a copy of the "
            "macro puts each block on its own supply.", ""] + simple_table(rows)


def tuning_table(records, run):
    rows = [["Figure", "Unit"] + list(records)]
    capacitance = [record["figures"].get("cin_pf") for record in records.values()]
    if any(value is None or not math.isfinite(value) for value in capacitance):
        raise SystemExit("the model bench printed no cin_pf at some corner")
    rows.append(["Macro input capacitance at lf_in, 125 kHz", "pF"]
                + [f"{value:.2f}" for value in capacitance])
    rows.append(["Tuning capacitor, 225 pF less the macro", "pF"]
                + [f"{TUNING_CAPACITANCE_PF - value:.2f}" for value in capacitance])
    return [f"Generated by scripts/datasheet_plots.py from {run}.", ""] + simple_table(rows)


def fill(path, marks, lines):
    begin, end = marks
    with open(path) as source:
        text = source.read()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"{path}: needs one '{begin}' and one '{end}' line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(path, "w") as target:
        target.write(head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="the run's folder, build/signoff/rouself")
    parser.add_argument("run", help="words that name the run")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    records = {corner: load_corner(arguments.out, corner) for corner in CORNERS}
    plot_response(records, os.path.join(arguments.doc, "amp_response.png"), arguments.run)
    plot_noise(records, os.path.join(arguments.doc, "noise_density.png"), arguments.run)
    plot_law(records, os.path.join(arguments.doc, "detector_law.png"), arguments.run)
    datasheet = os.path.join(arguments.doc, "datasheet.rst")
    fill(datasheet, MODEL_MARKS, model_table(records, arguments.run))
    values = os.path.join(arguments.out, "spec", "values.csv")
    fill(datasheet, RESULTS_MARKS, characteristics(values, arguments.run, SPECIFICATION_ROWS))
    fill(datasheet, TIMING_MARKS, corner_rows(values, arguments.run, TIMING_ROWS))
    fill(datasheet, WIDTH_MARKS, width_table(arguments.out, arguments.run))
    fill(datasheet, RECOVERY_MARKS, corner_rows(values, arguments.run, RECOVERY_ROWS))
    fill(datasheet, POWER_MARKS, characteristics(values, arguments.run, POWER_ROWS))
    fill(datasheet, SHARE_MARKS, share_table(arguments.out, arguments.run))
    fill(datasheet, STARTUP_MARKS, characteristics(values, arguments.run, STARTUP_ROWS))
    fill(datasheet, TUNING_MARKS, tuning_table(records, arguments.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())

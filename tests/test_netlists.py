# ============================================================================
# test_netlists.py  generated netlist parts match their generators
# ============================================================================

import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, "scripts")
import amp_units  # noqa: E402


@pytest.mark.parametrize("group", sorted(amp_units.GROUPS))
def test_amp_unit_groups_match_their_script(group):
    text = open("cells/amp.spice").read()
    assert "\n".join(amp_units.GROUPS[group]) + "\n" in text


def test_no_multiplier_on_any_device():
    for name in ("amp", "detector", "trim_dac", "comparator", "bias", "recovery", "rouself"):
        text = open(f"cells/{name}.spice").read()
        assert not re.search(r"\s(m|mult)\s*=", text), name


def test_every_mosfet_has_junction_geometry():
    for name in ("amp", "detector", "trim_dac", "comparator", "bias", "recovery"):
        for line in open(f"cells/{name}.spice"):
            if re.search(r"sky130_fd_pr__[np]fet_01v8\s", line) and not line.startswith("*"):
                for key in ("ad=", "as=", "pd=", "ps="):
                    assert key in line, f"{name}: {line.strip()}"


def test_script_prints_every_group():
    output = subprocess.run([sys.executable, "scripts/amp_units.py"], capture_output=True,
                            text=True, check=True).stdout
    assert output.count("\n") == sum(len(lines) for lines in amp_units.GROUPS.values())


# ----------------------------------------------------------------------------
# Power bench's split copy of the macro
# ----------------------------------------------------------------------------

def _macro_lines(text):
    return [line.split() for line in text.splitlines()
            if re.match(r"^(x|cw_)\w+\s", line)]


def _split_as_macro(fields):
    """A split-copy line with its supply and s_ prefixes taken back off."""
    name, nets = fields[0], []
    for net in fields[1:]:
        if net.startswith("s_vdd_"):
            nets.append("vdd")
        elif net == "0":
            nets.append("vss")
        else:
            nets.append(net[2:] if net.startswith("s_") else net)
    return [name] + nets


def test_power_split_copy_matches_the_macro():
    macro = open("cells/rouself.spice").read()
    body = macro[macro.index(".subckt rouself"):macro.index(".ends rouself")]
    bench = open("benches/power.sp").read()
    split = bench[bench.index("* split:begin"):bench.index("* split:end")]
    assert [_split_as_macro(fields) for fields in _macro_lines(split)] == _macro_lines(body)


def test_power_split_copy_gives_each_block_its_own_supply():
    bench = open("benches/power.sp").read()
    split = bench[bench.index("* split:begin"):bench.index("* split:end")]
    supplies = [fields[1] for fields in _macro_lines(split) if fields[0].startswith("x")]
    assert supplies == [f"s_vdd_{name}" for name in
                        ("amp", "detector", "trim_dac", "comparator", "bias", "recovery")]


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

import results_table  # noqa: E402


def test_results_worst_is_the_value_nearest_a_limit_in_either_order():
    row = {"min": 21.0, "max": 24.5}
    assert results_table.worst(row, [22.0, 21.2, 24.0]) == 21.2
    assert results_table.worst(row, [24.0, 22.0, 21.2]) == 21.2
    assert results_table.worst({"max": 5.0}, [2.3, 4.1]) == 4.1
    assert results_table.worst({"max": 5.0}, [4.1, 2.3]) == 4.1
    assert results_table.worst({"min": 55.0}, [104.0, 99.0]) == 99.0


def test_results_refuse_an_unknown_corner():
    with pytest.raises(ValueError):
        results_table.corner_of("sf_1v80_27c")
    assert results_table.corner_of("tt_1v80_27c_temp_0_sample_3") == "tt_1v80_27c"
    assert results_table.corner_of("ss_1v62_0c temp=70 vdd=1.8") == "ss_1v62_0c"
    with pytest.raises(ValueError):
        results_table.corner_of("")


def test_results_table_reads_a_values_file(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "power,tt_1v80_27c,2.34,uW,schematic\n"
                      "power,tt_1v80_27c,2.50,uW,schematic\n")
    text = results_table.table([{"name": "power", "max": 5.0, "unit": "uW",
                                 "corners": ["tt_1v80_27c"]}], str(values), "a run")
    assert "| power | at most 5 | uW | 2.5 | - | - | schematic |" in text


def test_results_table_names_the_cells_that_ran_extracted(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "amp_burst_shift,tt_1v80_27c,0.67,mV,schematic\n"
                      "power,tt_1v80_27c,2.34,uW,schematic\n")
    run = tmp_path / "amp_burst" / "tt_1v80_27c"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench amp_burst\n* amp, extracted by Magic\n"
                                     ".subckt amp a b\n.ends amp\n* bias\n")
    rows = [{"name": "amp_burst_shift", "figure": "amp_burst.dc_shift_mv", "max": 1.0, "unit": "mV",
             "corners": ["tt_1v80_27c"]},
            {"name": "power", "figure": "power.power_uw", "max": 5.0, "unit": "uW",
             "corners": ["tt_1v80_27c"]}]
    text = results_table.table(rows, str(values), "a run")
    assert "| 0.67 | - | - | amp extracted, other cells schematic |" in text
    assert "| 2.34 | - | - | schematic |" in text


def test_results_tell_crossing_corners_that_share_a_prefix():
    corners = ("ss_1v62_0c", "ss_1v62_0c_rclow", "ff_1v62_70c_rchigh")
    assert results_table.corner_of("ss_1v62_0c_rclow_sample_2", corners) == "ss_1v62_0c_rclow"
    assert results_table.corner_of("ss_1v62_0c temp=70", corners) == "ss_1v62_0c"
    with pytest.raises(ValueError):
        results_table.corner_of("ff_1v62_70c_rclow", corners)


# ----------------------------------------------------------------------------
# Crossings configuration
# ----------------------------------------------------------------------------

import crossings_config  # noqa: E402


def test_committed_crossings_configuration_matches_its_generator():
    with open(crossings_config.OUTPUT) as committed:
        assert committed.read() == crossings_config.render()


def test_crossings_take_every_unnarrowed_row_of_their_benches():
    names = {spec["name"] for spec in crossings_config.rows(crossings_config.load(crossings_config.CONFIG))}
    assert {"amp_gain", "amp_burst_shift", "threshold", "comparator_ripple"} <= names
    assert not names & {"power", "threshold_mismatch", "chain_bit_errors", "function_typical"}


import crossings_record  # noqa: E402


def test_crossings_record_reads_every_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: amp\ngain_db = 21.5\nnote = text\n")
    (tmp_path / "post.log").write_text("settle_ms = 1.25e+01\n")
    assert crossings_record.figures(tmp_path) == {"gain_db": 21.5, "settle_ms": 12.5}
    assert crossings_record.figures(tmp_path / "missing") == {}


# ----------------------------------------------------------------------------
# Bench times
# ----------------------------------------------------------------------------

import bench_times  # noqa: E402


def _timed_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, instant in (("cells.spice", start), ("run.log", stop), ("header.spice", start)):
        (folder / name).write_text("x")
        os.utime(folder / name, (instant, instant))


def test_bench_times_span_each_run_folder_in_either_order(tmp_path):
    _timed_run(tmp_path / "chain" / "tt_1v80_27c", 1000.0, 1600.0)
    _timed_run(tmp_path / "chain" / "ff_1v98_70c", 2000.0, 2450.0)
    _timed_run(tmp_path / "power" / "tt_1v80_27c", 3000.0, 3012.5)
    found = bench_times.bench_times(str(tmp_path))
    assert sorted(found["chain"]) == [450.0, 600.0]
    assert found["power"] == [12.5]
    text = bench_times.table(found, "a run")
    assert text.index("| chain | 2 | 1,050 | 600 |") < text.index("| power | 1 | 12 | 12 |")
    assert "1,062 s in all" in text


def test_bench_times_fail_on_a_missing_or_empty_run(tmp_path):
    with pytest.raises(ValueError):
        bench_times.bench_times(str(tmp_path / "missing"))
    with pytest.raises(ValueError):
        bench_times.bench_times(str(tmp_path))
    (tmp_path / "chain" / "tt_1v80_27c").mkdir(parents=True)
    (tmp_path / "chain" / "tt_1v80_27c" / "cells.spice").write_text("x")
    with pytest.raises(ValueError):
        bench_times.bench_times(str(tmp_path))


def test_bench_times_replace_only_their_own_table():
    text = "head\n<!-- times:begin -->\nold\n<!-- times:end -->\ntail\n"
    assert bench_times.replace_between(text, "new") == \
        "head\n<!-- times:begin -->\nnew\n<!-- times:end -->\ntail\n"
    with pytest.raises(ValueError):
        bench_times.replace_between("no markers", "new")


# ----------------------------------------------------------------------------
# Datasheet's power shares
# ----------------------------------------------------------------------------

import datasheet_plots  # noqa: E402


def _power_log(folder, skip=None):
    folder.mkdir(parents=True)
    lines = ["power_uw = 2.5", "data_max = 3e-08"]
    for index, (block, _) in enumerate(datasheet_plots.SHARE_BLOCKS):
        if block != skip:
            lines.append(f"current_{block}_na = {100.0 + index:.10e}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_datasheet_shares_read_every_block(tmp_path):
    _power_log(tmp_path / "spec" / "power" / "tt_1v80_27c")
    shares = datasheet_plots.printed_shares(str(tmp_path), "tt_1v80_27c")
    assert shares["current_amp_na"] == 100.0
    assert shares["current_load_na"] == 100.0 + len(datasheet_plots.SHARE_BLOCKS) - 1
    assert shares["power_uw"] == 2.5


def test_datasheet_shares_fail_on_a_missing_block_or_run(tmp_path):
    _power_log(tmp_path / "spec" / "power" / "tt_1v80_27c", skip="bias")
    with pytest.raises(SystemExit):
        datasheet_plots.printed_shares(str(tmp_path), "tt_1v80_27c")
    with pytest.raises(SystemExit):
        datasheet_plots.printed_shares(str(tmp_path), "ss_1v62_0c_temp_70_vdd_1.8")

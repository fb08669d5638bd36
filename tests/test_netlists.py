# ============================================================================
# test_netlists.py  generated netlist parts match their generators
# ============================================================================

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
    for name in ("amp", "detector", "trim_dac", "comparator", "bias", "rouself"):
        text = open(f"cells/{name}.spice").read()
        assert not re.search(r"\s(m|mult)\s*=", text), name


def test_every_mosfet_has_junction_geometry():
    for name in ("amp", "detector", "trim_dac", "comparator", "bias"):
        for line in open(f"cells/{name}.spice"):
            if re.search(r"sky130_fd_pr__[np]fet_01v8\s", line) and not line.startswith("*"):
                for key in ("ad=", "as=", "pd=", "ps="):
                    assert key in line, f"{name}: {line.strip()}"


def test_script_prints_every_group():
    output = subprocess.run([sys.executable, "scripts/amp_units.py"], capture_output=True,
                            text=True, check=True).stdout
    assert output.count("\n") == sum(len(lines) for lines in amp_units.GROUPS.values())

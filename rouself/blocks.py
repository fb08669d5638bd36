# ============================================================================
# blocks.py  block runs that feed the error and noise model
# ============================================================================

import os
import re
import subprocess

import numpy as np

from .ngspice import SimulationError

# Carrier amplitudes at amp_out for the detector law, chosen so that the gate
# sees about 6 to 22 mV, the range that the trimmed threshold spans.
LAW_AMPLITUDES_MV = (8.0, 14.0, 20.0, 28.0)
LAW_RECORD_S = 1.2e-3
LAW_WINDOW_S = (0.9e-3, 1.2e-3)
STEP_S = 160e-9
NOMINAL_CODE = 15
CODES = range(32)

AMP_DECK = """\
* rouself model block run, amplifier
.include {header}
.include {netlist}
.include {root}/benches/harness.spice

* supply and reference
vsupply  vdd 0 {{vdd}}
iref_src vdd iref 20n
rref     vdd iref 1g
xbias    vdd 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias
xdac_diode ibp_dac ibp_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier with the coil, written out so that its loss resistor's noise has a
* name, and the detector load
vemf     emf   0 dc 0 ac 1
rloss    emf   tap   282.8
lcoil    tap   lf_in 7.2m
ctune    lf_in 0     {{225p - c_macro}}
vsense   lf_in amp_in 0
xamp     vdd 0 amp_in amp_out amp_out ibn_amp ibn_aux hold_amp amp
xdet     vdd 0 amp_out vmid hold ibp_det det_main det_rep slice_main slice_half detector

xcmp_diode ibn_cmp ibn_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
* the header's .temp comes back with every reset, so the temperature is set after it
alterparam vdd = {vdd}
reset
option temp = {temp}

* operating point of the input pair and the capacitor units
op
{probes}
let det_rest_v = v(det_main)
let amp_rest_v = v(amp_out)
print det_rest_v amp_rest_v

* gain, phase and input capacitance
ac dec 40 100 10meg
let gain = v(amp_out) / v(lf_in)
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi
let cin_pf = real(imag(i(vsense) / v(lf_in)) / (2 * pi * real(frequency)) * 1e12)
wrdata {folder}/amp_ac.dat gain_db phase_deg cin_pf
meas ac gain_125k find gain_db at=125k
meas ac cin_125k find cin_pf at=125k
meas ac gain_peak max gain_db
let gain_edge = gain_peak - 3
meas ac bandwidth_hz when gain_db = gain_edge cross=last
meas ac corner_hz when gain_db = gain_edge cross=1
print gain_125k cin_125k gain_peak bandwidth_hz corner_hz

* output noise of the amplifier
noise v(amp_out) vemf dec 40 100 1meg 1
setplot noise1
wrdata {folder}/amp_noise.dat onoise_spectrum
setplot noise2
let coil_noise_v = onoise_total_rloss
print onoise_total coil_noise_v
.endc
.end
"""

# The comparator runs apart from the amplifier, whose gigaohm Rf nodes slowed
# every point of its DC sweep (over 200 s at ss_1v62_0c and 0 C).
COMPARATOR_DECK = """\
* rouself model block run, comparator
.include {header}
.include {netlist}
.include {root}/benches/harness.spice

* supply and bias, other lines ending in diodes like their blocks' inputs
vsupply  vdd 0 {{vdd}}
iref_src vdd iref 20n
rref     vdd iref 1g
xbias    vdd 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias
xlamp    ibn_amp ibn_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlaux    ibn_aux ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldet    ibp_det ibp_det 0   0   sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldac    ibp_dac ibp_dac 0   0   sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs at det_main's rest level from the amplifier's run, because the trip
* point moves with the common mode; hold released, slicer inputs equal so that
* its built-in offset keeps it high
vcommon  inn   0   {common}
vdiff    inp   inn dc 0 ac 1
vhold    hold_cmp 0 0
vslice   slice_source 0 0.15
rmain    slice_source slice_main 10k
rhalf    slice_main slice_half 10k
xcmp     vdd 0 inp inn slice_main slice_half hold_cmp ibn_cmp data comparator
xload    data vdd 0 data_load

.control
set num_threads=1
alterparam vdd = {vdd}
reset
option temp = {temp}

* trip point, first pole and input noise
dc vdiff -3m 3m 10u
let half = {vdd} / 2
meas dc trip_v when v(data) = half
print trip_v
alter vdiff dc = $&trip_v
ac dec 40 10 1meg
let stage1 = mag(v(xcmp.stage1))
wrdata {folder}/comparator_ac.dat stage1
noise v(xcmp.stage1) vdiff dec 40 10 1meg 1
setplot noise1
wrdata {folder}/comparator_noise.dat onoise_spectrum
.endc
.end
"""

DETECTOR_DECK = """\
* rouself model block run, detector with the trim DAC
.include {header}
.include {netlist}

.param amplitude = 0
.param t4 = 0 t3 = 0 t2 = 0 t1 = 0 t0 = 0

* supply and bias, other lines ending in diodes like their blocks' inputs
vsupply  vdd 0 {{vdd}}
iref_src vdd iref 20n
rref     vdd iref 1g
xbias    vdd 0 iref hold vmid ibn_amp ibn_aux ibp_det ibp_dac ibn_cmp hold_amp bias
xlamp    ibn_amp ibn_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlaux    ibn_aux ibn_aux vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp    ibn_cmp ibn_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector driven as from amp_out, trim levels through 1 kOhm
vin      in 0 dc {rest} ac 1 sin({rest} {{amplitude}} 125k)
xdet     vdd 0 in vmid hold ibp_det det_main det_rep slice_main slice_half detector
xdac     vdd 0 trim4 trim3 trim2 trim1 trim0 ibp_dac det_rep trim_dac
vt4 level4 0 {{t4 * vdd}}
vt3 level3 0 {{t3 * vdd}}
vt2 level2 0 {{t2 * vdd}}
vt1 level1 0 {{t1 * vdd}}
vt0 level0 0 {{t0 * vdd}}
rt4 level4 trim4 1k
rt3 level3 trim3 1k
rt2 level2 trim2 1k
rt1 level1 trim1 1k
rt0 level0 trim0 1k
cload_main det_main 0 30f
cload_rep  det_rep  0 30f

.control
set num_threads=1
* the header's .temp comes back with every reset, so the temperature is set after it
alterparam vdd = {vdd}
reset
option temp = {temp}

* offset of det_rep against det_main at every code
{code_ops}

* coupling to the gates and small-signal gain at the nominal code
{nominal_code}
op
{capacitance_probes}
ac dec 40 10 1meg
let coupling = mag(v(xdet.gate_main) / v(in))
let detector_gain = mag((v(det_main) - v(det_rep)) / v(in))
wrdata {folder}/detector_ac.dat detector_gain
meas ac coupling_125k find coupling at=125k
meas ac detector_gain_125k find detector_gain at=125k
print coupling_125k detector_gain_125k

* detector law, rise of det_main less det_rep under a steady carrier
{law_runs}
.endc
.end
"""


def _code_settings(code):
    return "\n".join(f"alterparam t{bit} = {(code >> bit) & 1}" for bit in range(5))


def _reset(temp):
    return f"reset\noption temp = {temp:g}"


def _code_ops(temp):
    lines = []
    for code in CODES:
        lines += [_code_settings(code), _reset(temp), "op",
                  f"let offset_code{code}_mv = (v(det_rep) - v(det_main)) * 1e3",
                  f"print offset_code{code}_mv"]
    return "\n".join(lines)


def _law_runs(temp):
    lines = []
    for index, amplitude_mv in enumerate(LAW_AMPLITUDES_MV):
        start, stop = LAW_WINDOW_S
        lines += [f"alterparam amplitude = {amplitude_mv * 1e-3:g}", _reset(temp),
                  "save v(det_main) v(det_rep)",
                  f"tran {STEP_S:g} {LAW_RECORD_S:g} 0 {STEP_S:g}",
                  "let difference = v(det_main) - v(det_rep)",
                  f"meas tran law_difference_{index} avg difference from={start:g} to={stop:g}",
                  f"print law_difference_{index}",
                  "destroy all"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Amplifier netlist reading
# ----------------------------------------------------------------------------

_DEVICE = re.compile(r"^(x\S+)\s+(.*?)\s+(sky130_fd_pr__\w+)\b", re.IGNORECASE)
_WIRE = re.compile(r"^(c\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)", re.IGNORECASE)


def subcircuit_lines(netlist_path, name):
    with open(netlist_path) as source:
        text = source.read()
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"{netlist_path}: no subcircuit {name}")
    lines, pending = [], ""
    for line in match.group(0).splitlines():
        if line.startswith("+"):
            pending += " " + line[1:]
            continue
        if pending:
            lines.append(pending)
        pending = line.split("$")[0].strip()
    if pending:
        lines.append(pending)
    return [line for line in lines if line and not line.startswith("*")]


def amplifier_parts(netlist_path):
    """Instance names of the input pair and the capacitor units, and wiring capacitance.

    The same reading serves the schematic and Magic's extraction, which names
    instances X1, X2 and so on, by the nets on each device's pins.
    """
    parts = {"input_n": [], "input_p": [], "ci": [], "x_arm": [], "fb_arm": [], "pgate": []}
    wires = {}
    for line in subcircuit_lines(netlist_path, "amp"):
        device = _DEVICE.match(line)
        if device:
            instance, model = device.group(1).lower(), device.group(3)
            nets = [pin.lower() for pin in device.group(2).split()]
            drives_out = len(nets) > 2 and "out" in (nets[0], nets[2])
            if model == "sky130_fd_pr__nfet_01v8" and nets[1] == "x" and drives_out:
                parts["input_n"].append(instance)
            elif model == "sky130_fd_pr__pfet_01v8" and nets[1] == "pgate" and drives_out:
                parts["input_p"].append(instance)
            elif model == "sky130_fd_pr__cap_mim_m3_1":
                pair = frozenset(nets[:2])
                key = {frozenset(("x", "in")): "ci", frozenset(("x", "rfm")): "x_arm",
                       frozenset(("fb", "rfm")): "fb_arm",
                       frozenset(("x", "pgate")): "pgate"}.get(pair)
                if key:
                    parts[key].append(instance)
            continue
        wire = _WIRE.match(line)
        if wire:
            pair = frozenset((wire.group(2).lower(), wire.group(3).lower()))
            wires[pair] = wires.get(pair, 0.0) + float(wire.group(4))
    for key, found in parts.items():
        if not found:
            words = key.replace("_", " ")
            raise SimulationError(f"{netlist_path}: amplifier has no {words} device")
    return parts, wires


def _probe_lines(parts):
    lines = []
    for role in ("input_n", "input_p"):
        model = "nfet" if role == "input_n" else "pfet"
        for index, instance in enumerate(parts[role]):
            path = f"@m.xamp.{instance}.msky130_fd_pr__{model}_01v8"
            lines += [f"let {role}_{index}_gm = {path}[gm]",
                      f"let {role}_{index}_id = abs({path}[id])",
                      f"let {role}_{index}_cgg = {path}[cgg]",
                      f"print {role}_{index}_gm {role}_{index}_id {role}_{index}_cgg"]
    for role in ("ci", "x_arm", "fb_arm", "pgate"):
        for index, instance in enumerate(parts[role]):
            lines += [f"let {role}_{index}_c = @c.xamp.{instance}.c1[capacitance]",
                      f"print {role}_{index}_c"]
    return "\n".join(lines)


DETECTOR_CAPACITORS = {
    "coupling_main": "@c.xdet.xccm.c1[capacitance]",
    "coupling_rep": "@c.xdet.xccr.c1[capacitance]",
    "hold_main": "@m.xdet.xchm.msky130_fd_pr__pfet_01v8[cgg]",
    "hold_rep": "@m.xdet.xchr.msky130_fd_pr__pfet_01v8[cgg]",
}


def _capacitance_probes():
    return "\n".join(f"let {name}_c = abs({path})\nprint {name}_c"
                     for name, path in DETECTOR_CAPACITORS.items())


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

_FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def figures(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run_deck(deck_text, folder, name):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as target:
        target.write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as target:
        target.write(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if re.search(r"(^|\s)(error|fatal|singular matrix|timestep too small|"
                        r"could not find|no such vector|unknown subckt)", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed ({result.returncode}): "
                              + "; ".join(bad[:3]))
    return figures(result.stdout)


def read_columns(path, columns):
    """A wrdata file of real vectors, each written beside its own copy of the scale."""
    if not os.path.exists(path):
        raise SimulationError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {table.shape[1]}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(columns)]


def _require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def _sum(found, role, suffix, count):
    return sum(_require(found, [f"{role}_{index}_{suffix}" for index in range(count)], role))


def run_amplifier(root, header, netlist, folder, temp, vdd):
    parts, wires = amplifier_parts(netlist)
    deck = AMP_DECK.format(header=header, netlist=netlist, root=root, folder=folder, temp=temp,
                           vdd=vdd, probes=_probe_lines(parts))
    found = run_deck(deck, folder, "model_amp")
    where = os.path.join(folder, "model_amp.log")
    det_rest_v, = _require(found, ["det_rest_v"], where)
    comparator = COMPARATOR_DECK.format(header=header, netlist=netlist, root=root, folder=folder,
                                        temp=temp, vdd=vdd, common=f"{det_rest_v:.6g}")
    found.update(run_deck(comparator, folder, "model_comparator"))
    def table(name, columns):
        return read_columns(os.path.join(folder, name), columns)

    frequency, (gain_db, phase_deg, cin_pf) = table("amp_ac.dat", 3)
    noise_frequency, (noise,) = table("amp_noise.dat", 1)
    comparator_frequency, (stage1,) = table("comparator_ac.dat", 1)
    _, (comparator_noise,) = table("comparator_noise.dat", 1)
    gain_125k, bandwidth_hz, corner_hz, coil_noise_v, trip_v, amp_rest_v = _require(
        found, ["gain_125k", "bandwidth_hz", "corner_hz", "coil_noise_v", "trip_v", "amp_rest_v"],
        where)

    def wire(a, b):
        return wires.get(frozenset((a, b)), 0.0)

    count = {role: len(found_parts) for role, found_parts in parts.items()}
    x_arm = _sum(found, "x_arm", "c", count["x_arm"]) + wire("x", "rfm")
    fb_arm = _sum(found, "fb_arm", "c", count["fb_arm"]) + wire("fb", "rfm")
    coupling_p = _sum(found, "pgate", "c", count["pgate"]) + wire("x", "pgate")
    cgg_p = _sum(found, "input_p", "cgg", count["input_p"])
    x_other = sum(value for pair, value in wires.items()
                  if "x" in pair and not pair & {"in", "rfm", "fb", "pgate"})
    return {
        "temp": temp, "vdd": vdd,
        "gain_125k": 10 ** (gain_125k / 20), "bandwidth_hz": bandwidth_hz, "corner_hz": corner_hz,
        "ci_f": _sum(found, "ci", "c", count["ci"]) + wire("x", "in"),
        "cf_f": x_arm * fb_arm / (x_arm + fb_arm) + wire("x", "fb"),
        "cg_f": (_sum(found, "input_n", "cgg", count["input_n"])
                 + coupling_p * cgg_p / (coupling_p + cgg_p) + x_other),
        "gm_s": (_sum(found, "input_n", "gm", count["input_n"])
                 + _sum(found, "input_p", "gm", count["input_p"])),
        "current_a": _sum(found, "input_n", "id", count["input_n"]),
        "coil_noise_v": coil_noise_v,
        "comparator_trip_v": trip_v,
        "amp_rest_v": amp_rest_v,
        "ac": (frequency, gain_db, phase_deg),
        "cin_pf": float(np.interp(125e3, frequency, cin_pf)),
        "noise": (noise_frequency, noise),
        "comparator_stage1": (comparator_frequency, stage1),
        "comparator_noise": comparator_noise,
    }


def run_detector(header, netlist, folder, temp, vdd, rest_v, law=True):
    """Detector and DAC with the input at rest_v, amp_out's level at rest.

    Without law, the carrier transients are left out and only the offsets,
    couplings and small-signal gain are run.
    """
    deck = DETECTOR_DECK.format(
        header=header, netlist=netlist, folder=folder, temp=temp, vdd=vdd, rest=rest_v,
        code_ops=_code_ops(temp), nominal_code=_code_settings(NOMINAL_CODE) + "\n" + _reset(temp),
        capacitance_probes=_capacitance_probes(), law_runs=_law_runs(temp) if law else "")
    found = run_deck(deck, folder, "model_detector")
    where = os.path.join(folder, "model_detector.log")
    offsets = _require(found, [f"offset_code{code}_mv" for code in CODES], where)
    laws = _require(found, [f"law_difference_{index}" for index in range(len(LAW_AMPLITUDES_MV))],
                    where) if law else []
    coupling, gain_125k = _require(found, ["coupling_125k", "detector_gain_125k"], where)
    capacitors = dict(zip(DETECTOR_CAPACITORS, _require(
        found, [f"{name}_c" for name in DETECTOR_CAPACITORS], where)))
    frequency, (detector_gain,) = read_columns(os.path.join(folder, "detector_ac.dat"), 1)
    nominal = offsets[NOMINAL_CODE]
    return {
        "temp": temp, "vdd": vdd,
        "offsets_mv": np.array(offsets),
        "law_amplitudes_v": np.array(LAW_AMPLITUDES_MV) * 1e-3,
        # rise of det_main over det_rep: the transient's mean difference less the
        # operating point's (det_main - det_rep = -offset)
        "law_rise_v": np.array(laws) + nominal * 1e-3 if law else None,
        "coupling": coupling,
        "detector_gain_125k": gain_125k,
        "capacitors_f": capacitors,
        "detector_ac": (frequency, detector_gain),
    }

# C_S sizing study

import argparse
import csv
import hashlib
import json
import math
import multiprocessing
import re
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from keldyn.characterize import corners as corner_table
from keldyn.characterize import measure, spice
from keldyn.studies import StudyError

# Figures that the signoff spec rows measured, with the bench parameters of the point to read.
# p_drive is the N low level that drives the P stage, under the real P inputs.
FIGURES = {
    "n_low": ("swing.inv_q_low", {"cextra": 0.0}),
    "p_diff": ("nora.p_diff", {"cextra": 0.0, "pextra": 0.0}),
    "p_low": ("nora.p_low", {"cextra": 0.0, "pextra": 0.0}),
    "p_drive": ("nora.n_low", {"cextra": 0.0, "pextra": 0.0}),
}

# Threshold current per square of the |Vt,p| sweeps
THRESHOLD_CURRENT = 100e-9

# Ramps of the charge measurements
RAMP = 1e-9
SETTLE = 0.2e-9

# A prediction further than this from the measured swing needs a reason in the doc
TOLERANCE = 0.20

RAILS = {"VDD", "VSS"}
PREFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Stage:
    cell: str
    kind: str
    rail: str
    cs_model: str
    bench: str
    figures: tuple
    instance: str
    output: str
    drive: str


# Each stage in its bench: the instance and output that evaluate in cycle 4 (A = 1), and the N
# output that drives a P stage. The bench also states the stage's load.
STAGES = {
    "kd_dyn_inv_1": Stage("kd_dyn_inv_1", "N", "VDD", "sg13_lv_pmos", "swing", ("n_low",), "xinv", "inv_q", ""),
    "kd_dyp_inv_1": Stage("kd_dyp_inv_1", "P", "VSS", "sg13_lv_nmos", "nora", ("p_diff", "p_low", "p_drive"),
                          "xp1", "pq", "nq"),
}

# Nets of the C_out deck that a stated load may reach besides the stage's outputs
SHARED_NETS = {"0", "vdd", "vss", "clk"}

# Clock edge of the C_out deck
EDGE = 20e-12


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: tuple

    @property
    def drain(self):
        return self.nodes[0].upper()

    @property
    def gate(self):
        return self.nodes[1].upper()

    @property
    def source(self):
        return self.nodes[2].upper()

    @property
    def bulk(self):
        return self.nodes[3].upper()

    @property
    def width(self):
        return number(dict(self.parameters)["w"]) * number(dict(self.parameters).get("m", "1"))

    @property
    def length(self):
        return number(dict(self.parameters)["l"])


# Sizing forms

def positive(value, what):
    if not value > 0:
        raise StudyError(f"{what} is {value:.4g}, not positive")
    return value


def eq2_capacitance(c_out, swing, vdd, vt):
    """C_S for a swing by Eq. 2."""
    return c_out * swing / positive(vdd - swing - vt, "VDD - V_SWING - |Vt,p|")


def eq2_swing(c_s, c_out, vdd, vt):
    """Eq. 2 solved for V_SWING."""
    return c_s * positive(vdd - vt, "VDD - |Vt,p|") / positive(c_s + c_out, "C_S + C_out")


def n_capacitance(c_out, vdd, level):
    """N stage: C_S / C_out = (VDD - V_NL) / V_NL."""
    return c_out * (vdd - level) / positive(level, "V_NL")


def n_level(c_s, c_out, vdd):
    """The N form solved for V_NL."""
    return vdd * c_out / positive(c_s + c_out, "C_S + C_out")


def p_capacitance(c_out, swing, vdd, level, vt):
    """P stage: C_S / C_out = dV / (VDD - V_NL - |Vt,p|)."""
    return c_out * swing / positive(vdd - level - vt, "VDD - V_NL - |Vt,p|")


def p_swing(c_s, c_out, vdd, level, vt):
    """The P form solved for dV."""
    return c_s / positive(c_out, "C_out") * positive(vdd - level - vt, "VDD - V_NL - |Vt,p|")


def error(predicted, measured):
    return (predicted - measured) / positive(measured, "measured swing")


def off(errors):
    """Names of the predictions further from the measurement than the tolerance."""
    return [name for name, value in errors.items() if abs(value) > TOLERANCE]


# Netlists

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise StudyError(f"unreadable number {text!r}")
    return float(match[1]) * PREFIXES.get(match[2], 1.0)


def joined(path):
    """Lines of a netlist with continuations joined."""
    path = Path(path)
    if not path.exists():
        raise StudyError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def devices(path, cell):
    """The MOS devices of a cell's subcircuit in an extracted netlist or a CDL."""
    found, inside = [], False
    for line in joined(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            if inside:
                return found
        elif inside and keyword[0] in "xm":
            models = [index for index, word in enumerate(words) if word.startswith("sg13_")]
            if len(models) != 1 or models[0] != 5:
                raise StudyError(f"{path}: unreadable device line {line.strip()!r}")
            parameters = []
            for word in words[6:]:
                if "=" not in word:
                    raise StudyError(f"{path}: unreadable parameter {word!r} in {words[0]}")
                key, value = word.split("=", 1)
                parameters.append((key.lower(), value))
            if not {"w", "l"} <= {key for key, _ in parameters}:
                raise StudyError(f"{path}: {words[0]} has no w or l")
            device = Device(words[0], tuple(words[1:5]), words[5], tuple(parameters))
            positive(device.width, f"{path}: width of {words[0]}")
            positive(device.length, f"{path}: length of {words[0]}")
            found.append(device)
    raise StudyError(f"{path}: no complete subcircuit {cell}")


def cs_devices(found, rail, model):
    """The C_S devices: gate on one node, source, drain and bulk on the rail."""
    chosen = [device for device in found if device.model == model and device.gate not in RAILS
              and device.drain == device.source == device.bulk == rail]
    if not chosen:
        raise StudyError(f"no {model} with source, drain and bulk on {rail}")
    gates = {device.gate for device in chosen}
    if len(gates) != 1:
        raise StudyError(f"C_S devices on more than one node: {sorted(gates)}")
    return chosen


def switched(found, model, gate, output):
    """Devices of a model with their gate on one pin and drain or source on an output."""
    chosen = [device for device in found if device.model == model and device.gate == gate
              and output in (device.drain, device.source)]
    if not chosen:
        raise StudyError(f"no {model} with its gate on {gate} and a terminal on {output}")
    return chosen


def instance(device, nodes):
    """A device line with its nodes renamed; each node must have a new name."""
    renamed = []
    for node in device.nodes:
        if node.upper() not in nodes:
            raise StudyError(f"{device.name}: node {node} has no place in the deck")
        renamed.append(nodes[node.upper()])
    parameters = " ".join(f"{key}={value}" for key, value in device.parameters)
    return f"x{device.name.lower()} {' '.join(renamed)} {device.model} {parameters}"


def ports(path, cell):
    """Pin names of a cell's subcircuit, in order."""
    for line in joined(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word.upper() for word in words[2:]]
    raise StudyError(f"{path}: no subcircuit {cell}")


def elements(deck):
    """Top-level elements of a deck as (name, nodes, model, line), and its own subcircuits by name."""
    found, subcircuits, inside = [], {}, None
    for line in joined(deck):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise StudyError(f"{deck}: unreadable line {line.strip()!r}")
            inside = words[1].lower()
            subcircuits[inside] = [line]
        elif inside:
            subcircuits[inside].append(line)
            if keyword == ".ends":
                inside = None
        elif keyword.startswith("."):
            continue
        elif keyword[0] == "x":
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                raise StudyError(f"{deck}: unreadable instance {line.strip()!r}")
            found.append((keyword, [node.lower() for node in names[:-1]], names[-1].lower(), line))
        elif keyword[0] in "crlvi":
            if len(words) < 4:
                raise StudyError(f"{deck}: unreadable element {line.strip()!r}")
            found.append((keyword, [node.lower() for node in words[1:3]], "", line))
        else:
            raise StudyError(f"{deck}: element {words[0]} is not one the study can follow")
    if inside:
        raise StudyError(f"{deck}: subcircuit {inside} has no .ends")
    return found, subcircuits


def stated_load(deck, netlist, stage, conditions):
    """Lines for the C_out deck that place every element of the bench hung on the stage's outputs.

    The walk starts at the outputs of the stage's instance and follows nets through the other
    elements until it reaches a net that a source drives. The outputs become q and q_n, other
    nets and elements take a prefix, and the bench parameters are set to the point read.
    """
    found, subcircuits = elements(deck)
    pins = ports(netlist, stage.cell)
    dut = [element for element in found if element[0] == stage.instance]
    if len(dut) != 1 or dut[0][2] != stage.cell or len(dut[0][1]) != len(pins):
        raise StudyError(f"{deck}: no instance {stage.instance} of {stage.cell} with {len(pins)} pins")
    nets = dict(zip(pins, dut[0][1]))
    outputs = {nets["Q"]: "q", nets["Q_N"]: "q_n"}
    driven = {node for name, nodes, _, _ in found if name[0] in "vi" for node in nodes} | {"0"}
    if driven & set(outputs):
        raise StudyError(f"{deck}: a source drives an output of {stage.instance}")

    # Walk the nets from the outputs
    chosen, queue, seen = [], list(outputs), set(outputs)
    while queue:
        net = queue.pop()
        for element in found:
            name, nodes = element[0], element[1]
            if net not in nodes or name == stage.instance or element in chosen:
                continue
            if name[0] in "vi":
                raise StudyError(f"{deck}: source {name} sits on the load of {stage.instance}")
            chosen.append(element)
            for node in nodes:
                if node not in seen and node not in driven:
                    seen.add(node)
                    queue.append(node)
    if not chosen:
        raise StudyError(f"{deck}: nothing loads the outputs of {stage.instance}")
    chosen.sort(key=found.index)

    # Rename the nets and elements, and place the subcircuits they use
    reached = {node for _, nodes, _, _ in chosen for node in nodes if node in driven}
    if not reached <= SHARED_NETS:
        raise StudyError(f"{deck}: the load of {stage.instance} reaches {sorted(reached - SHARED_NETS)}")
    names = {net: outputs.get(net, net if net in driven else f"load_{net}") for net in seen | reached}
    lines, used = [], []
    for name, nodes, model, line in chosen:
        words = line.split()
        words[0] = f"{name[0]}load_{name}"
        for index, node in enumerate(nodes, start=1):
            words[index] = names[node]
        lines.append(" ".join(words))
        if model and model not in used:
            used.append(model)
    includes = [f".include {model}.spice" for model in used if model.startswith("kd_")]
    for model in used:
        if not model.startswith(("kd_", "sg13_")):
            if model not in subcircuits:
                raise StudyError(f"{deck}: no subcircuit {model} for the load of {stage.instance}")
            includes += subcircuits[model]

    # Set the bench parameters of the point
    text = "\n".join(includes + lines)
    wanted = set()
    for expression in re.findall(r"\{([^}]*)\}", text):
        wanted |= {word.lower() for word in re.findall(r"(?<![\w.])[a-zA-Z_]\w*", expression)}
    unknown = wanted - set(conditions) - {"vdd"}
    if unknown:
        raise StudyError(f"{deck}: the load of {stage.instance} uses {sorted(unknown)}, "
                         "which the point does not set")
    return [f".param {key}={value:.6g}" for key, value in conditions.items()] + includes + lines


# Measurements

def ramps(delay):
    """Corners of the ramp there and back, the first settling window starting at delay."""
    return [delay + at for at in (SETTLE, SETTLE + RAMP, 2 * SETTLE + RAMP, 2 * SETTLE + 2 * RAMP,
                                  3 * SETTLE + 2 * RAMP)]


def charge_deck(corner, body, node, start, end, delay=0.0):
    """Hold a node at start, ramp it to end and back after delay, and record the current its source delivers."""
    times = [0] + ramps(delay)
    levels = [start, start, end, end, start, start]
    ramp = " ".join(f"{at:.6g} {level:.6g}" for at, level in zip(times, levels))
    lines = [f"* C_S study: charge on {node} from {start:.4g} V to {end:.4g} V", spice.header(corner, corner.temp)]
    lines += body + ["vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vnode {node} 0 pwl({ramp})", ".control",
                     "set wr_singlescale"]
    lines += spice.record(f"tran 1p {times[-1]:.6g}", "charge.txt", ["i_node"], [("i_node", "vnode")])
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def ramp_capacitances(folder, start, end, delay=0.0):
    """Capacitance over the ramp there and over the ramp back, from a charge run, in farads."""
    if start == end:
        raise StudyError("a charge measurement needs two different levels")
    data = spice.read_table(Path(folder) / "charge.txt", ["i_node"])
    first, _, turn, _, last = ramps(delay)
    there = measure.integral(data["time"], data["i_node"], first - SETTLE / 2, turn - SETTLE / 2)
    back = measure.integral(data["time"], data["i_node"], turn - SETTLE / 2, last - SETTLE / 2)
    return (positive(there / (end - start), "capacitance over the ramp there"),
            positive(-back / (end - start), "capacitance over the ramp back"))


def capacitance(folder, start, end, delay=0.0):
    """Charge over the swing from a charge run, in farads.

    The ramp there and back takes equal windows, so leakage cancels in the mean.
    """
    return sum(ramp_capacitances(folder, start, end, delay)) / 2


def measure_capacitance(folder, corner, body, node, start, end, delay=0.0):
    spice.run(charge_deck(corner, body, node, start, end, delay), folder)
    return capacitance(folder, start, end, delay)


def output_capacitance(folder, corner, stage, load, start, end):
    """C_out of a stage under its stated load, as the mean of both ramps and over the ramp of evaluation alone."""
    delay = output_delay(corner)
    spice.run(charge_deck(corner, output_body(stage, load, corner), "q", start, end, delay), folder)
    return capacitance(folder, start, end, delay), ramp_capacitances(folder, start, end, delay)[0]


def threshold_deck(corner, body, source, start, stop, current_source):
    lines = [f"* C_S study: threshold sweep of {source}", spice.header(corner, corner.temp)]
    lines += body + ["vvdd vdd 0 {vdd}", ".control", "set wr_singlescale", f"dc {source} {start:.6g} {stop:.6g} 1m",
                     f"let i_drain = abs(i({current_source}))", "wrdata threshold.txt i_drain", "quit", ".endc",
                     ".end", ""]
    return "\n".join(lines)


def crossing(sweep, current, level):
    """Where a current crosses a level, interpolated in its logarithm; exactly one crossing."""
    above = current >= level
    changes = numpy.nonzero(above[:-1] != above[1:])[0]
    if len(changes) != 1:
        raise StudyError(f"the current crosses {level:.3g} A {len(changes)} times in the sweep")
    index = changes[0]
    low, high = numpy.log(numpy.maximum(current[index:index + 2], 1e-30))
    fraction = (math.log(level) - low) / (high - low)
    return float(sweep[index] + fraction * (sweep[index + 1] - sweep[index]))


def threshold_level(found):
    width = sum(device.width for device in found)
    lengths = {device.length for device in found}
    if len(lengths) != 1:
        raise StudyError(f"devices of lengths {sorted(lengths)} in one threshold sweep")
    return THRESHOLD_CURRENT * width / lengths.pop()


def pullup_threshold(folder, corner, found, level):
    """|Vt,p| of the P pull-up with its gate at the N low level and its well on VDD.

    The source rises from the gate level until the drain current reaches the threshold
    current; its body bias is the one it has when it turns off in evaluation.
    """
    others = {device.source if device.drain == "Q" else device.drain for device in found}
    if len(others) != 1:
        raise StudyError(f"the pull-up devices join Q to {sorted(others)}")
    nodes = {"Q": "drain", "A": "gate", others.pop(): "source", "VDD": "vdd"}
    body = [instance(device, nodes) for device in found]
    body += ["vdrain drain 0 0", f"vgate gate 0 {level:.6g}", f"vsource source 0 {level:.6g}"]
    spice.run(threshold_deck(corner, body, "vsource", level, corner.vdd, "vdrain"), folder)
    data = spice.read_table(Path(folder) / "threshold.txt", ["i_drain"])
    return crossing(data["time"], data["i_drain"], threshold_level(found)) - level


def precharge_threshold(folder, corner, found):
    """|Vt,p| of the N cell's precharge PMOS, with source and well on VDD."""
    nodes = {"Q": "drain", "CLK": "gate", "VDD": "vdd"}
    body = [instance(device, nodes) for device in found] + ["vdrain drain 0 0", "vgate gate 0 0"]
    spice.run(threshold_deck(corner, body, "vgate", 0, corner.vdd, "vdrain"), folder)
    data = spice.read_table(Path(folder) / "threshold.txt", ["i_drain"])
    return corner.vdd - crossing(data["time"], data["i_drain"], threshold_level(found))


def output_body(stage, load, corner):
    """The cell with its stated load, with both input devices off, Q_N held at its rest level and Q free.

    CLK is low for the bench's first half period, so that a P cell in the load is pre-discharged
    as in the bench, and high from then on. The ramp of Q must start after output_delay.
    """
    vdd, zero = "{vdd}", "0"
    inputs, other = (zero, vdd) if stage.kind == "N" else (vdd, zero)
    rise = corner.tclk / 2
    own = f".include {stage.cell}.spice"
    return [own] + [line for line in load if line != own] + [
        f"xdut a a_n clk q q_n vdd vss {stage.cell}",
        f"vclk clk 0 pwl(0 0 {rise:.6g} 0 {rise + EDGE:.6g} {vdd})",
        f"va a 0 {inputs}",
        f"va_n a_n 0 {inputs}",
        f"vq_n q_n 0 {other}",
    ]


def output_delay(corner):
    """Time from the start of the C_out deck to the end of its clock edge."""
    return corner.tclk / 2 + EDGE


# Charge accounting in the bench

def probes(stage, found):
    """Devices around C_S and the input that evaluates, each group with the net to cut.

    The switch joins the tail to C_S in evaluation and the reset sets C_S in precharge. In the
    N stage the switch is on CLK, in the P stage the reset is.
    """
    capacitor = cs_devices(found, stage.rail, stage.cs_model)
    node = capacitor[0].gate
    touching = [device for device in found if device not in capacitor and node in (device.drain, device.source)]
    clocked = [device for device in touching if device.gate == "CLK"]
    other = [device for device in touching if device.gate != "CLK"]
    if not clocked or not other:
        raise StudyError(f"{stage.cell}: C_S node {node} lacks a clocked switch or reset")
    switch, reset = (clocked, other) if stage.kind == "N" else (other, clocked)
    model = "sg13_lv_nmos" if stage.kind == "N" else "sg13_lv_pmos"
    tails = {device.source if device.drain == node else device.drain for device in switch}
    clocks = {device.gate for device in switch}
    inputs = switched(found, model, "A", "Q")
    bodies = {device.bulk for device in switch + inputs}
    if len(tails) != 1 or len(clocks) != 1 or len(bodies) != 1:
        raise StudyError(f"{stage.cell}: the switch joins C_S to {sorted(tails)} on {sorted(clocks)}")
    cuts = {"cap": (node, capacitor), "switch": (node, switch), "reset": (node, reset), "input": ("Q", inputs),
            "switch_gate": (clocks.pop(), switch), "input_gate": ("A", inputs), "body": (bodies.pop(), switch + inputs)}
    return cuts, node, tails.pop()


def probed(path, cell, cuts):
    """A cell's netlist with a zero-volt source between a net and each group of devices.

    Each source carries the current from its net into its devices.
    """
    owner = {}
    for probe, (net, group) in cuts.items():
        for device in group:
            owner.setdefault(device.name, {})[net] = probe
    lines, inside, closed = [], False, False
    for line in joined(path):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends" and inside:
            lines += [f"v{probe} {net.lower()} {net.lower()}_{probe} 0" for probe, (net, group) in cuts.items()]
            inside, closed = False, True
        elif inside and words and words[0] in owner:
            nets = owner.pop(words[0])
            nodes = [f"{node.lower()}_{nets[node.upper()]}" if node.upper() in nets else node for node in words[1:5]]
            line = " ".join([words[0]] + nodes + words[5:])
        lines.append(line)
    if not closed or owner:
        raise StudyError(f"{path}: could not place the probes of {cell}")
    return "\n".join(lines) + "\n"


def bench_cells(bench):
    """The library cells that a bench instantiates."""
    path = Path(bench)
    if not path.exists():
        raise StudyError(f"{path} is missing")
    return sorted(set(re.findall(r"^x\S*\s.*?\b(kd_\w+)\s*$", path.read_text(), re.M | re.I)))


def bench_deck(corner, bench, conditions, includes, vectors):
    """A signoff bench run as signoff runs it, writing vectors of the whole transient."""
    text = re.sub(r"^\.end\s*$", "", Path(bench).read_text(), flags=re.M)
    parameters = [f"tclk={corner.tclk:.6g}"] + [f"{key}={value:.6g}" for key, value in conditions.items()]
    lines = [f"* C_S study: charge accounting in {bench}", spice.header(corner, corner.temp),
             f".param {' '.join(parameters)}"]
    lines += [f".include {name}" for name in includes] + [text, ".control", "set wr_singlescale", "run",
                                                           f"wrdata accounting.txt {' '.join(vectors)}",
                                                           "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def accounting(folder, stage, corner, found, bench):
    """Charges of the evaluation in cycle 4 of the stage's own bench, in fC.

    output and cs are the charges that the output and C_S give or take in the sense of the flow
    (output into C_S in the N stage, C_S into the output in the P stage). clock and input_gate are
    the charges that entered the switch and the input device through their gates, body what entered
    both through their bulk, tail and cs_net the charges that those nets released into the devices,
    and reset the charge that the reset device took from the C_S net. The downstream end receives
    the upstream charge plus clock, input_gate, body, tail and cs_net, less reset.
    """
    folder = Path(folder)
    cuts, node, tail = probes(stage, found)
    (folder / f"{stage.cell}_probed.spice").write_text(probed(folder / f"{stage.cell}.spice", stage.cell, cuts))
    includes = [f"{name}_probed.spice" if name == stage.cell else f"{name}.spice" for name in bench_cells(bench)]
    for name in includes:
        if not (folder / name).exists():
            raise StudyError(f"{folder / name} is missing for {bench}")
    nodes = {"out": f"v({stage.output})", "cs": f"v({stage.instance}.{node.lower()})",
             "tail": f"v({stage.instance}.{tail.lower()})"}
    if stage.drive:
        nodes["drive"] = f"v({stage.drive})"
    currents = {probe: f"i(v.{stage.instance}.v{probe})" for probe in cuts}
    conditions = FIGURES[stage.figures[0]][1]
    spice.run(bench_deck(corner, bench, conditions, includes, list(nodes.values()) + list(currents.values())),
              folder)
    data = spice.read_table(folder / "accounting.txt", list(nodes) + list(currents))

    start, end = 4.5 * corner.tclk - 10e-12, 5 * corner.tclk - 10e-12
    sense = 1 if stage.kind == "N" else -1
    charge = {probe: measure.integral(data["time"], data[probe], start, end) for probe in currents}
    result = {f"{name}_start_V": measure.value_at(data["time"], data[name], start) for name in ("out", "cs", "tail")}
    result.update({f"{name}_end_V": measure.value_at(data["time"], data[name], end) for name in nodes})
    result.update({
        "output_fC": sense * charge["input"] * 1e15,
        "cs_fC": sense * charge["cap"] * 1e15,
        "clock_fC": charge["switch_gate"] * 1e15,
        "input_gate_fC": charge["input_gate"] * 1e15,
        "body_fC": charge["body"] * 1e15,
        "tail_fC": -(charge["switch"] + charge["input"] + charge["switch_gate"] + charge["input_gate"]
                     + charge["body"]) * 1e15,
        "cs_net_fC": (charge["cap"] + charge["switch"] + charge["reset"]) * 1e15,
        "reset_fC": charge["reset"] * 1e15,
    })
    return result


# Signoff figures

@dataclass(frozen=True)
class Entry:
    row: str
    corner: str
    parameters: tuple
    sample: int
    value: float
    netlist: str


def read_values(path):
    """Every point of a spec/values.csv; a line that does not parse fails."""
    path = Path(path)
    if not path.exists():
        raise StudyError(f"{path} is missing; signoff run writes it beside report.json")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise StudyError(f"{path}: no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            words = (record["where"] or "").split()
            if not words:
                raise StudyError(f"{path}:{line}: no corner")
            parameters, sample = {}, None
            rest = iter(words[1:])
            for word in rest:
                if word == "sample":
                    count = next(rest, "")
                    if not count.isdigit():
                        raise StudyError(f"{path}:{line}: unreadable point {record['where']!r}")
                    sample = int(count)
                elif "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key] = number(value)
                else:
                    raise StudyError(f"{path}:{line}: unreadable point {record['where']!r}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as failure:
                raise StudyError(f"{path}:{line}: {record['value']!r} is not a number") from failure
            if not math.isfinite(value):
                raise StudyError(f"{path}:{line}: {record['value']!r} is not a number")
            entries.append(Entry(record["row"], words[0], tuple(sorted(parameters.items())), sample, value,
                                 record.get("netlist") or ""))
    return entries


class Report:
    """Figures of one signoff run: report.json and the spec/values.csv beside it."""

    def __init__(self, folder, limits):
        self.folder = Path(folder)
        path = self.folder / "report.json"
        if not path.exists():
            raise StudyError(f"{path} is missing; make test runs signoff, which writes it")
        try:
            self.report = json.loads(path.read_text())
        except json.JSONDecodeError as failure:
            raise StudyError(f"{path}: unreadable ({failure})") from failure
        spec = self.report.get("checks", {}).get("spec") if isinstance(self.report, dict) else None
        if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
            raise StudyError(f"{path}: no spec check with items")
        self.items = {item.get("name"): item for item in spec["items"] if isinstance(item, dict)}
        self.figures = self.report.get("figures", {})
        try:
            with open(limits, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise StudyError(f"{limits}: unreadable ({failure})") from failure
        self.rows = table.get("spec", [])
        self.benches = {bench["name"]: bench["deck"] for bench in table.get("bench", [])}
        self.corners = {corner.get("name") for corner in table.get("corner", [])}
        self.values = read_values(self.folder / "spec" / "values.csv")

    def rows_of(self, figure):
        """Spec rows that measure a figure without mismatch, each present in the report with a number."""
        names = [row["name"] for row in self.rows if row.get("figure") == figure and "samples" not in row]
        if not names:
            raise StudyError(f"no spec row measures {figure}")
        for name in names:
            if name not in self.items:
                raise StudyError(f"{figure}: row {name} is missing from {self.folder / 'report.json'}")
            value = self.figures.get(f"spec.{name}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"{figure}: row {name} has no number in {self.folder / 'report.json'} "
                                 f"({value!r})")
        return names

    def value(self, figure, conditions, corner):
        """The figure at one corner and set of bench parameters."""
        names = self.rows_of(figure)
        if corner not in self.corners:
            raise StudyError(f"unknown corner {corner}")
        wanted = dict(conditions)
        found = set()
        for entry in self.values:
            if entry.row not in names or entry.corner != corner or entry.sample is not None:
                continue
            parameters = dict(entry.parameters)
            if set(parameters) != set(wanted):
                continue
            if all(math.isclose(parameters[key], wanted[key], rel_tol=1e-6, abs_tol=1e-21) for key in wanted):
                found.add(entry.value)
        where = " ".join([corner] + [f"{key}={value:g}" for key, value in wanted.items()])
        if not found:
            raise StudyError(f"{figure} has no value at {where} in {self.folder / 'spec' / 'values.csv'}")
        if len(found) > 1:
            raise StudyError(f"{figure} has {len(found)} different values at {where}")
        return found.pop()

    def check_inputs(self, paths):
        """Each input must be the file that this run read."""
        inputs = self.report.get("inputs", {})
        for path in paths:
            path = Path(path)
            if str(path) not in inputs:
                raise StudyError(f"the signoff run did not read {path}; run make test")
            if not path.exists():
                raise StudyError(f"{path} is missing")
            if hashlib.sha256(path.read_bytes()).hexdigest() != inputs[str(path)]:
                raise StudyError(f"{path} changed after the signoff run; run make test")


# One corner of one stage

_worker = {}


def _start(root, netlists):
    identity = multiprocessing.current_process()._identity
    folder = spice.prepare(Path(root) / f"worker{identity[0] if identity else 0}")
    for source in Path(netlists).glob("kd_*.spice"):
        shutil.copy(source, folder / source.name)
    _worker["folder"] = folder


def point(task):
    """Measure C_out, C_S and |Vt,p| of a stage at one corner, predict its swing, and account for the
    charge of its evaluation in its bench."""
    stage, corner, measured, load, bench = task
    folder = _worker["folder"]
    found = devices(folder / f"{stage.cell}.spice", stage.cell)
    vdd = corner.vdd
    cs = cs_devices(found, stage.rail, stage.cs_model)
    cs_nodes = {cs[0].gate: "node", stage.rail: stage.rail.lower()}
    cs_body = [instance(device, cs_nodes) for device in cs]
    where = {"stage": stage.kind, "cell": stage.cell, "corner": corner.name, "temp_C": corner.temp}

    # Measure C_out, C_S and |Vt,p| over the node's range and predict the swing
    if stage.kind == "N":
        level = measured["n_low"]
        vt = precharge_threshold(folder, corner, switched(found, "sg13_lv_pmos", "CLK", "Q"))
        c_s = measure_capacitance(folder, corner, cs_body, "node", 0.0, level)
        c_out, c_out_eval = output_capacitance(folder, corner, stage, load, vdd, level)
        swing = vdd - level
        predicted = {"eq2": eq2_swing(c_s, c_out, vdd, vt), "bounded": vdd - n_level(c_s, c_out, vdd)}
        levels = {"eq2": vdd - predicted["eq2"], "bounded": n_level(c_s, c_out, vdd)}
    else:
        level = measured["p_drive"]
        start = measured["p_low"]
        swing = measured["p_diff"]
        vt = pullup_threshold(folder, corner, switched(found, "sg13_lv_pmos", "A", "Q"), level)
        turn_off = level + vt
        positive(vdd - turn_off, "VDD - V_NL - |Vt,p|")
        c_s = measure_capacitance(folder, corner, cs_body, "node", vdd, turn_off)
        c_out, c_out_eval = output_capacitance(folder, corner, stage, load, start, start + swing)
        predicted = {"eq2": eq2_swing(c_s, c_out, vdd, vt), "bounded": p_swing(c_s, c_out, vdd, level, vt)}
        levels = {}

    errors = {f"{name}_swing": error(value, swing) for name, value in predicted.items()}
    errors.update({f"{name}_level": (value - level) / positive(level, "V_NL") for name, value in levels.items()})
    row = dict(where, **{
        "vdd_V": vdd,
        "c_out_fF": c_out * 1e15,
        "c_out_eval_fF": c_out_eval * 1e15,
        "c_s_fF": c_s * 1e15,
        "vt_V": vt,
        "v_nl_V": level,
        "eq2_swing_V": predicted["eq2"],
        "bounded_swing_V": predicted["bounded"],
        "measured_swing_V": swing,
        "eq2_error": errors["eq2_swing"],
        "bounded_error": errors["bounded_swing"],
        "eq2_level_V": levels.get("eq2"),
        "bounded_level_V": levels.get("bounded"),
        "eq2_level_error": errors.get("eq2_level"),
        "bounded_level_error": errors.get("bounded_level"),
        "off": " ".join(off(errors)),
    })

    # Account for the charge of every net around C_S in the same evaluation in the bench
    charges = accounting(folder, stage, corner, found, bench)
    extra = (charges["clock_fC"] + charges["input_gate_fC"] + charges["body_fC"] + charges["tail_fC"] + charges["cs_net_fC"] - charges["reset_fC"]) * 1e-15
    shared = positive(c_out + c_s, "C_S + C_out")
    meeting = (c_out * charges["out_start_V"] + c_s * charges["cs_start_V"]) / shared
    balance = meeting + extra / shared
    second = dict(where, **charges, **{
        "meeting_V": meeting,
        "balance_V": balance,
        "balance_error": (balance - charges["out_end_V"]) / positive(abs(charges["out_end_V"]), "output level"),
        "turn_off_V": charges["drive_end_V"] + vt if stage.drive else None,
    })
    second.setdefault("drive_end_V", None)
    print(f"cs_sizing: {stage.cell} {corner.name}: C_out {c_out * 1e15:.2f} fF, C_S {c_s * 1e15:.2f} fF, "
          f"|Vt,p| {vt:.3f} V, output ends at {charges['out_end_V']:.3f} V in the bench", flush=True)
    return row, second


# Tables

COLUMNS = ["stage", "cell", "corner", "temp_C", "vdd_V", "c_out_fF", "c_out_eval_fF", "c_s_fF", "vt_V", "v_nl_V",
           "eq2_swing_V",
           "bounded_swing_V", "measured_swing_V", "eq2_error", "bounded_error", "eq2_level_V", "bounded_level_V",
           "eq2_level_error", "bounded_level_error", "off"]

CHARGE_COLUMNS = ["stage", "cell", "corner", "temp_C", "out_start_V", "out_end_V", "cs_start_V", "cs_end_V",
                  "tail_start_V", "tail_end_V", "drive_end_V", "output_fC", "cs_fC", "clock_fC", "input_gate_fC", "body_fC", "tail_fC", "cs_net_fC",
                  "reset_fC", "meeting_V", "balance_V", "balance_error", "turn_off_V"]


def text(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def write(rows, columns, path, title):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by keldyn.studies.cs_sizing: {title}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([text(row[column]) for column in columns])
    print(f"wrote {path}")


def show(rows, columns):
    table = [columns] + [[text(row[column]) for column in columns] for row in rows]
    widths = [max(len(line[index]) for line in table) for index in range(len(columns))]
    for line in table:
        print("  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip())


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m keldyn.studies.cs_sizing")
    parser.add_argument("cells", nargs="*", default=list(STAGES))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--report", default="build/signoff/keldyn")
    parser.add_argument("--limits", default="signoff/keldyn.limits.toml")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args(arguments)

    # Check every input before any run
    try:
        stages = [STAGES[name] for name in options.cells]
    except KeyError as unknown:
        parser.error(f"unknown cell {unknown}")
    try:
        report = Report(options.report, options.limits)
        try:
            corners = corner_table.load(options.limits)
        except (OSError, KeyError, ValueError) as failure:
            raise StudyError(f"{options.limits}: {failure}") from failure
        keys = {key for stage in stages for key in stage.figures}
        benches = {FIGURES[key][0].split(".")[0] for key in keys} | {stage.bench for stage in stages}
        for bench in benches:
            if bench not in report.benches:
                raise StudyError(f"{options.limits} has no bench {bench}")
        decks = sorted(report.benches[bench] for bench in benches)
        cells = sorted({stage.cell for stage in stages} | {cell for deck in decks for cell in bench_cells(deck)})
        report.check_inputs(decks + [f"build/gds/{cell}.gds" for cell in cells])
        for cell in cells:
            if not (Path(options.netlists) / f"{cell}.spice").exists():
                raise StudyError(f"{Path(options.netlists) / f'{cell}.spice'} is missing; run make first")
        tasks = []
        for stage in stages:
            netlist = Path(options.netlists) / f"{stage.cell}.spice"
            bench = report.benches[stage.bench]
            load = stated_load(bench, netlist, stage, FIGURES[stage.figures[0]][1])
            for corner in corners:
                measured = {key: report.value(FIGURES[key][0], FIGURES[key][1], corner.name)
                            for key in stage.figures}
                tasks.append((stage, corner, measured, load, bench))
    except StudyError as failure:
        print(f"cs_sizing: {failure}", file=sys.stderr)
        return 1

    start = time.time()
    try:
        with multiprocessing.Pool(options.workers, _start, (Path(options.out) / "work", options.netlists)) as pool:
            results = pool.map(point, tasks, chunksize=1)
    except (StudyError, spice.SpiceError, measure.MeasureError) as failure:
        print(f"cs_sizing: {failure}", file=sys.stderr)
        return 1
    print(f"cs_sizing: {len(tasks)} points took {time.time() - start:.0f} s on {options.workers} workers")

    # Write and print both tables
    source = Path(options.report) / "report.json"
    rows = [row for row, _ in results]
    charges = [second for _, second in results]
    show(rows, COLUMNS)
    write(rows, COLUMNS, Path(options.out) / "cs_sizing.csv",
          f"Eq. 2 and the bounded form against the swing in {source}")
    show(charges, CHARGE_COLUMNS)
    write(charges, CHARGE_COLUMNS, Path(options.out) / "cs_sizing_charge.csv",
          "charge of each net around C_S in the evaluation of cycle 4 of the stage's bench")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

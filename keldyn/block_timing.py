# Timing of the routed block at every corner

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from keldyn.characterize import corners as corner_table
from keldyn.characterize import spice
from keldyn.checks import pending
from keldyn.studies import kit_cold_derate

RESULTS = Path("build/block/results/ihp-sg13g2/kd_block/base")
SCRIPT = Path("block/timing.tcl")
SDC = Path("block/kd_block.sdc")
WORK = Path("build/block_timing")
SECTIONS = ("setup", "hold", "internal setup", "internal hold", "latch hold", "outputs", "endpoints", "rules",
            "end")

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CLOCK_EDGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock (\S+) \((rise|fall) edge\)\s*$")
PIN = re.compile(r"^\s*(?:-?\d+\.\d+\s+)*?(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\(([^)]*)\)\s*$")
TOTAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data (required|arrival) time\s*$")
RULE = re.compile(r"^\s*Pin (\S+) [v^]\s*$")


class BlockTimingError(RuntimeError):
    pass


def corners(limits="signoff/keldyn.limits.toml"):
    """Every corner of the limits file with its keldyn Liberty files."""
    try:
        return corner_table.libraries(limits)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BlockTimingError(str(error)) from error


def kit_cells(netlist):
    """The kit cell types that a routed netlist instantiates."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockTimingError(f"{path}: no routed netlist; run make block")
    return sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", path.read_text(), re.M)))


def libraries(corner, keldyn_files):
    """The Liberty files of a corner, the kit's first, and the kit corner they take their tables from.

    A corner that the kit has no Liberty for takes the kit's table at the study's hot corner, which the
    study's derate then carries to the cold one.
    """
    folder = spice.kit() / kit_cold_derate.LIBERTY
    kit = corner
    if not (folder / f"sg13g2_stdcell_{corner}.lib").is_file():
        if corner != kit_cold_derate.COLD:
            raise BlockTimingError(f"{folder}: no kit Liberty at {corner}, and the cold-derate study covers "
                                   f"{kit_cold_derate.COLD} alone")
        kit = kit_cold_derate.HOT
    files = [folder / f"sg13g2_stdcell_{kit}.lib"] + list(keldyn_files)
    for path in files:
        if not Path(path).is_file():
            raise BlockTimingError(f"{path}: no Liberty for corner {corner}")
    return files, kit


def derates(cells, study=kit_cold_derate.STUDY):
    """One {lib_cell early late setup hold} entry for each kit cell, from the committed study."""
    found = kit_cold_derate.factors(kit_cold_derate.read(study))
    missing = [name for name in cells if name not in found]
    if missing:
        raise BlockTimingError(f"{study}: no derate for {', '.join(missing)}; add the cells to "
                               f"{kit_cold_derate.GENERATOR} and run it again")
    return {name: found[name] for name in cells}


def tcl_list(entry):
    """A derate as a Tcl list, with {} for a factor not given."""
    values = [f"{entry[key]:.4f}" if key in entry else "{}" for key in ("early", "late", "setup", "hold")]
    return "{" + " ".join(values) + "}"


def caller(corner, files, results, factors):
    lines = [f"# Timing of the routed block at {corner}, written by keldyn.block_timing",
             f"set corner {corner}", f"set libraries {{{' '.join(str(path) for path in files)}}}",
             f"set results {results}"]
    entries = [f"{{{name} {tcl_list(entry)[1:-1]}}}" for name, entry in factors.items()]
    lines.append(f"set derates {{{' '.join(entries)}}}")
    return "\n".join(lines + [f"source {SCRIPT}", ""])


def run(corner, folder, files, results, factors):
    """Run OpenSTA on one corner and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "run.tcl"
    script.write_text(caller(corner, files, results, factors))
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockTimingError(f"{corner}: sta did not run: {error}") from error
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|warning)\b", text):
        raise BlockTimingError(f"{corner}: sta failed or warned ({done.returncode}), see {folder / 'sta.log'}")
    return text


# Reading the report

def slack(line):
    """The slack of a report_checks slack line, in ns, or None for any other line."""
    found = SLACK.match(line)
    return None if found is None else float(found[1])


def sections(text, where="sta report"):
    """The report split at its == markers, every one of which must be present."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            found.setdefault(name, [])
        elif name is not None:
            found[name].append(line)
    missing = [name for name in SECTIONS if not any(key == name or key.startswith(f"{name} ") for key in found)]
    if missing:
        raise BlockTimingError(f"{where}: no {', '.join(missing)} section; the run stopped early or is garbled")
    return found


def paths(lines, where):
    """Every path of a report_checks listing: start, end, type, clock edges, the data path's pins and
    the capture clock's, required, arrival and slack."""
    found, path = [], None
    for line in lines:
        if line.startswith("Startpoint:"):
            path = {"start": line.split(":", 1)[1].strip(), "edges": [], "pins": [], "capture": [], "totals": {}}
            continue
        if path is None:
            continue
        if line.startswith("Endpoint:"):
            path["end"] = line.split(":", 1)[1].strip()
        elif line.startswith("Path Type:"):
            path["type"] = line.split(":", 1)[1].strip()
        elif CLOCK_EDGE.match(line):
            edge = CLOCK_EDGE.match(line)
            path["edges"].append({"clock": edge[3], "edge": edge[4], "time": float(edge[2])})
        elif TOTAL.match(line):
            total = TOTAL.match(line)
            path["totals"].setdefault(total[2], float(total[1]))
        elif PIN.match(line):
            pin = PIN.match(line)
            side = "capture" if "arrival" in path["totals"] else "pins"
            path[side].append({"time": float(pin[1]), "edge": pin[2], "pin": pin[3], "cell": pin[4]})
        elif slack(line) is not None:
            path["slack"] = slack(line)
            if not {"end", "type"} <= set(path) or set(path["totals"]) != {"required", "arrival"}:
                raise BlockTimingError(f"{where}: a path to {path.get('end')} lacks its endpoint, type or times")
            found.append(path)
            path = None
    if path is not None:
        raise BlockTimingError(f"{where}: the path from {path['start']} has no slack line")
    return found


def worst(found, where):
    if not found:
        raise BlockTimingError(f"{where}: no path with a slack")
    return min(found, key=lambda path: path["slack"])


def output_at_pin(path):
    """Slack of an output port's path read at the pin that drives the port.

    OpenSTA moves an arrival from the driving library's thresholds to the port's, which are the kit's,
    and a P output never reaches them, so the P cells' own pin is the one to read.
    """
    driver = path["pins"][-2] if len(path["pins"]) >= 2 else None
    if driver is None:
        return None
    if path["type"] == "max":
        return {"pin": driver["pin"], "slack": path["totals"]["required"] - driver["time"]}
    return {"pin": driver["pin"], "slack": driver["time"] - path["totals"]["required"]}


def violations(lines):
    """Pins that report_check_types lists as violators, by check, each with its limit and value."""
    found, kind, pin = {}, None, None
    for line in lines:
        text = line.strip()
        words = text.split()
        if text in ("max slew", "max capacitance", "max fanout"):
            kind = text
        elif RULE.match(line) and kind is not None:
            pin = {"pin": RULE.match(line)[1]}
            found.setdefault(kind, []).append(pin)
        elif pin is not None and len(words) >= 2 and text.startswith(kind):
            pin["limit"] = float(words[-1])
        elif pin is not None and len(words) == 2 and kind.endswith(words[0]):
            pin["value"] = float(words[1])
    return found


def summary(text, period, where="sta report"):
    """The figures of one corner's report."""
    parts = sections(text, where)
    setup = paths(parts["setup"], f"{where}: setup")
    hold = paths(parts["hold"], f"{where}: hold")
    latch = worst(paths(parts["latch hold"], f"{where}: latch hold"), f"{where}: latch hold")

    # The latch opens on the falling edge, which must launch the path and also take its hold check
    edges = [(edge["edge"], edge["time"]) for edge in latch["edges"]]
    lands = len(edges) == 2 and all(edge == ("fall", period / 2) for edge in edges)

    # Each output port at the port and at the pin that drives it, the worse edge of each
    outputs = {}
    for name, lines in parts.items():
        if not name.startswith("outputs "):
            continue
        port = name.split()[1]
        for kind, found in ((kind, [path for path in paths(lines, f"{where}: {name}") if path["type"] == kind])
                            for kind in ("max", "min")):
            at_pin = [output_at_pin(path) for path in found]
            outputs.setdefault(port, {})[kind] = {
                "port": worst(found, f"{where}: {name} {kind}"),
                "pin": min((pin for pin in at_pin if pin is not None), key=lambda pin: pin["slack"], default=None),
            }
    if not outputs:
        raise BlockTimingError(f"{where}: no output port paths")
    return {
        "setup": worst(setup, f"{where}: setup"),
        "hold": worst(hold, f"{where}: hold"),
        "internal_setup": worst(paths(parts["internal setup"], f"{where}: internal setup"), f"{where}: internal setup"),
        "internal_hold": worst(paths(parts["internal hold"], f"{where}: internal hold"), f"{where}: internal hold"),
        "latch": latch,
        "latch_edges": edges,
        "latch_lands": lands,
        "outputs": outputs,
        "rules": violations(parts["rules"]),
    }


def period(sdc=SDC):
    found = re.search(r"create_clock\s.*-period\s+(\S+)", Path(sdc).read_text())
    if not found:
        raise BlockTimingError(f"{sdc}: no create_clock with a period")
    return float(found[1])


# The text report

def path_text(path):
    return f"{path['slack']:+.3f} ns, {path['start']} to {path['end']}"


def report(results, factors, study, sdc):
    lines = ["Timing of the routed kd_block",
             "",
             f"OpenSTA on {RESULTS}/6_final.v with 6_final.spef, constrained by {sdc} with the clock propagated.",
             "Each corner reads the kit Liberty of the corner and keldyn's N and P Liberty of the corner.",
             ""]
    cold = [name for name, result in results.items() if result["kit"] != name]
    for name in cold:
        lines += [f"At {name} the kit has no Liberty, so the kit cells use sg13g2_stdcell_{results[name]['kit']}.lib "
                  f"with set_timing_derate from the study {study} ({kit_cold_derate.GENERATOR}):"]
        for cell, entry in factors.items():
            text = f"  {cell}: -cell_delay -early {entry['early']:.4f} -late {entry['late']:.4f}"
            if "setup" in entry:
                text += f", -cell_check -late {entry['setup']:.4f} (setup, recovery)"
            if "hold" in entry:
                text += f", -cell_check -early {entry['hold']:.4f} (hold, removal)"
            lines.append(text)
        lines += ["  Slews are not derated, since OpenSTA derates delays and checks only.", ""]

    for name, result in results.items():
        figures = result["summary"]
        lines += [f"{name}",
                  f"  worst setup: {path_text(figures['setup'])}",
                  f"  worst setup inside the block: {path_text(figures['internal_setup'])}",
                  f"  worst hold inside the block: {path_text(figures['internal_hold'])}",
                  f"  worst hold: {path_text(figures['hold'])}",
                  f"  latch-fed keldyn input hold: {path_text(figures['latch'])}, launch and check at "
                  f"{', '.join(f'{edge} {at:g} ns' for edge, at in figures['latch_edges'])}"
                  f"{'' if figures['latch_lands'] else ' (NOT the falling edge that opens the latch)'}"]
        for port, found in figures["outputs"].items():
            for kind in ("max", "min"):
                at_port, at_pin = found[kind]["port"], found[kind]["pin"]
                pin = "" if at_pin is None else f", {at_pin['slack']:+.3f} ns at {at_pin['pin']}"
                lines.append(f"  output {port} {'setup' if kind == 'max' else 'hold'}: {at_port['slack']:+.3f} ns at "
                             f"the port{pin}")
        for kind, unit, scale in (("max capacitance", "fF", 1e3), ("max slew", "ns", 1), ("max fanout", "", 1)):
            pins = figures["rules"].get(kind, [])
            listed = ", ".join(f"{pin['pin']} {pin.get('value', math.nan) * scale:.3g} {unit} over "
                               f"{pin.get('limit', math.nan) * scale:.3g}" for pin in pins)
            lines.append(f"  {kind} violations: {len(pins)}{': ' + listed if pins else ''}")
        lines.append("")
    return "\n".join(lines)


def failures(summary_):
    """What fails at one corner, as (item, text): setup and hold inside the block, each output's setup
    and hold at the P pin that drives it (OpenSTA moves a P output's edge at a port to thresholds that
    the P output never reaches), the latch-fed hold's edge, and each design rule."""
    found = []
    for kind in ("setup", "hold"):
        path = summary_[f"internal_{kind}"]
        if path["slack"] < 0:
            found.append((kind, f"{kind} {path_text(path)}"))
    for port, checks in sorted(summary_["outputs"].items()):
        for kind, name in (("max", "setup"), ("min", "hold")):
            pin = checks.get(kind, {}).get("pin")
            if pin is None:
                found.append((f"output_{name}", f"output {port} has no {name} path through a P pin"))
            elif pin["slack"] < 0:
                found.append((f"output_{name}", f"output {port} {name} {pin['slack']:+.3f} ns at {pin['pin']}"))
    if not summary_["latch_lands"]:
        found.append(("latch_edge", "the latch-fed hold check is not at the falling edge that opens the latch"))
    found += [(kind.replace(" ", "_"), f"{kind} on {len(pins)} pins") for kind, pins in summary_["rules"].items() if pins]
    return found


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m keldyn.block_timing")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--limits", default="signoff/keldyn.limits.toml")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--study", default=str(kit_cold_derate.STUDY))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--pending", help="pending list whose block_timing: rows name the known misses")
    options = parser.parse_args(arguments)

    # Check every input before any run
    try:
        table = corners(options.limits)
        chosen = options.corners or list(table)
        unknown = [name for name in chosen if name not in table]
        if unknown:
            parser.error(f"unknown corner {', '.join(unknown)}")
        for name in ("6_final.v", "6_final.spef"):
            if not (Path(options.results) / name).is_file():
                raise BlockTimingError(f"{Path(options.results) / name}: missing; run make block")
        cells = kit_cells(Path(options.results) / "6_final.v")
        setups = {name: libraries(name, table[name]) for name in chosen}
        factors = derates(cells, options.study) if any(kit != name for name, (_, kit) in setups.items()) else {}
        clock = period()
        listed = pending.rows(options.pending, "block_timing") if options.pending else {}
    except (BlockTimingError, kit_cold_derate.StudyError, spice.SpiceError, OSError, ValueError) as failure:
        print(f"block_timing: {failure}", file=sys.stderr)
        return 1

    # Time each corner, with the derate where the kit's tables come from another corner
    results = {}
    for name, (files, kit) in setups.items():
        start = time.time()
        applied = factors if kit != name else {}
        print(f"block_timing: {name}: {', '.join(str(path) for path in files)}"
              f"{', kit cells derated' if applied else ''}", flush=True)
        try:
            text = run(name, Path(options.work) / name, files, options.results, applied)
            figures = summary(text, clock, f"{Path(options.work) / name / 'sta.log'}")
        except BlockTimingError as failure:
            print(f"block_timing: {failure}", file=sys.stderr)
            return 1
        results[name] = {"kit": kit, "summary": figures}
        print(f"block_timing: {name}: setup {path_text(figures['setup'])}; hold {path_text(figures['hold'])} "
              f"({time.time() - start:.1f} s)", flush=True)

    # Write the report and name what fails
    path = Path(options.work) / "report.txt"
    path.write_text(report(results, factors, options.study, SDC))
    print(path.read_text())
    print(f"wrote {path}")
    # A failure that a pending row lists is printed and kept; any other fails, as does a row with none
    failed = [(f"{name}/{item}", text) for name, result in results.items()
              for item, text in failures(result["summary"])]
    unlisted, _, stale = pending.report("block_timing", failed, listed, options.pending)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# SPEF of a routed block: a strict reader, and SPICE RC networks of chosen nets for the benches

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6,
         "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


@dataclass
class Net:
    name: str
    total: float                                  # total capacitance in F, as the SPEF states it
    pins: dict = field(default_factory=dict)      # "inst:pin" or port name: (direction, master or None)
    caps: list = field(default_factory=list)      # (node, other node or None for ground, F)
    res: list = field(default_factory=list)       # (node, node, ohm)

    def ground(self):
        """Capacitance to ground of the net's own nodes, in F."""
        return sum(value for _, other, value in self.caps if other is None)


class Spef:
    def __init__(self, design, nets, cap_unit, res_unit):
        self.design = design
        self.nets = nets
        self.cap_unit = cap_unit
        self.res_unit = res_unit
        self._owners = None

    def net(self, name):
        if name not in self.nets:
            raise ValueError(f"net {name} is not in the SPEF of {self.design}")
        return self.nets[name]

    def coupling(self, name, other):
        """Coupling capacitance between two nets, in F, as the first net's *CAP section lists it."""
        owners = self.node_net()
        total = 0.0
        for a, b, value in self.net(name).caps:
            if b is not None and {owners.get(a), owners.get(b)} == {name, other}:
                total += value
        return total

    def node_net(self):
        """Every node name (a net's own nodes and its pins) mapped to its net's name, found once for
        the file, which does not change after it is read."""
        if self._owners is not None:
            return self._owners
        owners = {}
        for net in self.nets.values():
            owners[net.name] = net.name
            for pin in net.pins:
                owners[pin] = net.name
            for node, other, _ in net.caps:
                if node.startswith(net.name + ":"):
                    owners[node] = net.name
            for a, b, _ in net.res:
                for node in (a, b):
                    if node.startswith(net.name + ":"):
                        owners[node] = net.name
        self._owners = owners
        return owners


def unit(words, line):
    if len(words) != 3 or words[2].upper() not in UNITS:
        raise ValueError(f"unreadable unit line: {line}")
    return float(words[1]) * UNITS[words[2].upper()]


def read(path):
    """Reads a SPEF file. Any line that is not understood, a *D_NET without *END, or a file with no
    net is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no SPEF file {path}")
    names, nets = {}, {}
    design, cap_unit, res_unit = None, None, None
    section, net = None, None

    def name(token):
        # *12 or *12:A, with the map applied to the part before the delimiter
        head, sep, tail = token.partition(":")
        if head.startswith("*"):
            if head not in names:
                raise ValueError(f"{path}: {head} is not in the name map")
            head = names[head]
        return head + sep + tail

    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        words = line.split()
        key = words[0]
        where = f"{path}:{number}"
        if key == "*DESIGN":
            design = line.split('"')[1] if '"' in line else words[1]
        elif key == "*C_UNIT":
            cap_unit = unit(words, where)
        elif key == "*R_UNIT":
            res_unit = unit(words, where)
        elif key in ("*SPEF", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
                     "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT"):
            continue
        elif key in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = key
        elif key == "*D_NET":
            if net is not None:
                raise ValueError(f"{where}: *D_NET inside the net {net.name}")
            if cap_unit is None or res_unit is None:
                raise ValueError(f"{where}: *D_NET before *C_UNIT and *R_UNIT")
            if len(words) != 3:
                raise ValueError(f"{where}: unreadable *D_NET line: {line}")
            net = Net(name(words[1]), float(words[2]) * cap_unit)
            section = None
        elif key in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise ValueError(f"{where}: {key} outside a *D_NET")
            section = key
        elif key == "*END":
            if net is None:
                raise ValueError(f"{where}: *END outside a *D_NET")
            if net.name in nets:
                raise ValueError(f"{where}: net {net.name} twice")
            nets[net.name] = net
            net, section = None, None
        elif section == "*NAME_MAP" and len(words) == 2 and key.startswith("*"):
            names[key] = words[1]
        elif section == "*PORTS" and len(words) >= 2:
            continue
        elif section == "*CONN" and key in ("*I", "*P") and len(words) >= 3:
            master = None
            if "*D" in words:
                index = words.index("*D")
                if index + 1 >= len(words):
                    raise ValueError(f"{where}: *D with no cell: {line}")
                master = words[index + 1]
            net.pins[name(words[1])] = (words[2], master)
        elif section == "*CAP" and len(words) in (3, 4) and words[0].isdigit():
            value = float(words[-1]) * cap_unit
            other = name(words[2]) if len(words) == 4 else None
            net.caps.append((name(words[1]), other, value))
        elif section == "*RES" and len(words) == 4 and words[0].isdigit():
            net.res.append((name(words[1]), name(words[2]), float(words[3]) * res_unit))
        else:
            raise ValueError(f"{where}: line not understood: {line}")
    if net is not None:
        raise ValueError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise ValueError(f"{path}: no *D_NET")
    return Spef(design, nets, cap_unit, res_unit)


def node(name):
    """A SPICE node for a SPEF node: "u_pmux:A" becomes "u_pmux__A"."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace(":", "__"))


def spice(spef, names, first_line):
    """RC elements of the named nets. Each instance pin is the node INST__PIN, which the deck
    connects to the cell, and each port is its own name. Coupling to a net among the named ones joins
    the two nets' nodes; coupling to any other net goes to ground."""
    owners = spef.node_net()
    chosen = set(names)
    lines = [first_line]
    count = 0
    seen = set()
    for name in names:
        net = spef.net(name)
        lines.append(f"* {name}: {net.total * 1e15:.4f} fF in all")
        for index, (a, b, ohm) in enumerate(net.res, 1):
            lines.append(f"R{node(name)}_{index} {node(a)} {node(b)} {ohm:.6g}")
        for index, (a, b, farad) in enumerate(net.caps, 1):
            if farad == 0:
                continue
            if b is None:
                lines.append(f"C{node(name)}_{index} {node(a)} 0 {farad:.6g}")
                continue
            if b not in owners:
                raise ValueError(f"coupling node {b} of net {name} belongs to no net")
            key = tuple(sorted((a, b)))
            if owners[b] in chosen and owners[a] in chosen:
                if key in seen:
                    continue
                seen.add(key)
                lines.append(f"C{node(name)}_{index} {node(a)} {node(b)} {farad:.6g}")
            else:
                mine = a if owners.get(a) == name else b
                lines.append(f"C{node(name)}_{index} {node(mine)} 0 {farad:.6g}")
            count += 1
        # A net with no resistor joins its pins as one node
        if not net.res:
            pins = list(net.pins)
            for pin in pins[1:]:
                lines.append(f"R{node(name)}_join_{node(pin)} {node(pins[0])} {node(pin)} 0.001")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 3:
        print("usage: python -m keldyn.spef SPEF OUT NET ...", file=sys.stderr)
        return 2
    spef = read(arguments[0])
    out = Path(arguments[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(spice(spef, arguments[2:], f"* Generated by keldyn/spef.py from {arguments[0]}; do not edit."))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

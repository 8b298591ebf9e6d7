"""Type out the device-stress measurement of the whole comparator for the transient benches.

usage: python3 -m sorrel_trip.stress TOP CELL_NETLIST... --out FOLDER

Writes FOLDER/stress_save.inc (the nodes to save) and FOLDER/stress_measure.inc (control lines that, on the
current plot from the time stress_from on, raise $stress_beyond_v to the largest excursion of any node beyond
vdd or below vss, and $stress_gate_v to the largest voltage across any MOS gate, naming the worst of each).
"""
import argparse
import re
import sys
from pathlib import Path

MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "cap_cmim"}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
BENCH = "xdut"
BENCH_PORTS = {"vdd": "vdd", "vss": "0"}


class StressError(ValueError):
    pass


def cell_netlist(text):
    """Ports, nets and MOS terminals (drain, gate, source, bulk) of one xschem cell netlist."""
    ports = None
    nets = set()
    resistor_nets = set()
    mos = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in (".subckt", "**.subckt"):
            ports = words[2:]
            continue
        if line.startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            model = next((i for i, word in enumerate(words) if word in MODELS), None)
            if model is None:
                raise StressError(f"unknown device: {line}")
            terminals = words[1:model]
            if words[model] == "rppd":
                resistor_nets.update(terminals[:2])
                continue
            if words[model] in MOS:
                if len(terminals) != 4:
                    raise StressError(f"a MOS needs four terminals: {line}")
                mos.append((words[0], terminals))
        elif kind == "c":
            terminals = words[1:3]
        else:
            raise StressError(f"unknown device: {line}")
        nets.update(terminals)
    if ports is None:
        raise StressError("no subcircuit line")
    # a net that joins resistors alone lies between their ends, and an extraction does not name it
    nets |= {net for net in resistor_nets if net in ports}
    if not mos:
        raise StressError("no MOS device")
    return ports, nets, mos


def top_instances(text, top="sorrel_trip"):
    """Ports of the top cell and its instances as (name, nets, cell)."""
    ports = None
    instances = []
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == top:
            ports = words[2:]
        elif words[0] == ".ends":
            break
        elif ports is not None and words[0][0].lower() == "x":
            instances.append((words[0].lower(), words[1:-1], words[-1]))
            nets.update(words[1:-1])
        elif ports is not None and words[0][0].lower() == "c":
            nets.update(words[1:3])
    if ports is None or not instances:
        raise StressError(f"no subcircuit {top} with instances")
    return ports, instances, nets


def node(net, scope, ports):
    """The bench's expression for a net of the top cell (scope None) or of one of its instances."""
    if scope is not None:
        instance, cell_ports, top_ports = scope
        if net in cell_ports:
            return node(top_ports[cell_ports.index(net)], None, ports)
        return f"v({BENCH}.{instance}.{net})"
    if net in ports:
        bench = BENCH_PORTS.get(net, net)
        return "0" if bench == "0" else f"v({bench})"
    return f"v({BENCH}.{net})"


def measurement(top_text, cells):
    """Node expressions and gate pairs of the whole comparator, each with a readable name."""
    ports, instances, top_nets = top_instances(top_text)
    nodes = {}
    pairs = {}
    for net in top_nets:
        nodes.setdefault(node(net, None, ports), net)
    for instance, nets, cell in instances:
        if cell not in cells:
            raise StressError(f"no netlist for cell {cell}")
        cell_ports, cell_nets, mos = cells[cell]
        if len(cell_ports) != len(nets):
            raise StressError(f"{instance}: {len(nets)} nets for the {len(cell_ports)} ports of {cell}")
        scope = (instance, cell_ports, nets)
        for net in cell_nets:
            nodes.setdefault(node(net, scope, ports), f"{instance}.{net}")
        for name, (drain, gate, source, bulk) in mos:
            g = node(gate, scope, ports)
            for other in (drain, source, bulk):
                o = node(other, scope, ports)
                if o != g:
                    pairs.setdefault(tuple(sorted((g, o))), f"{instance}.{name.lower()} gate to {other}")
    rails = {"0", "v(vdd)"}
    nodes = {expression: name for expression, name in nodes.items() if expression not in rails}
    return dict(sorted(nodes.items())), dict(sorted(pairs.items()))


def includes(nodes, pairs):
    saves = sorted(set(nodes) | {e for pair in pairs for e in pair if e != "0"} | {"v(vdd)"})
    save = ["* typed out by sorrel_trip/stress.py from the cells' netlists: every node of the comparator, and the",
            "* worst figures that stress_measure.inc raises, from zero",
            "set stress_beyond_v = 0", "set stress_gate_v = 0", "set stress_vdd_peak = 0",
            "set stress_beyond_node = none", "set stress_gate_device = none"]
    for i in range(0, len(saves), 8):
        save.append("save " + " ".join(saves[i:i + 8]))
    measure = ["* typed out by sorrel_trip/stress.py from the cells' netlists: every node beyond the rails and",
               "* every MOS gate, from stress_from on; raises $stress_beyond_v and $stress_gate_v",
               "let stress_window = time ge stress_from",
               "let stress_vdd_peak = vecmax(v(vdd) * stress_window)",
               "if stress_vdd_peak > $stress_vdd_peak",
               "  set stress_vdd_peak = $&stress_vdd_peak",
               "end"]
    for expression, name in nodes.items():
        for sign, side, excursion in ((1, "above vdd", f"({expression} - v(vdd))"), (-1, "below vss", f"(-{expression})")):
            measure += [f"let stress_here = vecmax({excursion} * stress_window)",
                        "if stress_here > $stress_beyond_v",
                        "  set stress_beyond_v = $&stress_here",
                        f"  set stress_beyond_node = \"{name} {side}\"",
                        "end"]
    for (a, b), name in pairs.items():
        difference = f"{a} - {b}" if b != "0" else a
        measure += [f"let stress_here = vecmax(abs({difference}) * stress_window)",
                    "if stress_here > $stress_gate_v",
                    "  set stress_gate_v = $&stress_here",
                    f"  set stress_gate_device = \"{name}\"",
                    "end"]
    return "\n".join(save) + "\n", "\n".join(measure) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("top")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    cells = {}
    for path in args.cells:
        text = Path(path).read_text()
        match = re.search(r"^\**\.subckt\s+(\S+)", text, re.M)
        if not match:
            raise SystemExit(f"{path}: no subcircuit line")
        try:
            cells[match[1]] = cell_netlist(text)
        except StressError as error:
            raise SystemExit(f"{path}: {error}")
    try:
        nodes, pairs = measurement(Path(args.top).read_text(), cells)
    except StressError as error:
        raise SystemExit(f"{args.top}: {error}")
    save, measure = includes(nodes, pairs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "stress_save.inc").write_text(save)
    (out / "stress_measure.inc").write_text(measure)
    print(f"{len(nodes)} nodes and {len(pairs)} gate pairs")


if __name__ == "__main__":
    sys.exit(main())

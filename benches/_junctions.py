# ------------------------------------------------------------------------------
# _junctions.py: drain and source junctions on a net of the core
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import sys

from _run import run_deck
from pocna import MeasurementError

CORE = "pocna_core"
JUNCTION_PARAMETERS = {"w", "l", "nf", "ad", "as", "pd", "ps"}


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(path):
    """Each subcircuit of a netlist as (ports, element lines), by lower-case name."""
    subcircuits, current = {}, None
    for line in _logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    return subcircuits


def simulated_subcircuits(folder):
    """Subcircuits of the run's deck and of the cells signoff gave it.

    The deck holds the core's schematic; signoff's cells take its place once
    the core is drawn.
    """
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("error: SIGNOFF_NETLIST is not set")
    return read_subcircuits(folder / "run.sp") | read_subcircuits(pathlib.Path(netlist))


def _split_instance(line):
    """Nodes, model and parameters of an X line; parameters may hold quoted expressions."""
    parameters = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line))
    head = re.split(r"\s\w+\s*=", " " + line, maxsplit=1)[0].split()
    return head[1:-1], head[-1].lower(), parameters


def flat_devices(subcircuits, top=CORE):
    """Kit devices below top, with their nodes named as top's nets or by their path."""
    if top not in subcircuits:
        sys.exit(f"error: the netlist has no subcircuit {top}")
    devices = []

    def expand(name, mapping, path):
        for line in subcircuits[name][1]:
            if line[0].lower() != "x":
                continue
            nodes, model, parameters = _split_instance(line)
            nodes = [mapping.get(node.lower(), f"{path}{node.lower()}") for node in nodes]
            instance = line.split()[0].lower()
            if model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(nodes):
                    sys.exit(f"error: {instance} of {name} has {len(nodes)} nodes, {model} {len(ports)}")
                expand(model, dict(zip(ports, nodes)), f"{path}{instance}.")
            elif model.startswith("sky130_fd_pr__"):
                devices.append((f"{path}{instance}", nodes, model, parameters))
            else:
                sys.exit(f"error: {instance} of {name} uses {model}, which is neither a kit "
                         "device nor a subcircuit of the netlist")

    ports = subcircuits[top][0]
    expand(top, {port: port for port in ports}, "")
    return devices


def junctions_on(devices, net):
    """MOS devices with a drain or source on net, each with that terminal ('d' or 's')."""
    found = []
    for name, nodes, model, parameters in devices:
        if "fet" not in model or len(nodes) != 4:
            continue
        for terminal, node in (("d", nodes[0]), ("s", nodes[2])):
            if node == net:
                found.append((name, model, parameters, terminal))
    return found


def middle_nets(devices, gate_net, ports):
    """Inner nets reached only by the channels of devices whose gate is gate_net."""
    touched = {}
    for name, nodes, model, parameters in devices:
        for index, node in enumerate(nodes):
            touched.setdefault(node, []).append((index, nodes[1]))
    middles = []
    for node, uses in touched.items():
        if node in ports or len(uses) < 2:
            continue
        if all(index in (0, 2) and gate == gate_net for index, gate in uses):
            middles.append(node)
    return sorted(middles)


def junction_conductance(header, groups, folder, tag):
    """Sum of gbd or gbs for each group of (devices, node voltage, well voltage).

    Each device is simulated alone at the corner with its drawn size and
    junctions, drain, gate and source at the node voltage and its body at the
    well voltage, so only the junction conducts on the terminal read.
    """
    lines = [f"* junctions {tag}", header]
    probes = []
    for group, (found, node_voltage, well_voltage) in enumerate(groups):
        lines.append(f"vnode{group} node{group} 0 {node_voltage}")
        lines.append(f"vwell{group} well{group} 0 {well_voltage}")
        for index, (name, model, parameters, terminal) in enumerate(found):
            values = " ".join(f"{key}={value}" for key, value in parameters.items()
                              if key.lower() in JUNCTION_PARAMETERS)
            instance = f"xj{group}_{index}"
            lines.append(f"{instance} node{group} node{group} node{group} well{group} {model} {values}")
            inner = f"@m.{instance}.m{model}"
            probes.append((group, f"{inner}[gb{terminal}]", f"{inner}[ib{terminal}]"))
    lines.append(".control")
    lines.append("op")
    for count, (group, conductance, current) in enumerate(probes):
        lines.append(f"let g{count} = {conductance}")
        lines.append(f"let i{count} = {current}")
        lines.append(f'echo "junction {group} $&g{count} $&i{count}"')
    lines.append(".endc")
    lines.append(".end")
    try:
        output = run_deck(folder, f"junctions_{tag}", lines)
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    conductance = [0.0] * len(groups)
    current = [0.0] * len(groups)
    read = 0
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["junction"]:
            continue
        try:
            group, value, flow = int(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            sys.exit(f"error: unreadable junction line {line!r}")
        conductance[group] += value
        current[group] += flow
        read += 1
    if read != len(probes):
        sys.exit(f"error: the junction deck gave {read} of {len(probes)} junctions")
    return conductance, current


def run_header(folder):
    """The model and corner lines of this run's deck, before it includes the cells."""
    path = folder / "run.sp"
    if not path.is_file():
        sys.exit(f"error: {path} is missing")
    header = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] == "cells.spice":
            return "\n".join(header[1:])
        header.append(line)
    sys.exit(f"error: {path} never includes cells.spice")

# ------------------------------------------------------------------------------
# _capacitors.py: MIM capacitance between two nets of the core
# ------------------------------------------------------------------------------

from _run import run_deck
from pocna import MeasurementError

MIM = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY = 1e3


def capacitors_between(devices, first, second):
    """MIM devices whose two plates are on first and second, as (name, w, l)."""
    found = []
    for name, nodes, model, parameters in devices:
        if model != MIM or sorted(nodes) != sorted((first, second)):
            continue
        # The array is drawn as single devices, so a multiplier fails the read
        for key in ("m", "mult", "mf"):
            if key in parameters and parameters[key] not in ("1", "1.0"):
                raise MeasurementError(f"capacitor {name} has {key}={parameters[key]}")
        try:
            width, length = float(parameters["w"]), float(parameters["l"])
        except (KeyError, ValueError):
            raise MeasurementError(f"unreadable capacitor {name}: {parameters}") from None
        found.append((name, width, length))
    if not found:
        raise MeasurementError(f"no {MIM} lies between {first} and {second}")
    return found


def capacitance(header, groups, folder, tag):
    """Capacitance of each group of capacitors in parallel, at the corner of header.

    Each group is simulated alone: one plate driven by 1 V of AC, the other
    held by a zero-volt source whose current gives C at 1 kHz.
    """
    lines = [f"* capacitance {tag}", header]
    for group, found in enumerate(groups):
        lines.append(f"vdrive{group} drive{group} 0 dc 0 ac 1")
        lines.append(f"vsense{group} sense{group} 0 0")
        for index, (_, width, length) in enumerate(found):
            lines.append(f"xc{group}_{index} drive{group} sense{group} {MIM} w={width} l={length}")
    lines.append(".control")
    lines.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    for group in range(len(groups)):
        lines.append(f"let c{group} = abs(imag(i(vsense{group}))) / (2 * pi * {FREQUENCY})")
        lines.append(f'echo "capacitance {group} $&c{group}"')
    lines.append(".endc")
    lines.append(".end")
    output = run_deck(folder, f"capacitance_{tag}", lines)

    values = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["capacitance"]:
            continue
        try:
            values[int(words[1])] = float(words[2])
        except (IndexError, ValueError):
            raise MeasurementError(f"unreadable capacitance line {line!r}") from None
    if sorted(values) != list(range(len(groups))):
        raise MeasurementError(f"the capacitance deck gave {len(values)} of {len(groups)} groups")
    if not all(value > 0 for value in values.values()):
        raise MeasurementError(f"the capacitance deck gave {values}")
    return [values[group] for group in range(len(groups))]

# ------------------------------------------------------------------------------
# loop_bench.py: loop gain with the drawn core's wire loads
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from _junctions import CORE, read_subcircuits  # noqa: E402
from _run import report  # noqa: E402
from extract import Corner  # noqa: E402
from pocna import MeasurementError, read_wrdata  # noqa: E402
from pocna._cli import spice_number  # noqa: E402
from pocna.loop import phase_margin  # noqa: E402

# Core nets of the loop and their names in the deck, whose probes split each
# output into the OTA side (a) and the side that the output drives (b)
NETS = {"xp": "xp", "xn": "xn", "tp": "tp", "tn": "tn", "outp": "bp", "outn": "bn"}
COUPLINGS = (("xp", "outn"), ("xn", "outp"))


def wire_loads(netlist: pathlib.Path) -> str:
    """Lumped loads of the loop's nets from the extracted core in the netlist."""
    subcircuits = read_subcircuits(netlist)
    if CORE not in subcircuits:
        raise MeasurementError(f"{netlist} holds no {CORE}")
    total = dict.fromkeys(NETS, 0.0)
    coupling = dict.fromkeys(COUPLINGS, 0.0)
    count = 0
    for line in subcircuits[CORE][1]:
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        try:
            value = spice_number(words[3])
        except argparse.ArgumentTypeError:
            raise MeasurementError(f"unreadable capacitor in {netlist}: {line!r}") from None
        count += 1
        ends = {words[1].lower(), words[2].lower()}
        for net in ends & set(total):
            total[net] += value
        for pair in COUPLINGS:
            if ends == set(pair):
                coupling[pair] += value
    # A schematic core has no wire capacitors, and a loop without them
    # would sign off stability on a core that is not the drawn one.
    if count == 0:
        raise MeasurementError(f"{CORE} in {netlist} carries no extracted capacitance")

    lines = ["* wire loads of the extracted core, lumped to ground but for X to OUT"]
    grounded = dict(total)
    for (x, out), value in coupling.items():
        grounded[x] -= value
        grounded[out] -= value
        lines.append(f"cb{x}  {NETS[x]}  {NETS[out]}  {value:.6g}")
    for net, value in grounded.items():
        lines.append(f"cw{net}  {NETS[net]}  0  {value:.6g}")
    return "\n".join(lines) + "\n"


def main():
    try:
        corner = Corner.from_environment()
        (corner.folder / "loop_loads.spice").write_text(wire_loads(corner.netlist))
        deck = (ROOT / "benches" / "loop.sp").read_text().splitlines()
        body = "\n".join(line for line in deck[1:] if line.strip().lower() != ".end")
        corner.run("loop", body)
        data = read_wrdata(corner.folder / "loop_gain.txt", vectors=["loop_dm", "loop_cm"],
                           scale="frequency")
        differential = phase_margin(data.scale, data.vector("loop_dm"))
        common = phase_margin(data.scale, data.vector("loop_cm"))
    except MeasurementError as error:
        sys.exit(f"error: {error}")

    for line in (corner.folder / "loop_loads.spice").read_text().splitlines()[1:]:
        name, _, _, value = line.split()
        report(f"{name}_ff", 1e15 * float(value))
    report("pm_dm_deg", differential.phase_margin_deg)
    report("ugf_dm_hz", differential.crossing_hz)
    report("pm_cm_deg", common.phase_margin_deg)
    report("ugf_cm_hz", common.crossing_hz)


if __name__ == "__main__":
    main()

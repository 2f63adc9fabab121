# ------------------------------------------------------------------------------
# _cli.py: argument types and printing for the command lines
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys

from .errors import MeasurementError
from .wrdata import WrData

SCALE_FACTORS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                 "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                          re.IGNORECASE)


def spice_number(text: str) -> float:
    """A number with an optional SPICE scale factor (0.25m, 1k, 2meg)."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if match is None:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    mantissa, factor = match.groups()
    return float(mantissa) * SCALE_FACTORS.get((factor or "").lower(), 1.0)


def selected_vector(data: WrData, names: list[str]):
    """One vector, or the difference of two."""
    if len(names) > 2:
        raise MeasurementError(f"give one vector or two for a difference, got {len(names)}")
    return data.vector(names[0], names[1] if len(names) == 2 else None)


def print_figures(figures: dict[str, float]) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def fail(error: MeasurementError) -> int:
    print(f"error: {error}", file=sys.stderr)
    return 1

# ------------------------------------------------------------------------------
# ac.py: command line for gain and corners of AC data
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys

from ._cli import fail, print_figures, selected_vector, spice_number
from .bandpass import corner_frequencies
from .errors import MeasurementError
from .wrdata import read_wrdata


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m pocna.ac",
        description="Mid-band gain and -3 dB corners from an AC wrdata file.")
    parser.add_argument("file", help="wrdata file with a frequency scale")
    parser.add_argument("--output", nargs="+", required=True, metavar="VECTOR",
                        help="output vector, or two whose difference is the output")
    parser.add_argument("--input", nargs="+", metavar="VECTOR",
                        help="input vector, or two (the output alone is the gain without it)")
    parser.add_argument("--at", type=spice_number, metavar="FREQUENCY",
                        help="frequency of the mid-band gain (the peak by default)")
    arguments = parser.parse_args(argv)

    try:
        data = read_wrdata(arguments.file, scale="frequency")
        response = selected_vector(data, arguments.output)
        if arguments.input:
            response = response / selected_vector(data, arguments.input)
        corners = corner_frequencies(data.scale, response, arguments.at)
    except MeasurementError as error:
        return fail(error)

    print_figures({"gain_db": corners.gain_db, "fhp_hz": corners.fhp, "flp_hz": corners.flp})
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# tran.py: command line for tone fits and settling of transients
# ------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys

from ._cli import fail, print_figures, selected_vector, spice_number
from .errors import MeasurementError
from .sinefit import fit_harmonics, gain
from .waveform import baseline_error, settling_time
from .wrdata import read_wrdata


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m pocna.tran",
        description="Tone fit, gain, THD, baseline and settling from a transient wrdata file.")
    parser.add_argument("file", help="wrdata file with a time scale")
    parser.add_argument("--output", nargs="+", required=True, metavar="VECTOR",
                        help="output vector, or two whose difference is the output")
    parser.add_argument("--input", nargs="+", metavar="VECTOR",
                        help="input vector, or two, for gain_db and phase_deg")
    parser.add_argument("--frequency", type=spice_number, help="tone frequency in Hz")
    parser.add_argument("--window", nargs=2, type=spice_number, metavar=("START", "STOP"),
                        help="fit window in seconds (the whole record by default)")
    parser.add_argument("--drift", action="store_true", help="fit a linear drift as well")
    parser.add_argument("--harmonics", type=int, default=1,
                        help="highest harmonic fitted, thd_pct is printed from 2 up")
    parser.add_argument("--reference", type=spice_number, metavar="VALUE",
                        help="baseline reference in volts, prints baseline_error_mv")
    parser.add_argument("--settle", type=spice_number, metavar="TOLERANCE",
                        help="band in volts around the final value, prints settling_time_s")
    arguments = parser.parse_args(argv)
    if arguments.frequency is None and (arguments.input or arguments.harmonics > 1):
        parser.error("--input and --harmonics need --frequency")
    if arguments.reference is not None and arguments.window is None:
        parser.error("--reference needs --window")

    figures = {}
    try:
        data = read_wrdata(arguments.file, scale="time")
        time = data.scale
        output = selected_vector(data, arguments.output)

        if arguments.frequency is not None:
            fit = fit_harmonics(time, output, arguments.frequency, arguments.harmonics,
                                arguments.window, arguments.drift)
            figures["amplitude_v"] = fit.amplitudes[0]
            figures["offset_v"] = fit.offset
            if arguments.harmonics > 1:
                figures["thd_pct"] = fit.thd_percent
        if arguments.input:
            ratio = gain(time, output, selected_vector(data, arguments.input),
                         arguments.frequency, arguments.window, arguments.drift)
            figures["gain_db"] = ratio.db
            figures["phase_deg"] = ratio.phase_deg
        if arguments.reference is not None:
            figures["baseline_error_mv"] = 1e3 * baseline_error(
                time, output, arguments.reference, arguments.window,
                arguments.frequency, arguments.drift)
        if arguments.settle is not None:
            figures["settling_time_s"] = settling_time(time, output, arguments.settle)
    except MeasurementError as error:
        return fail(error)

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

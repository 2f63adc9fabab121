#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: datasheet curves from the sign-off and record runs
# ------------------------------------------------------------------------------
"""Usage: plots.py SPEC_FOLDER RECORD_FOLDER OUT_FOLDER [MODEL_FOLDER]

SPEC_FOLDER is the spec folder of `signoff run signoff/pocna.toml`, holding
one folder per bench and corner; RECORD_FOLDER the run folder of make record.
MODEL_FOLDER, the model bench's run at tt, defaults to SPEC_FOLDER/model/tt.
"""

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pocna import MeasurementError, edge_frequency, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.4)
# pd falls at 105 us in the wake bench
RELEASE_MS = 0.105
DPI = 100


def figures_of(log: pathlib.Path) -> dict:
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    values = {}
    for line in log.read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            try:
                values[words[0].strip()] = float(words[1])
            except ValueError:
                continue
    return values


def save(figure, path: pathlib.Path) -> None:
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ---- Frequency response ----------------------------------------------------------
def response(spec: pathlib.Path, out: pathlib.Path) -> None:
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_wrdata(spec / "ac" / corner / "ac_response.txt", vectors=["gain"])
        axes.semilogx(data.scale, 20 * np.log10(np.abs(data.vector("gain"))),
                      color=COLOURS[corner], label=corner)
    axes.set_xlim(0.01, 1e7)
    axes.set_ylim(0, 45)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Differential gain, default trim code 4")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, out / "response.png")


# ---- Noise density ----------------------------------------------------------------
def noise(folder: pathlib.Path, out: pathlib.Path) -> None:
    channel = read_wrdata(folder / "channel_noise.txt", vectors=["inoise_spectrum"])
    model = read_wrdata(folder / "model_noise.txt", vectors=["inoise_spectrum"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(channel.scale, np.real(channel.vector("inoise_spectrum")) * 1e9,
                label="transistors, .noise")
    axes.loglog(model.scale, np.real(model.vector("inoise_spectrum")) * 1e9, "--",
                label="model, with pseudo-resistor and junction noise")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/√Hz)")
    axes.set_title("Input-referred noise at tt, electrodes included")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, out / "noise.png")


# ---- fHP against trim code ----------------------------------------------------------
def fhp_of(path: pathlib.Path) -> float:
    data = read_wrdata(path, vectors=["gain"])
    magnitude = 20 * np.log10(np.abs(data.vector("gain")))
    peak = int(np.argmax(magnitude))
    return edge_frequency(data.scale[:peak + 1], magnitude[:peak + 1],
                          magnitude[peak] - 10 * math.log10(2), "rising", decibels=True)


def trim(spec: pathlib.Path, out: pathlib.Path) -> None:
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in CORNERS:
        codes = np.arange(16)
        fhp = [fhp_of(spec / "trim" / corner / f"trim_ac_{code}.txt") for code in codes]
        chosen = int(figures_of(spec / "trim" / corner / "post.log")["trim_code"])
        left.semilogy(codes, fhp, "o-", markersize=3, color=COLOURS[corner], label=corner)
        left.semilogy([chosen], [fhp[chosen]], "s", markersize=8, markerfacecolor="none",
                      color=COLOURS[corner])
    left.axhspan(0.5, 2.0, color="grey", alpha=0.15)
    left.set_xlabel("Trim code")
    left.set_ylabel("fHP (Hz)")
    left.set_title("fHP, chosen code boxed")
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=8)

    before, after = [], []
    for folder in sorted((spec / "trim").iterdir()):
        values = figures_of(folder / "post.log")
        before.append(values["fhp_default_hz"])
        after.append(values["fhp_hz"])
    right.plot(np.zeros(len(before)), before, "o", alpha=0.6)
    right.plot(np.ones(len(after)), after, "o", alpha=0.6)
    right.axhspan(0.5, 2.0, color="grey", alpha=0.15)
    right.set_xticks([0, 1], ["code 4", "trimmed"])
    right.set_xlim(-0.5, 1.5)
    right.set_ylabel("fHP (Hz)")
    right.set_title(f"Before and after trim, {len(before)} runs")
    right.grid(True, alpha=0.3)
    save(figure, out / "trim.png")


# ---- Wake-up ------------------------------------------------------------------------
def wake(spec: pathlib.Path, out: pathlib.Path) -> None:
    data = read_wrdata(spec / "wake" / "tt" / "wake_tran.txt", vectors=["vout", "en", "fs", "ready"])
    time = data.scale * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, data.vector("vout") * 1e3)
    top.axvspan(RELEASE_MS + 0.25, RELEASE_MS + 1.25, color="grey", alpha=0.15)
    top.set_ylabel("OUTP - OUTN (mV)")
    top.set_title("Wake-up at tt, 1 mVpp at 1 kHz, fit window shaded")
    top.grid(True, alpha=0.3)
    for offset, name in enumerate(("en", "fs", "ready")):
        level = data.vector(name)
        bottom.plot(time, level / max(np.max(level), 1e-9) + 1.5 * offset, label=name)
    bottom.set_yticks([0.5, 2.0, 3.5], ["en", "fs", "ready"])
    bottom.set_xlabel("Time (ms)")
    bottom.grid(True, alpha=0.3)
    save(figure, out / "wake.png")


# ---- Record --------------------------------------------------------------------------
def record(folder: pathlib.Path, out: pathlib.Path) -> None:
    data = read_wrdata(folder / "record_model.txt", vectors=["output", "vd"])
    step = read_wrdata(folder / "record_step.txt", vectors=["transistors", "model"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0))
    stride = max(1, data.scale.size // 20000)
    top.plot(data.scale[::stride], data.vector("output")[::stride] * 1e3, linewidth=0.5)
    top.set_ylim(-60, 60)
    top.set_xlabel("Time (s)")
    top.set_ylabel("OUTP - OUTN (mV)")
    top.set_title("Model: 10 s neural record, 50 mV electrode step at 5 s")
    top.grid(True, alpha=0.3)
    after = step.scale > 1e-3
    time = (step.scale[after] - 1e-3) * 1e3
    bottom.semilogx(time, step.vector("transistors")[after], label="transistors")
    bottom.semilogx(time, step.vector("model")[after], "--", label="model")
    bottom.set_xlim(1e-4, 20)
    bottom.set_xlabel("Time after the step (ms)")
    bottom.set_ylabel("OUTP - OUTN (V)")
    bottom.set_title("The same step, model against transistors, tt")
    bottom.grid(True, alpha=0.3)
    bottom.legend()
    save(figure, out / "record.png")


def main(argv) -> int:
    if len(argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    spec, folder, out = (pathlib.Path(argument) for argument in argv[1:4])
    model = pathlib.Path(argv[4]) if len(argv) == 5 else spec / "model" / "tt"
    try:
        response(spec, out)
        noise(model, out)
        trim(spec, out)
        wake(spec, out)
        record(folder, out)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The datasheet's plots, from a `make datasheet` run of the model and rneg benches."""

import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import crystal, describing, pulling  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (5.0, 3.2)
DPI = 110


class DatasheetError(RuntimeError):
    pass


def read_values(path):
    """Rows of a values.csv as {(row, corner, parameters): value}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} was not written")
    found = {}
    with path.open() as stream:
        for entry in csv.DictReader(stream):
            try:
                value = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: an unreadable line {entry}") from None
            corner, _, where = entry["where"].partition(" ")
            found[(entry["row"], corner, where)] = value
    if not found:
        raise DatasheetError(f"{path} holds no values")
    return found


def code_series(values, rows, corner):
    """Codes and values of the given rows at one corner, mid code standing for a row without a code."""
    points = {}
    for (row, at, where), value in values.items():
        if row not in rows or at != corner:
            continue
        match = re.fullmatch(r"(?:code=(\d+)(?:\.0*)?)?", where)
        if not match:
            continue
        points[int(match[1]) if match[1] else describing.CODE] = value
    if not points:
        raise DatasheetError(f"no {', '.join(rows)} at {corner}")
    codes = sorted(points)
    return np.array(codes), np.array([points[code] for code in codes])


def read_curves(folder, corner):
    path = Path(folder) / "spec" / "model" / corner / "curves.json"
    if not path.is_file():
        raise DatasheetError(f"{path} was not written")
    curves = json.loads(path.read_text())
    for key in ("loads", "frequency", "residuals", "envelope_time", "envelope_amplitude", "power_on"):
        if key not in curves:
            raise DatasheetError(f"{path} lacks {key}")
    return curves


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def code_plot(values, rows, ylabel, title, limits, output):
    fig, axes = figure()
    for corner in CORNERS:
        codes, series = code_series(values, rows, corner)
        axes.plot(codes, series, "o-", color=COLOURS[corner], label=corner)
    for limit in limits:
        axes.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    save(fig, output)


def amplitude_plot(values, output):
    code_plot(values, ("amplitude", "amplitude_codes"), "XI amplitude (mV peak)", "XI amplitude at 30 kohm (model)",
              (200, 450), output / "amplitude.png")


def rneg_plot(values, output):
    code_plot(values, ("negative_resistance",), "negative resistance (kohm)",
              "Start-up negative resistance (extracted core, AC)", (90,), output / "rneg.png")


def trim_plot(curves, output):
    fig, axes = figure()
    for corner in CORNERS:
        error = pulling.ppm(np.array(curves[corner]["frequency"]), crystal.F_NOMINAL)
        axes.plot(np.arange(len(error)), error, ".-", markersize=3, color=COLOURS[corner], label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency error (ppm)")
    axes.set_title("Pulling of the nominal crystal (model, bank AC)", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, output / "trim.png")


def residual_plot(curves, output):
    fig, axes = figure()
    bins = np.linspace(-2, 2, 41)
    for corner in CORNERS:
        axes.hist(curves[corner]["residuals"], bins=bins, histtype="step", color=COLOURS[corner], label=corner)
    axes.set_xlabel("residual after trim (ppm)")
    axes.set_ylabel("crystals of 1000")
    axes.set_title("Production trim at 25 C (model)", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, output / "residual.png")


def startup_plot(curves, output):
    fig, axes = figure()
    tt = curves["tt"]
    time = (np.array(tt["envelope_time"]) + tt["power_on"]) * 1e3
    axes.semilogy(time, np.array(tt["envelope_amplitude"]) * 1e3, color=COLOURS["tt"])
    axes.axvline(tt["power_on"] * 1e3, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from power-on (ms)")
    axes.set_ylabel("XI amplitude (mV)")
    axes.set_title("Start-up envelope at tt, 27 kohm (model)", fontsize=9)
    save(fig, output / "startup.png")


def main(argv):
    if len(argv) != 3:
        raise DatasheetError("usage: python3 -m hooxal.datasheet RUNS OUTPUT")
    runs, output = Path(argv[1]), Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    model_values = read_values(runs / "model" / "spec" / "values.csv")
    rneg_values = read_values(runs / "rneg" / "spec" / "values.csv")
    curves = {corner: read_curves(runs / "model", corner) for corner in CORNERS}
    amplitude_plot(model_values, output)
    rneg_plot(rneg_values, output)
    trim_plot(curves, output)
    residual_plot(curves, output)
    startup_plot(curves, output)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

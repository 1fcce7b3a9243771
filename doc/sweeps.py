# ============================================================================
# sweeps.py   generates doc/span.* and doc/temperature.* from sweep runs
# ============================================================================

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sutchoprfdet.model import dbm_to_w  # noqa: E402
from sutchoprfdet.spice_output import read_figures  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CORNER_TEMP_C = {"tt": 27.0, "slow": 0.0, "fast": 70.0}
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?:_temp_(?P<temp>-?[\d.]+))?(?:_prf_dbm_(?P<prf>-?[\d.]+))?$")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def runs(bench_dir):
    """(corner, temperature, power, folder) of every run folder of a bench."""
    found = []
    for folder in sorted(Path(bench_dir).glob("*")):
        match = FOLDER.match(folder.name)
        if not folder.is_dir() or not match or match["corner"] not in CORNERS:
            continue
        temp = float(match["temp"]) if match["temp"] else CORNER_TEMP_C[match["corner"]]
        prf = float(match["prf"]) if match["prf"] else None
        found.append((match["corner"], temp, prf, folder))
    if not found:
        raise ValueError(f"{bench_dir}: expected run folders, found none")
    return found


def deck_figures(path, names):
    # a deck's log repeats some names, so its last value of each counts
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: expected a number for {match[1]}, found '{match[2]}'")
    return values


def figures(folder, names):
    """The named figures of a run, or the reason it has none."""
    try:
        if (folder / "command.log").is_file():
            values = read_figures(folder / "command.log", known=names)
        elif (folder / "run.log").is_file():
            values = deck_figures(folder / "run.log", names)
        else:
            return None, f"{folder}: expected command.log or run.log, found neither"
    except ValueError as error:
        return None, str(error)
    missing = [name for name in names if name not in values]
    if missing:
        return None, f"run printed no {', '.join(missing)}"
    return values, "ok"


def read_curve(path):
    with open(path) as file:
        rows = [row for row in csv.reader(line for line in file if not line.startswith("#"))]
    header, body = rows[0], rows[1:]
    return [dict(zip(header, map(float, row))) for row in body]


def write_csv(path, comments, header, rows):
    with open(path, "w", newline="") as file:
        file.writelines(f"# {line}\n" for line in comments)
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)


def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ----------------------------------------------------------------------------
# Span
# ----------------------------------------------------------------------------

SPAN_FIGURES = ["sensitivity_qs_v_per_w", "floor_dbm", "top_dbm", "top_compression_dbm",
                "top_clip_dbm", "span_db", "load_transfer", "offset_model_uv", "noise_video_uv"]


def span(run_dir, csv_path, png_path):
    rows, failures, models, points = [], [], {}, []

    for corner, temp, _, folder in runs(Path(run_dir) / "model" / "spec" / "model_law"):
        values, status = figures(folder, SPAN_FIGURES)
        if values is None:
            failures.append(f"model {corner}: {status}")
            rows.append(["model", corner, temp, "", "", "", status])
            continue
        curve = read_curve(folder / "model_curve.csv")
        models[corner] = (values, curve)
        for point in curve:
            rows.append(["model", corner, temp, f"{point['p_dbm']:.2f}",
                         f"{1e6 * point['detected_v']:.6g}", f"{point['error_db']:.4f}", "ok"])
        setter = "clip" if values["top_clip_dbm"] < values["top_compression_dbm"] else "compression"
        rows.append(["floor", corner, temp, f"{values['floor_dbm']:.2f}", "", "",
                     f"ok, span {values['span_db']:.2f} dB"])
        rows.append(["top", corner, temp, f"{values['top_dbm']:.2f}", "", "",
                     f"ok, set by {setter}"])

    for corner, temp, prf, folder in runs(Path(run_dir) / "points" / "spec" / "point"):
        values, status = figures(folder, ["detected_transistor_uv", "transistor_unsettled_pct"])
        if values is None or prf is None:
            failures.append(f"transistors {corner} {prf} dBm: {status}")
            rows.append(["transistor", corner, temp, prf, "", "", status])
            continue
        gamma0 = models[corner][0]["sensitivity_qs_v_per_w"] if corner in models else None
        error = (10 * math.log10(1e-6 * values["detected_transistor_uv"] / (gamma0 * dbm_to_w(prf)))
                 if gamma0 else "")
        points.append((corner, prf, values["detected_transistor_uv"]))
        rows.append(["transistor", corner, temp, f"{prf:.2f}", f"{values['detected_transistor_uv']:.6g}",
                     f"{error:.4f}" if gamma0 else "",
                     f"ok, {values['transistor_unsettled_pct']:.2f} % unsettled at 10 us"])

    write_csv(csv_path, ["generated by doc/sweeps.py span from the runs of make span; detected is VREF - VDET,",
                         "error is against the model's small-signal sensitivity of the same corner"],
              ["source", "corner", "temp_c", "p_dbm", "detected_uv", "error_db", "status"], rows)

    plt = plotting()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, (values, curve) in models.items():
        p = [point["p_dbm"] for point in curve]
        detected = [1e6 * point["detected_v"] for point in curve]
        line = 1e6 * values["sensitivity_qs_v_per_w"] * dbm_to_w(p)
        axes.plot(p, detected, color=COLOURS[corner], label=f"{corner} model, span {values['span_db']:.1f} dB")
        if corner == "tt":
            axes.fill_between(p, line * 10 ** -0.1, line * 10 ** 0.1,
                              color="0.85", label="tt square law within 1 dB")
        floor_uv = (values["offset_model_uv"] + values["noise_video_uv"]) / values["load_transfer"]
        axes.axhline(floor_uv, color=COLOURS[corner], linestyle=":", linewidth=1)
        for key in ("floor_dbm", "top_dbm"):
            axes.axvline(values[key], color=COLOURS[corner], linestyle="--", linewidth=0.8)
    if points:
        axes.plot([p for _, p, _ in points], [v for _, _, v in points], "ko",
                  label="tt extracted transistors")
    axes.set_yscale("log")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("VREF - VDET (uV)")
    axes.set_title("Detected voltage, model and transistors (make span)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(png_path)
    return failures


# ----------------------------------------------------------------------------
# Temperature
# ----------------------------------------------------------------------------

TEMPERATURE_FIGURES = [
    ("sensitivity_qs_v_per_w", "V/W", "model_law", "detector sensitivity, quasi-static law"),
    ("rv_kohm", "kOhm", "model_law", "video resistance"),
    ("gain_db", "dB", "model_law", "closed-loop gain"),
    ("offset_model_uv", "uV", "model_law", "residual offset, 30 seeds"),
    ("span_db", "dB", "model_law", "span within 1 dB"),
    ("phase_margin_deg", "deg", "loop", "differential phase margin"),
]


def temperature(run_dir, csv_path, png_path):
    rows, failures, series = [], [], {}
    for bench, folder_name in (("model_law", "model"), ("loop", "blocks")):
        names = [name for name, _, source, _ in TEMPERATURE_FIGURES if source == bench]
        for corner, temp, _, folder in runs(Path(run_dir) / folder_name / "spec" / bench):
            values, status = figures(folder, names)
            for name in names:
                unit = next(unit for figure, unit, _, _ in TEMPERATURE_FIGURES if figure == name)
                if values is None:
                    rows.append([corner, temp, name, "", unit, bench, status])
                    continue
                rows.append([corner, temp, name, f"{values[name]:.6g}", unit, bench, "ok"])
                series.setdefault(name, {}).setdefault(corner, []).append((temp, values[name]))
            if values is None:
                failures.append(f"{bench} {corner} {temp} C: {status}")

    write_csv(csv_path, ["generated by doc/sweeps.py temperature from the runs of make temperature;",
                         "model_law figures come from the model's block runs on the extracted core,",
                         "loop figures from the schematic amplifier"],
              ["corner", "temp_c", "figure", "value", "unit", "bench", "status"], rows)

    plt = plotting()
    figure, grid = plt.subplots(2, 3, figsize=(6.4, 4.0), dpi=100)
    for axes, (name, unit, _, title) in zip(grid.flat, TEMPERATURE_FIGURES):
        for corner, points in sorted(series.get(name, {}).items()):
            points.sort()
            axes.plot([t for t, _ in points], [v for _, v in points], "o-", markersize=3,
                      color=COLOURS[corner], label=corner)
        axes.set_title(f"{title} ({unit})", fontsize=7)
        axes.tick_params(labelsize=6)
        axes.grid(True, linewidth=0.3)
    grid.flat[0].legend(fontsize=6)
    for axes in grid[1]:
        axes.set_xlabel("temperature (C)", fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path)
    return failures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/sweeps.py")
    parser.add_argument("sweep", choices=["span", "temperature"])
    parser.add_argument("run_dir")
    parser.add_argument("csv")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        generate = span if arguments.sweep == "span" else temperature
        failures = generate(arguments.run_dir, arguments.csv, arguments.png)
    except (ValueError, OSError) as error:
        print(f"sweeps {arguments.sweep}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.csv} and {arguments.png}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

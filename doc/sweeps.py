# ============================================================================
# sweeps.py   generates doc/span.* and doc/temperature.* from sweep runs
# ============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sutchoprfdet.model import dbm_to_w  # noqa: E402
from sutchoprfdet.spice_output import finite_number, read_figures  # noqa: E402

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


def limit_lines(axes, level, colour, label):
    # dashed lines at -level and +level, labelled once
    for line in (-level, level):
        axes.axhline(line, color=colour, linestyle="--", linewidth=0.7,
                     label=label if line > 0 else None)


def panel(axes, title, xlabel, unread):
    # title, axis and grid of one panel, with a note of the runs that were not read
    if unread:
        axes.text(0.5, 0.05, f"no run read {unread}, see the CSV",
                  transform=axes.transAxes, ha="center", fontsize=6)
    axes.set_title(title, fontsize=8)
    axes.set_xlabel(xlabel, fontsize=7)
    axes.tick_params(labelsize=6)
    axes.grid(True, linewidth=0.3)


# ----------------------------------------------------------------------------
# Span
# ----------------------------------------------------------------------------

SPAN_FIGURES = ["sensitivity_qs_v_per_w", "floor_dbm", "top_dbm", "top_compression_dbm",
                "top_clip_dbm", "span_db", "load_transfer", "offset_model_uv", "noise_video_uv"]


def span(run_dir, csv_path, png_path):
    rows, failures, models, points = [], [], {}, []

    # one model run a corner, at the corner's own temperature
    model_runs = [run for bench_dir in sorted(Path(run_dir).glob("model_*/spec/model_wide"))
                  for run in runs(bench_dir) if run[1] == CORNER_TEMP_C[run[0]]]
    if not model_runs:
        raise ValueError(f"{run_dir}: expected model runs at each corner's temperature, found none")
    for corner, temp, _, folder in model_runs:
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
    ("sensitivity_qs_v_per_w", "V/W", "model_wide", "detector sensitivity, quasi-static law"),
    ("rv_kohm", "kOhm", "model_wide", "video resistance"),
    ("gain_db", "dB", "model_wide", "closed-loop gain"),
    ("offset_model_uv", "uV", "model_wide", "residual offset, 30 seeds"),
    ("span_db", "dB", "model_wide", "span within 1 dB"),
    ("phase_margin_deg", "deg", "loop", "differential phase margin"),
]


def temperature(run_dir, csv_path, png_path):
    rows, failures, series = [], [], {}
    for bench, folder_name in (("model_wide", "model"), ("loop", "blocks")):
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
                         "model_wide figures come from the model's block runs on the extracted core,",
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
# Input-power error over temperature
# ----------------------------------------------------------------------------

ERROR_TEMPS_C  = (-40.0, 27.0, 85.0)
REFERENCE_C    = 27.0
SPAN_ERROR_DB  = 1.0
TEMP_COLOURS   = {-40.0: "tab:blue", 27.0: "0.25", 85.0: "tab:red"}


def numeric_csv(path, columns):
    """Rows of a CSV as dicts of the named columns, every field a finite number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: expected a CSV file, found none")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: expected a header and rows, found none")
    header = [name.strip() for name in lines[0][1].split(",")]
    missing = [column for column in columns if column not in header]
    if missing:
        raise ValueError(f"{path}: expected columns {', '.join(columns)}, found no {', '.join(missing)}")
    rows = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} fields, found {len(fields)}")
        row = {}
        for column in columns:
            value = finite_number(fields[header.index(column)])
            if value is None:
                raise ValueError(f"{path}:{number}: expected a finite number for {column}, "
                                 f"found '{fields[header.index(column)]}'")
            row[column] = value
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: expected rows below the header, found none")
    return rows


def detected_curve(path):
    points = [(row["p_dbm"], row["detected_v"]) for row in numeric_csv(path, ("p_dbm", "detected_v"))]
    for p_dbm, detected_v in points:
        if detected_v <= 0:
            raise ValueError(f"{path}: expected a positive detected_v, found {detected_v:.6g} "
                             f"at {p_dbm:g} dBm")
    return points


def input_error_db(detected_v, gamma0, p_dbm):
    return 10 * math.log10(detected_v / (gamma0 * float(dbm_to_w(p_dbm))))


def bench_runs(bench_dir, failures, what):
    try:
        return runs(bench_dir)
    except ValueError as error:
        failures.append(f"{what}: {error}")
        return []


def error_curves(run_dir, transistors_path=None):
    """Rows, failures, model curves by (corner, temperature) and transistor points."""
    rows, failures, curves = [], [], {}
    found = {(corner, temp): folder for corner, temp, _, folder
             in bench_runs(Path(run_dir) / "model" / "spec" / "model_wide", failures, "error")}

    for corner in CORNERS:
        reference = found.get((corner, REFERENCE_C))
        if reference is None:
            values, status = None, f"expected a run at {REFERENCE_C:g} C, found none"
        else:
            values, status = figures(reference, ["sensitivity_qs_v_per_w"])
        if values is None:
            failures.append(f"error {corner}: no reference sensitivity, {status}")
            rows.append(["model", corner, REFERENCE_C, "", "", "", "", f"no reference, {status}"])
            continue
        gamma0 = values["sensitivity_qs_v_per_w"]

        for temp in ERROR_TEMPS_C:
            folder = found.get((corner, temp))
            try:
                if folder is None:
                    raise ValueError(f"expected a run at {temp:g} C, found none")
                # the curve is written after the span figures, so a run without them is suspect
                _, status = figures(folder, ["sensitivity_qs_v_per_w", "span_db"])
                if status != "ok":
                    raise ValueError(status)
                points = detected_curve(folder / "model_curve.csv")
            except ValueError as error:
                failures.append(f"error {corner} {temp:g} C: {error}")
                rows.append(["model", corner, temp, "", "", "", f"{gamma0:.6g}", str(error)])
                continue
            curve = [(p_dbm, input_error_db(detected_v, gamma0, p_dbm)) for p_dbm, detected_v in points]
            curves[(corner, temp)] = curve
            for (p_dbm, detected_v), (_, error_db) in zip(points, curve):
                rows.append(["model", corner, temp, f"{p_dbm:.2f}", f"{1e6 * detected_v:.6g}",
                             f"{error_db:.4f}", f"{gamma0:.6g}", "ok"])

    points = []
    if transistors_path is None or not Path(transistors_path).is_file():
        rows.append(["transistor", "tt", "", "", "", "", "",
                     f"none read, no file {transistors_path}" if transistors_path else "none read"])
    else:
        try:
            points = [(row["temp_c"], row["p_dbm"], row["error_db"])
                      for row in numeric_csv(transistors_path, ("temp_c", "p_dbm", "error_db"))]
        except ValueError as error:
            failures.append(f"transistor points: {error}")
            rows.append(["transistor", "tt", "", "", "", "", "", str(error)])
        for temp, p_dbm, error_db in points:
            rows.append(["transistor", "tt", temp, f"{p_dbm:.2f}", "", f"{error_db:.4f}", "",
                         f"ok, read from {transistors_path}"])
    return rows, failures, curves, points


def plot_error(curves, points, png_path):
    plt = plotting()
    figure, panels = plt.subplots(1, 3, figsize=(6.4, 2.6), dpi=100, sharey=True)
    for axes, corner in zip(panels, CORNERS):
        for temp in ERROR_TEMPS_C:
            curve = curves.get((corner, temp))
            if curve:
                axes.plot([p for p, _ in curve], [e for _, e in curve], color=TEMP_COLOURS[temp],
                          linewidth=1, label=f"{temp:g} C")
        limit_lines(axes, SPAN_ERROR_DB, "0.5", "1 dB of the span")
        if corner == "tt":
            for temp in sorted({temp for temp, _, _ in points}):
                chosen = [(p, e) for t, p, e in points if t == temp]
                axes.plot([p for p, _ in chosen], [e for _, e in chosen], "o", markersize=3,
                          markerfacecolor="none", color=TEMP_COLOURS.get(temp, "k"),
                          label=f"transistors {temp:g} C")
        unread = [f"{temp:g}" for temp in ERROR_TEMPS_C if (corner, temp) not in curves]
        panel(axes, corner, "input power (dBm)", unread and f"at {', '.join(unread)} C")
    panels[0].set_ylabel("error against 27 C law (dB)", fontsize=7)
    panels[0].set_ylim(-3, 1.5)
    panels[0].legend(fontsize=5, loc="lower left")
    figure.suptitle("Input-power error, model on the extracted core (make temperature)", fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def temperature_error(run_dir, csv_path, png_path, transistors_path=None):
    rows, failures, curves, points = error_curves(run_dir, transistors_path)
    write_csv(csv_path, ["generated by doc/sweeps.py temperature from the model runs of make temperature;",
                         "error_db is 10 log10(detected / (gamma0 P)) with gamma0 the same corner's",
                         "sensitivity_qs_v_per_w at 27 C; detected is VREF - VDET of the model"],
              ["source", "corner", "temp_c", "p_dbm", "detected_uv", "error_db", "gamma0_v_per_w", "status"],
              rows)
    plot_error(curves, points, png_path)
    return failures


# ----------------------------------------------------------------------------
# Drift over temperature
# ----------------------------------------------------------------------------

DRIFT_TEMPS_C    = (-40.0, 0.0, 27.0, 70.0, 85.0)
DRIFT_POWERS_DBM = (-40.0, -25.0)
CONFIG           = Path(__file__).resolve().parent.parent / "signoff" / "sutchoprfdet.toml"


def drift_name(p_dbm, temp_c):
    tag = f"{temp_c:g}".replace("-", "m")
    return f"error_{abs(p_dbm):g}dbm_{tag}c_db"


def drift_limit_db(config=CONFIG):
    with open(config, "rb") as file:
        rows = [row for row in tomllib.load(file).get("spec", []) if row.get("name") == "drift"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{config}: expected one drift row with a max, found {len(rows)} rows")
    return rows[0]["max"]


def drift_curves(run_dir):
    """Rows, failures, drift by (corner, power) and the worst drift of each corner."""
    rows, failures, curves, worst = [], [], {}, {}
    found = {corner: folder for corner, _, _, folder
             in bench_runs(Path(run_dir) / "drift" / "spec" / "drift", failures, "drift")}
    names = [drift_name(p, t) for p in DRIFT_POWERS_DBM for t in DRIFT_TEMPS_C] + ["drift_db"]

    for corner in CORNERS:
        if corner in found:
            values, status = figures(found[corner], names)
        else:
            values, status = None, "expected a drift run, found none"
        if values is None:
            failures.append(f"drift {corner}: {status}")
            rows.append([corner, "", "", "", status])
            continue
        for p_dbm in DRIFT_POWERS_DBM:
            curves[(corner, p_dbm)] = [(t, values[drift_name(p_dbm, t)]) for t in DRIFT_TEMPS_C]
            for temp, drift in curves[(corner, p_dbm)]:
                rows.append([corner, temp, p_dbm, f"{drift:.4f}", "ok"])
        worst[corner] = values["drift_db"]
        rows.append([corner, "", "", f"{values['drift_db']:.4f}", "ok, worst of both powers"])
    return rows, failures, curves, worst


def plot_drift(curves, worst, limit_db, png_path):
    plt = plotting()
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 2.6), dpi=100, sharey=True)
    for axes, p_dbm in zip(panels, DRIFT_POWERS_DBM):
        for corner in CORNERS:
            curve = curves.get((corner, p_dbm))
            if curve:
                axes.plot([t for t, _ in curve], [d for _, d in curve], "o-", markersize=3,
                          color=COLOURS[corner], label=f"{corner}, worst {worst[corner]:.2f} dB")
        limit_lines(axes, limit_db, "tab:red", f"drift row {limit_db:g} dB")
        unread = [corner for corner in CORNERS if (corner, p_dbm) not in curves]
        panel(axes, f"{p_dbm:g} dBm", "temperature (C)", unread and f"for {', '.join(unread)}")
    panels[0].set_ylabel("drift against 27 C (dB)", fontsize=7)
    panels[0].legend(fontsize=6)
    figure.suptitle("Detector drift, model law on the extracted core (make temperature)", fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def temperature_drift(run_dir, csv_path, png_path):
    rows, failures, curves, worst = drift_curves(run_dir)
    write_csv(csv_path, ["generated by doc/sweeps.py temperature from the drift runs of make temperature;",
                         "drift_db is 10 log10(gamma(T) / gamma(27 C)) of the model's law at each corner"],
              ["corner", "temp_c", "p_dbm", "drift_db", "status"], rows)
    plot_drift(curves, worst, drift_limit_db(), png_path)
    return failures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def transistor_points(run_dir, csv_path):
    # Errors of the drift_transient runs at tt against the -40 dBm run's 27 C
    # pass, which is the small-signal law of the model curves within 0.02 dB.
    names = ["sensitivity_m40c_v_per_w", "sensitivity_27c_v_per_w", "sensitivity_85c_v_per_w"]
    runs = []
    for bench, p_dbm in (("drift_transient", -40), ("drift_transient_25dbm", -25)):
        folder = Path(run_dir) / bench / "spec" / bench / "tt"
        if bench != "drift_transient" and not folder.is_dir():
            continue
        values, status = figures(folder, names)
        if values is None:
            raise ValueError(f"{bench} tt: {status}")
        runs.append((p_dbm, values))
    reference = runs[0][1]["sensitivity_27c_v_per_w"]
    rows = []
    for p_dbm, values in runs:
        for temp, name in zip((-40, 27, 85), names):
            rows.append([temp, p_dbm, f"{10 * math.log10(values[name] / reference):.4f}"])
    write_csv(csv_path, ["generated by doc/sweeps.py temperature from the drift_transient runs of",
                         "make temperature: RF transients of the extracted core at tt, -40 and",
                         "-25 dBm, each against the -40 dBm run's 27 C sensitivity"],
              ["temp_c", "p_dbm", "error_db"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/sweeps.py")
    parser.add_argument("sweep", choices=["span", "temperature"])
    parser.add_argument("run_dir")
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--error", nargs=2, metavar=("CSV", "PNG"),
                        help="temperature only: input-power error at -40, 27 and 85 C")
    parser.add_argument("--drift", nargs=2, metavar=("CSV", "PNG"),
                        help="temperature only: drift of the drift bench")
    parser.add_argument("--transistors", metavar="CSV",
                        help="temperature only: transistor points for the tt error panel, if present")
    arguments = parser.parse_args(argv)
    if arguments.sweep == "span" and (arguments.error or arguments.drift or arguments.transistors):
        parser.error("--error, --drift and --transistors go with temperature only")

    outputs = [(arguments.csv, arguments.png)]
    try:
        if arguments.sweep == "span":
            failures = span(arguments.run_dir, arguments.csv, arguments.png)
        else:
            failures = temperature(arguments.run_dir, arguments.csv, arguments.png)
            if arguments.transistors and (Path(arguments.run_dir) / "drift_transient").is_dir():
                transistor_points(arguments.run_dir, arguments.transistors)
            if arguments.error:
                failures += temperature_error(arguments.run_dir, *arguments.error, arguments.transistors)
                outputs.append(arguments.error)
            if arguments.drift:
                failures += temperature_drift(arguments.run_dir, *arguments.drift)
                outputs.append(arguments.drift)
    except (ValueError, OSError) as error:
        print(f"sweeps {arguments.sweep}: {error}", file=sys.stderr)
        return 1
    for csv_path, png_path in outputs:
        print(f"wrote {csv_path} and {png_path}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

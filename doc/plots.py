"""Generates the datasheet PNGs in doc/ from doc/results: model_sweep_{tt,slow,fast}.csv, trim_points.csv, settle_slow.csv, trim_transfer.csv, step_points.csv, idd_temperature.csv, noise_terms.csv."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


class InputError(Exception):
    pass


def read_table(path, columns, text_columns=()):
    """Rows of a CSV with # comments, its header naming exactly these columns."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines:
        raise InputError(f"{path} is empty")
    header = lines[0].split(",")
    if header != list(columns):
        raise InputError(f"{path}: header {','.join(header)}, expected {','.join(columns)}")
    if len(lines) < 2:
        raise InputError(f"{path} has no rows")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise InputError(f"{path}: row {number} has {len(fields)} fields, expected {len(columns)}")
        row = {}
        for name, field in zip(columns, fields):
            if name in text_columns:
                row[name] = field
                continue
            try:
                value = float(field)
            except ValueError:
                raise InputError(f"{path}: row {number}, {name} '{field}' is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{path}: row {number}, {name} is {field}")
            row[name] = value
        rows.append(row)
    return rows


def column(rows, name):
    return [row[name] for row in rows]


def by_corner(rows, path):
    grouped = {corner: [row for row in rows if row["corner"] == corner] for corner in CORNERS}
    strange = {row["corner"] for row in rows} - set(CORNERS)
    if strange or not all(grouped.values()):
        raise InputError(f"{path}: corners {sorted({row['corner'] for row in rows})}, "
                         f"expected {', '.join(CORNERS)}")
    return grouped


def spans(values, low, high, path, what):
    if min(values) > low or max(values) < high:
        raise InputError(f"{path}: {what} from {min(values):g} to {max(values):g}, "
                         f"expected {low:g} to {high:g}")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# Held output and error after trim
def temperature(results, output):
    sweeps = {}
    for corner in CORNERS:
        path = results / f"model_sweep_{corner}.csv"
        rows = sorted(read_table(path, ["temp_c", "held_mv", "error_c"]),
                      key=lambda row: row["temp_c"])
        spans(column(rows, "temp_c"), -20, 110, path, "temperature")
        sweeps[corner] = rows
    path = results / "trim_points.csv"
    points = by_corner(read_table(path, ["corner", "temp_c", "error_c"], ["corner"]), path)

    figure, (held, error) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in CORNERS:
        rows = sweeps[corner]
        held.plot(column(rows, "temp_c"), column(rows, "held_mv"), color=COLOURS[corner],
                  label=corner)
        error.plot(column(rows, "temp_c"), column(rows, "error_c"), color=COLOURS[corner])
        error.plot(column(points[corner], "temp_c"), column(points[corner], "error_c"), "o",
                   color=COLOURS[corner], markerfacecolor="none")
    for limit, style in ((2.5, "-"), (1.0, ":")):
        for sign in (1, -1):
            error.axhline(sign * limit, color="grey", linestyle=style, linewidth=0.8)
    held.set_ylabel("VOUT - VCM (mV)")
    held.legend(title="model", fontsize=8, title_fontsize=8)
    held.grid(alpha=0.3)
    error.set_ylabel("error after trim (C)")
    error.set_xlabel("temperature (C)")
    error.set_ylim(-3, 3)
    error.grid(alpha=0.3)
    error.plot([], [], "o", color="black", markerfacecolor="none", label="trim bench")
    error.legend(fontsize=8, loc="lower right")
    save(figure, output / "curve_temperature.png")


# Settling at slow
def settle(results, output):
    path = results / "settle_slow.csv"
    rows = read_table(path, ["time_us", "vout_minus_final_mv"])
    spans(column(rows, "time_us"), 0, 3.9, path, "time")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(column(rows, "time_us"), column(rows, "vout_minus_final_mv"), color=COLOURS["slow"])
    axes.axhspan(-0.25, 0.25, color="grey", alpha=0.25, label="0.25 mV")
    axes.axvline(1.5, color="black", linestyle="--", linewidth=0.8, label="1.5 us")
    axes.set_ylim(-2, 2)
    axes.set_xlabel("time from the amplify edge (us)")
    axes.set_ylabel("VOUT - final value (mV)")
    axes.set_title("slow corner, -20 C, code 0", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, output / "curve_settle.png")


# Trim transfer
def trim(results, output):
    path = results / "trim_transfer.csv"
    rows = read_table(path, ["code", "shift_mv"])
    if sorted(column(rows, "code")) != list(range(-32, 32)):
        raise InputError(f"{path}: codes are not -32 to 31")
    step_path = results / "step_points.csv"
    steps = read_table(step_path, ["code", "step_min_mv", "step_max_mv"])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(column(rows, "code"), column(rows, "shift_mv"), color=COLOURS["tt"],
              label="model, tt")
    for row in steps:
        low, high = sorted((row["step_min_mv"] * row["code"], row["step_max_mv"] * row["code"]))
        axes.plot([row["code"]] * 2, [low, high], color=COLOURS["slow"], linewidth=6)
    low, high = min(column(steps, "step_min_mv")), max(column(steps, "step_max_mv"))
    axes.plot([], [], color=COLOURS["slow"], linewidth=6,
              label=f"step bench, slow, {low:.4f} to {high:.4f} mV a code")
    axes.set_xlabel("trim code")
    axes.set_ylabel("held output shift (mV)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, output / "curve_trim.png")


# Supply current
def supply(results, output):
    path = results / "idd_temperature.csv"
    rows = read_table(path, ["corner", "temp_c", "idd_ua"], ["corner"])
    grouped = by_corner(rows, path)

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = sorted(grouped[corner], key=lambda row: row["temp_c"])
        axes.plot(column(points, "temp_c"), column(points, "idd_ua"), "o-",
                  color=COLOURS[corner], label=corner)
    axes.axhline(50, color=COLOURS["tt"], linestyle="--", linewidth=0.8, label="50 uA at tt")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("supply current (uA)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, output / "curve_idd.png")


# Noise terms at tt
def noise(results, output):
    path = results / "noise_terms.csv"
    rows = read_table(path, ["term", "rms_mv"], ["term"])
    values = {row["term"]: row["rms_mv"] for row in rows}
    terms = ["reset", "diode", "vcm", "hold", "sampled"]
    if sorted(values) != sorted(terms) or len(rows) != len(terms):
        raise InputError(f"{path}: terms {', '.join(column(rows, 'term'))}, expected {', '.join(terms)}")
    total = math.sqrt(sum(values[term] ** 2 for term in terms[:-1]))
    if abs(total - values["sampled"]) > 0.002:
        raise InputError(f"{path}: sampled {values['sampled']} mV is not the power sum {total:.4f} mV")

    figure, axes = plt.subplots(figsize=SIZE)
    labels = ["reset", "diode", "VCM", "hold", "total (rss)"]
    colours = [COLOURS["tt"]] * 4 + ["tab:grey"]
    bars = axes.bar(labels, [values[term] for term in terms], color=colours)
    axes.bar_label(bars, fmt="%.3f", fontsize=8)
    axes.axhline(0.5, color="black", linestyle="--", linewidth=0.8, label="0.5 mV")
    axes.set_ylim(0, 0.6)
    axes.set_ylabel("sampled noise at VOUT, rms (mV)")
    axes.set_title("tt, estimated from .noise", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, output / "curve_noise.png")


PLOTS = [temperature, settle, trim, supply, noise]


def main(argv):
    here = Path(__file__).resolve().parent
    results = Path(argv[1]) if len(argv) > 1 else here / "results"
    output = Path(argv[2]) if len(argv) > 2 else here

    # Every plot is tried, so that one missing input does not hide another
    failed = 0
    for plot in PLOTS:
        try:
            plot(results, output)
        except InputError as error:
            print(f"plots: {plot.__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

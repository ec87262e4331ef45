"""Datasheet tables from the folder that a CI run's signoff run/oshtrim.toml wrote."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]
TRIM_FIGURES = {-20: "error_m20_c", 30: "error_30_c", 110: "error_110_c"}
NOISE_TERMS = ["reset", "diode", "vcm", "hold", "sampled"]
STEP_FIGURES = {-32: "step_m32_mv", 31: "step_p31_mv"}
STEP_SAMPLES = 30


class RecordError(Exception):
    pass


def figure(path, name):
    """Value of the one 'name = number' line in a log."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(errors="replace"),
                       re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{len(found)} '{name}' lines in {path}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise RecordError(f"'{name} = {found[0]}' in {path} is not a number") from None


def trim_points(spec):
    rows = []
    for corner in CORNERS:
        for temp, name in TRIM_FIGURES.items():
            rows.append(f"{corner},{temp},{figure(spec / 'trim' / corner / 'command.log', name):.4f}")
    return "corner,temp_c,error_c", rows


def noise_terms(spec):
    log = spec / "noise" / "tt" / "post.log"
    rows = [f"{term},{figure(log, term + '_mv'):.4f}" for term in NOISE_TERMS]
    return "term,rms_mv", rows


def step_points(spec):
    rows = []
    for code, name in STEP_FIGURES.items():
        steps = [figure(spec / "step" / f"slow_sample_{sample}" / "run.log", name)
                 for sample in range(1, STEP_SAMPLES + 1)]
        rows.append(f"{code},{min(steps):.5f},{max(steps):.5f}")
    return "code,step_min_mv,step_max_mv", rows


def main(argv):
    if len(argv) != 4:
        print("usage: from_ci.py CI_SIGNOFF_FOLDER COMMIT RESULTS_FOLDER", file=sys.stderr)
        return 2
    spec, commit, results = Path(argv[1]) / "spec", argv[2], Path(argv[3])
    source = f"build/signoff/oshtrim of the clean-clone CI run (.ci/run) of commit {commit}"

    tables = {
        "trim_points.csv": ("trim bench, error after trim, extracted core", trim_points),
        "noise_terms.csv": ("noise bench at tt, post.log, schematic, estimate from .noise",
                            noise_terms),
        "step_points.csv": (f"step bench at slow, least and greatest of {STEP_SAMPLES} "
                            "fixed-seed mismatch samples, extracted core", step_points),
    }
    try:
        written = {name: what(spec) for name, (_, what) in tables.items()}
    except RecordError as error:
        print(f"from_ci: {error}", file=sys.stderr)
        return 1

    for name, (header, rows) in written.items():
        lines = [f"# {tables[name][0]}", f"# {source}", header] + rows
        (results / name).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

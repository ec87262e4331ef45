"""Supply current table from the chain runs of make idd-sweep."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]
TEMPS = [-20, 30, 70, 110]
COMMAND = ("signoff sim signoff/oshtrim.toml chain --corner C --at temp=T -j 1 "
           "--out build/idd/C-T")


class CollectError(Exception):
    pass


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise CollectError(f"{len(found)} {what} lines, expected one")
    return found[0]


def read_run(folder, corner, temp):
    stem = f"{corner}-{temp}"
    log = folder / f"{stem}.log"
    if not log.is_file():
        raise CollectError(f"{log} is missing")
    commit = only_match(r"^commit (\w+)$", log.read_text(), f"commit in {log}")

    runs = sorted((folder / stem).glob("**/chain/**/run.log"))
    if len(runs) != 1:
        raise CollectError(f"{len(runs)} chain run logs under {folder / stem}, expected one")
    text = runs[0].read_text(errors="replace")

    # The deck's temperature must be the one asked for
    simulated = float(only_match(r"^Doing analysis at TEMP = (\S+)", text,
                                 f"temperature in {runs[0]}"))
    if abs(simulated - temp) > 1e-6:
        raise CollectError(f"{runs[0]} ran at {simulated} C, not {temp} C")

    value = only_match(r"^idd_ua = (\S+)\s*$", text, f"idd_ua in {runs[0]}")
    try:
        idd = float(value)
    except ValueError:
        raise CollectError(f"idd_ua '{value}' in {runs[0]} is not a number") from None
    if not 0 < idd < 1000:
        raise CollectError(f"idd_ua {idd} in {runs[0]} is out of range")
    return commit, idd


def main(argv):
    if len(argv) != 3:
        print("usage: collect_idd.py BUILD_FOLDER OUTPUT_CSV", file=sys.stderr)
        return 2
    folder, output = Path(argv[1]), Path(argv[2])

    rows = []
    commits = set()
    try:
        for corner in CORNERS:
            for temp in TEMPS:
                commit, idd = read_run(folder, corner, temp)
                commits.add(commit)
                rows.append((corner, temp, idd))
        if len(commits) != 1:
            raise CollectError(f"runs from several commits: {', '.join(sorted(commits))}")
    except CollectError as error:
        print(f"collect_idd: {error}", file=sys.stderr)
        return 1

    lines = [f"# {COMMAND}, commit {commits.pop()} (make -j 2 idd-sweep)",
             "corner,temp_c,idd_ua"]
    lines += [f"{corner},{temp},{idd:.3f}" for corner, temp, idd in rows]
    output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

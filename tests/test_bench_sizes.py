"""The benches that rebuild part of the core must use the core's own sizes."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Bench instance, its file, and the instance in spice/ that it copies
COPIES = [
    ("XCf", "loop.spice", "core.spice", "XCf"),
    ("XCg", "loop.spice", "core.spice", "XCg"),
    ("XCfix", "loop.spice", "core.spice", "XCfix"),
    ("Xsrst", "loop.spice", "core.spice", "Xsrst"),
    ("Xsaz", "loop.spice", "core.spice", "Xsaz"),
    ("Xsfbn", "loop.spice", "core.spice", "Xsfbn"),
    ("Xsfbp", "loop.spice", "core.spice", "Xsfbp"),
    ("XCf", "noise.spice", "core.spice", "XCf"),
    ("XCg", "noise.spice", "core.spice", "XCg"),
    ("XCfix", "noise.spice", "core.spice", "XCfix"),
    ("Xsrst", "noise.spice", "core.spice", "Xsrst"),
    ("Xsaz", "noise.spice", "core.spice", "Xsaz"),
    ("Xsfbn", "noise.spice", "core.spice", "Xsfbn"),
    ("Xsfbp", "noise.spice", "core.spice", "Xsfbp"),
    ("Xcfix", "pedestal.spice", "core.spice", "XCfix"),
    ("Xcf", "pedestal.spice", "core.spice", "XCf"),
    ("Xcg", "pedestal.spice", "core.spice", "XCg"),
    ("Xcs1", "pedestal.spice", "trim.spice", "XC5_1"),
    ("Xcr31", "pedestal.spice", "trim.spice", "XC4_16"),
    ("Xcb", "pedestal.spice", "trim.spice", "XCb"),
    ("Xsrst", "switch.spice", "core.spice", "Xsrst"),
    ("Xsaz", "switch.spice", "core.spice", "Xsaz"),
    ("Xsfbn", "switch.spice", "core.spice", "Xsfbn"),
    ("Xsfbp", "switch.spice", "core.spice", "Xsfbp"),
    ("Xstrim1", "switch.spice", "trim.spice", "XSt1"),
    ("Xstrim2", "switch.spice", "trim.spice", "XSt2"),
    ("Xstrim3", "switch.spice", "trim.spice", "XSt3"),
]

MODELS = ("cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos")


def sizes(path, name):
    """Model and geometry of one instance line, found by its exact name."""
    found = [line for line in path.read_text().splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise LookupError(f"{path.name}: {len(found)} lines named {name}")
    fields = found[0].split()
    models = [index for index, field in enumerate(fields) if field in MODELS]
    if len(models) != 1:
        raise LookupError(f"{path.name}: {name} has no kit model")
    index = models[0]
    return fields[index], dict(field.split("=", 1) for field in fields[index + 1:])


@pytest.mark.parametrize("bench_name, bench, source, source_name", COPIES)
def test_bench_copy_matches(bench_name, bench, source, source_name):
    copied = sizes(ROOT / "benches" / bench, bench_name)
    original = sizes(ROOT / "spice" / source, source_name)
    assert copied == original


def test_sheu_switch_matches_core():
    text = (ROOT / "benches" / "sheu.py").read_text()
    switch = re.search(r'^SWITCH = "([^"]+)"', text, re.MULTILINE)
    assert switch, "benches/sheu.py has no SWITCH line"
    geometry = dict(field.split("=", 1) for field in switch.group(1).split())
    assert ("sg13_lv_nmos", geometry) == sizes(ROOT / "spice" / "core.spice", "Xsrst")


def test_changed_size_is_caught(tmp_path):
    bench = tmp_path / "bench.spice"
    bench.write_text("XCg X Y cap_cmim w=4.76u l=4.76u\n")
    assert sizes(bench, "XCg") != sizes(ROOT / "spice" / "core.spice", "XCg")


def test_missing_or_repeated_instance_fails(tmp_path):
    bench = tmp_path / "bench.spice"
    bench.write_text("XCg X Y cap_cmim w=5.29u l=5.29u\nXCg X Y cap_cmim w=5.29u l=5.29u\n")
    with pytest.raises(LookupError):
        sizes(bench, "XCg")
    with pytest.raises(LookupError):
        sizes(bench, "XCfix")

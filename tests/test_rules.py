import pytest

import klayout.db as db

from layout import rules

UM = 1000  # database units per um


def write(path, shapes, top="case"):
    """GDS with boxes given as (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, datatype, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(
            db.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM)))
    layout.write(str(path))
    return path


def counts(path):
    layout, cell = rules.load(path)
    return {name: len(places) for name, places in rules.measure(layout, cell).items()}


def tie_case(tmp_path, gap):
    """An N+ area 1 um wide whose far edge lies gap um from a tie's edge."""
    tie = [(1, 0, 0, 0, 1, 1), (14, 0, -0.1, -0.1, 1.1, 1.1)]
    nplus = [(1, 0, 1 + gap - 1, 0, 1 + gap, 1)]
    return write(tmp_path / "tie.gds", tie + nplus)


@pytest.mark.parametrize("gap, expected", [(19.9, 0), (20.1, 1)])
def test_tie_reach(tmp_path, gap, expected):
    assert counts(tie_case(tmp_path, gap))["lu_b"] == expected


def test_nplus_in_a_well_needs_no_tie(tmp_path):
    path = write(tmp_path / "well.gds", [(1, 0, 0, 0, 1, 1), (31, 0, -1, -1, 2, 2)])
    assert counts(path)["lu_b"] == 0


def test_tie_inside_a_well_is_no_substrate_tie(tmp_path):
    shapes = [(1, 0, 0, 0, 1, 1), (14, 0, -0.1, -0.1, 1.1, 1.1), (31, 0, -1, -1, 2, 2),
              (1, 0, 5, 0, 6, 1)]
    assert counts(write(tmp_path / "welltie.gds", shapes))["lu_b"] == 1


def test_nplus_with_no_tie_at_all(tmp_path):
    assert counts(write(tmp_path / "alone.gds", [(1, 0, 0, 0, 1, 1)]))["lu_b"] == 1


def wide_case(tmp_path, layer, width, space, run):
    """A line of the given width beside a 0.2 um line, sharing run um of parallel edge."""
    shapes = [(layer, 0, 0, 0, width, 60), (layer, 0, width + space, 0, width + space + 0.2, run)]
    return write(tmp_path / "wide.gds", shapes)


# name, layer, width beyond the rule, space limit, run beyond the rule
WIDE = [
    ("metal1_wide", 8, 0.31, 0.22, 1.05),
    ("metal2_wide", 10, 0.40, 0.24, 1.05),
    ("metal3_wide", 30, 0.40, 0.24, 1.05),
    ("metal4_wide", 50, 0.40, 0.24, 1.05),
    ("metal5_wide", 67, 0.40, 0.24, 1.05),
]


@pytest.mark.parametrize("name, layer, width, space, run", WIDE)
def test_wide_space_inside_and_outside(tmp_path, name, layer, width, space, run):
    assert counts(wide_case(tmp_path, layer, width, space - 0.005, run))[name] == 1
    assert counts(wide_case(tmp_path, layer, width, space + 0.005, run))[name] == 0


@pytest.mark.parametrize("name, layer, width, space, run", WIDE)
def test_wide_space_needs_a_wide_line_and_a_run(tmp_path, name, layer, width, space, run):
    narrow = width - 0.02
    assert counts(wide_case(tmp_path, layer, narrow, space - 0.005, run))[name] == 0
    assert counts(wide_case(tmp_path, layer, width, space - 0.005, 0.95))[name] == 0


@pytest.mark.parametrize("name, layer", [("metal1_10um", 8), ("metal3_10um", 30), ("metal5_10um", 67)])
def test_ten_micron_rule(tmp_path, name, layer):
    assert counts(wide_case(tmp_path, layer, 10.1, 0.59, 10.1))[name] == 1
    assert counts(wide_case(tmp_path, layer, 10.1, 0.61, 10.1))[name] == 0
    assert counts(wide_case(tmp_path, layer, 9.9, 0.59, 10.1))[name] == 0
    assert counts(wide_case(tmp_path, layer, 10.1, 0.59, 9.9))[name] == 0


def test_topmetal2_rule(tmp_path):
    def case(width, space, run):
        shapes = [(134, 0, 0, 0, width, 100), (134, 0, width + space, 0, width + space + 2, run)]
        return counts(write(tmp_path / "tm2.gds", shapes))["topmetal2_wide"]

    assert case(5.1, 4.9, 51) == 1
    assert case(5.1, 5.1, 51) == 0
    assert case(4.9, 4.9, 51) == 0
    assert case(5.1, 4.9, 49) == 0


def test_one_wide_line_alone_is_clean(tmp_path):
    path = write(tmp_path / "one.gds", [(8, 0, 0, 0, 20, 20), (10, 0, 0, 0, 20, 20)])
    assert sum(counts(path).values()) == 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.load(tmp_path / "none.gds")
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    with pytest.raises(rules.RuleError):
        rules.load(path)
    assert rules.main([str(path)]) == 2


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(rules.RuleError):
        rules.load(path)


def test_violation_exits_non_zero(tmp_path, capsys):
    assert rules.main([str(tie_case(tmp_path, 20.1))]) == 1
    assert "lu_b_violations = 1" in capsys.readouterr().out
    assert rules.main([str(tie_case(tmp_path, 19.9))]) == 0

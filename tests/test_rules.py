import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def measure(folder, capsys, shapes):
    assert rules.main([str(write(folder, "case", shapes))]) == 0
    out = capsys.readouterr().out
    found = {key: int(value) for key, value in re.findall(r"^CASE: (\w+) = (\d+)$", out, re.M)}
    return found, out


# substrate tie with its Metal1 strap
def tie(x=0.0, y=0.0):
    return [
        (ACTIV, (x, y, x + 1, y + 1)),
        (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
        (METAL1, (x, y, x + 1, y + 1)),
    ]


def nplus(x, y=0.0, width=0.3, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height))]


def lu_b(tmp_path, capsys, shapes):
    return measure(tmp_path, capsys, shapes)[0]["lu_b"]


def wide_space(tmp_path, capsys, shapes):
    found, out = measure(tmp_path, capsys, shapes)
    return found["wide_space"], out


# LU.b

@pytest.mark.parametrize("reach, expected", [(19.0, 0), (21.0, 1)])
def test_lu_b_far_edge(tmp_path, capsys, reach, expected):
    assert lu_b(tmp_path, capsys, tie() + nplus(1 + reach - 0.3)) == expected


def test_lu_b_counts_every_part(tmp_path, capsys):
    assert lu_b(tmp_path, capsys, tie() + nplus(10.0, width=15.0)) == 1


@pytest.mark.parametrize("offset, expected", [(13.8, 0), (14.5, 1)])
def test_lu_b_diagonal(tmp_path, capsys, offset, expected):
    shapes = tie() + nplus(1 + offset - 0.3, 1 + offset - 0.3, height=0.3)
    assert lu_b(tmp_path, capsys, shapes) == expected


def test_lu_b_skips_nwell(tmp_path, capsys):
    shapes = tie() + nplus(30.0) + [(NWELL, (29.0, -1.0, 31.0, 2.0))]
    assert lu_b(tmp_path, capsys, shapes) == 0


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path, capsys):
    well = [(NWELL, (24.0, -1.0, 28.0, 2.0))] + tie(25.0)
    assert lu_b(tmp_path, capsys, tie() + well + nplus(30.0)) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_two(tmp_path, capsys, order):
    areas = [nplus(25.0), nplus(-25.0)][::order]
    assert lu_b(tmp_path, capsys, tie() + areas[0] + areas[1]) == 2


# wide-metal spacing

def pair(layer, width, space, run, length=None, neighbour=0.2, x=0.0):
    length = length if length is not None else run
    return [
        (layer, (x, 0.0, x + width, length)),
        (layer, (x + width + space, 0.0, x + width + space + neighbour, run)),
    ]


@pytest.mark.parametrize(
    "layer, width, space, run, expected",
    [
        (METAL1, 0.5, 0.2, 2.0, 1),
        (METAL1, 0.5, 0.23, 2.0, 0),
        (METAL1, 0.25, 0.2, 2.0, 0),
        (METAL1, 0.3, 0.2, 2.0, 0),
        (METAL1, 0.5, 0.2, 0.8, 0),
        (METAL1, 0.5, 0.2, 1.0, 0),
        (METAL2, 0.5, 0.23, 2.0, 1),
        (METAL2, 0.5, 0.25, 2.0, 0),
        (METAL2, 0.35, 0.2, 2.0, 0),
        (TOPMETAL2, 6.0, 4.9, 60.0, 1),
        (TOPMETAL2, 6.0, 5.1, 60.0, 0),
        (TOPMETAL2, 4.8, 4.9, 60.0, 0),
        (TOPMETAL2, 6.0, 4.9, 45.0, 0),
    ],
)
def test_wide_space(tmp_path, capsys, layer, width, space, run, expected):
    found, _ = wide_space(tmp_path, capsys, pair(layer, width, space, run, neighbour=2.0 if layer == TOPMETAL2 else 0.2))
    assert found == expected


@pytest.mark.parametrize(
    "width, space, run, expected",
    [(12.0, 0.5, 12.0, 1), (12.0, 0.61, 12.0, 0), (12.0, 0.5, 8.0, 0), (9.5, 0.5, 12.0, 0)],
)
def test_wide_space_beyond_10_um(tmp_path, capsys, width, space, run, expected):
    found, out = wide_space(tmp_path, capsys, pair(METAL2, width, space, run, length=12.0, neighbour=0.5))
    assert found == expected
    assert ("Metal2 M2.f space 0.500 < 0.6 um" in out) == bool(expected)


def test_wide_space_between_two_wide_lines(tmp_path, capsys):
    found, out = wide_space(tmp_path, capsys, pair(METAL1, 0.5, 0.2, 2.0, neighbour=0.5))
    assert found == 1
    assert "Metal1 M1.e space 0.200 < 0.22 um at (0.600, 1.000)" in out


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_two(tmp_path, capsys, order):
    lines = [(METAL1, (0.7, 0.0, 0.9, 2.0)), (METAL1, (-0.4, 0.0, -0.2, 2.0))][::order]
    found, _ = wide_space(tmp_path, capsys, [(METAL1, (0.0, 0.0, 0.5, 2.0))] + lines)
    assert found == 2


@pytest.mark.parametrize("layer, name", [(METAL1, "Metal1 M1.f"), (METAL2, "Metal2 M2.f")])
@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_reports_the_larger_rule(tmp_path, capsys, layer, name, order):
    lines = [(layer, (0.0, 0.0, 12.0, 12.0)), (layer, (12.2, 0.0, 12.7, 12.0))][::order]
    found, out = wide_space(tmp_path, capsys, lines)
    assert found == 1
    assert f"{name} space 0.200 < 0.6 um" in out


# command line

def test_totals_and_exit(tmp_path):
    clean = write(tmp_path, "clean", tie())
    dirty = write(tmp_path, "dirty", tie() + nplus(25.0) + pair(METAL1, 0.5, 0.2, 2.0, x=5.0))
    run = subprocess.run([sys.executable, str(SCRIPT), str(clean), str(dirty)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[-2:] == ["lu_b_violations = 1", "wide_space_violations = 1"]
    assert lines.count("CASE: lu_b = 0") == 1 and lines.count("CASE: lu_b = 1") == 1


# files that can't be judged

def test_missing_file(tmp_path):
    clean = write(tmp_path, "clean", tie())
    run = subprocess.run(
        [sys.executable, str(SCRIPT), str(clean), str(tmp_path / "absent.gds")], capture_output=True, text=True
    )
    assert run.returncode != 0
    assert "absent.gds: no such file" in run.stderr
    assert "violations" not in run.stdout


def unjudged(path, capsys, reason):
    assert rules.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert reason in captured.err
    assert "violations" not in captured.out


def test_activ_without_implant(tmp_path, capsys):
    shapes = [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (METAL1, (0.0, 0.0, 1.0, 1.0))]
    unjudged(write(tmp_path, "bare", shapes), capsys, "neither pSD nor nSD block")


def test_no_metal(tmp_path, capsys):
    unjudged(write(tmp_path, "bare", [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (PSD, (0.0, 0.0, 1.0, 1.0))]), capsys, "no shapes on Metal1")


def test_unreadable_file(tmp_path, capsys):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    unjudged(path, capsys, "can't read it")


def test_no_top_cell(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    unjudged(path, capsys, "no top cell")

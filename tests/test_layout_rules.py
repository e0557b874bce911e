"""Layout rule script tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

# Layer numbers typed in here from the kit's layer table, not taken from
# layout/rules.py, so that a wrong layer in the script fails these tests.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

PLACE = re.compile(r"^(\S+) (.+?) at \(([-\d.]+), ([-\d.]+)\) um: (.*)$", re.MULTILINE)


def draw(path: Path, shapes: list) -> Path:
    """GDS with one cell TOP holding (layer, (left, bottom, right, top)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rules(*arguments) -> subprocess.CompletedProcess:
    print(f"running layout/rules.py {' '.join(map(str, arguments))}", flush=True)
    done = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True
    )
    print(done.stdout[-3000:], done.stderr[-3000:])
    return done


def places(output: str) -> list[tuple[str, float, float]]:
    return [(rule, float(x), float(y)) for rule, _, x, y, _ in PLACE.findall(output)]


def assert_passes(done: subprocess.CompletedProcess) -> None:
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.rstrip().endswith("rules: 0 violations")
    assert places(done.stdout) == []


def assert_fails_at(done: subprocess.CompletedProcess, rule: str, x: float, y: float) -> None:
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.rstrip().endswith("rules: 1 violations")
    [(found_rule, found_x, found_y)] = places(done.stdout)
    assert found_rule == rule
    assert found_x == pytest.approx(x, abs=0.05)
    assert found_y == pytest.approx(y, abs=0.05)


def assert_cannot_run(done: subprocess.CompletedProcess, message: str) -> None:
    assert done.returncode == 2, done.stdout + done.stderr
    assert "rules: could not run:" in done.stdout
    assert message in done.stdout
    assert "violations" not in done.stdout


# Wide-line spacing

@pytest.mark.parametrize(
    "layer, rule, gap, fails",
    [
        (METAL1, "M1.e", 0.21, True),
        (METAL1, "M1.e", 0.25, False),
        (METAL3, "M3.e", 0.23, True),
        (METAL3, "M3.e", 0.25, False),
    ],
)
def test_wide_line_space(tmp_path, layer, rule, gap, fails):
    gds = draw(tmp_path / "wide.gds", [(layer, (0, 0, 0.5, 2)), (layer, (0.5 + gap, 0, 0.7 + gap, 2))])
    done = run_rules(gds)
    if fails:
        assert_fails_at(done, rule, 0.5 + gap / 2, 1.0)
    else:
        assert_passes(done)


def test_two_wide_lines_report_once(tmp_path):
    gds = draw(tmp_path / "both.gds", [(METAL1, (0, 0, 0.5, 2)), (METAL1, (0.7, 0, 1.2, 2))])
    assert_fails_at(run_rules(gds), "M1.e", 0.6, 1.0)


def test_short_run_and_narrow_lines_pass(tmp_path):
    gds = draw(
        tmp_path / "short.gds",
        [
            (METAL1, (0, 0, 0.5, 2)),
            (METAL1, (0.7, 0.5, 0.9, 1.4)),
            (METAL1, (5, 0, 5.2, 5)),
            (METAL1, (5.4, 0, 5.6, 5)),
        ],
    )
    assert_passes(run_rules(gds))


@pytest.mark.parametrize(
    "layer, rule, width, length, gap, fails",
    [
        (METAL1, "M1.f", 12, 12, 0.5, True),
        (METAL1, "M1.f", 12, 12, 0.65, False),
        (TOPMETAL2, "TM2.bR", 6, 60, 4.0, True),
        (TOPMETAL2, "TM2.bR", 6, 60, 5.5, False),
    ],
)
def test_very_wide_line_space(tmp_path, layer, rule, width, length, gap, fails):
    gds = draw(tmp_path / "plate.gds", [(layer, (0, 0, width, length)), (layer, (width + gap, 0, width + gap + 0.5, length))])
    done = run_rules(gds)
    if fails:
        assert_fails_at(done, rule, width + gap / 2, length / 2)
    else:
        assert_passes(done)


# Latch-up

def tie_and_n_plus(distance: float) -> list:
    """N+ at (0, 0) to (2, 2), a substrate tie `distance` um to its right."""
    left = 2 + distance
    return [
        (ACTIV, (0, 0, 2, 2)),
        (ACTIV, (left, 0, left + 2, 2)),
        (PSD, (left - 0.5, -0.5, left + 2.5, 2.5)),
    ]


def test_latchup_near_tie_passes(tmp_path):
    assert_passes(run_rules(draw(tmp_path / "near.gds", tie_and_n_plus(15))))


def test_latchup_far_tie_fails(tmp_path):
    done = run_rules(draw(tmp_path / "far.gds", tie_and_n_plus(30)))
    assert_fails_at(done, "LU.b", 1.0, 1.0)
    assert "box (0.000, 0.000; 2.000, 2.000)" in done.stdout


def test_latchup_reports_the_far_part(tmp_path):
    shapes = [(ACTIV, (0, 0, 40, 2)), (ACTIV, (42, 0, 44, 2)), (PSD, (41.5, -0.5, 44.5, 2.5))]
    gds = draw(tmp_path / "long.gds", shapes)
    done = run_rules(gds)
    assert_fails_at(done, "LU.b", 11.0, 1.0)
    assert "box (0.000, 0.000; 22.000, 2.000)" in done.stdout


def test_latchup_without_tie_fails(tmp_path):
    done = run_rules(draw(tmp_path / "untied.gds", [(ACTIV, (0, 0, 2, 2))]))
    assert_fails_at(done, "LU.b", 1.0, 1.0)
    assert "no substrate tie" in done.stdout


def test_latchup_skips_n_well(tmp_path):
    gds = draw(tmp_path / "well.gds", [(ACTIV, (0, 0, 2, 2)), (NWELL, (-1, -1, 3, 3))])
    assert_passes(run_rules(gds))


# Files that can't be checked

def test_missing_file(tmp_path):
    assert_cannot_run(run_rules(tmp_path / "missing.gds"), "does not exist")


def test_random_bytes(tmp_path):
    garbled = tmp_path / "random.gds"
    garbled.write_bytes(os.urandom(4096))
    assert_cannot_run(run_rules(garbled), "not a GDS file")


@pytest.mark.parametrize("keep", [0.5, -4])
def test_truncated_gds(tmp_path, keep):
    data = draw(tmp_path / "whole.gds", tie_and_n_plus(30)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: int(len(data) * keep)] if keep > 0 else data[:keep])
    assert_cannot_run(run_rules(cut), "can't be read")


def test_unknown_cell(tmp_path):
    gds = draw(tmp_path / "near.gds", tie_and_n_plus(15))
    assert_cannot_run(run_rules(gds, "--cell", "nocell"), "has no cell nocell")


# Direct calls

def test_functions_direct(tmp_path):
    metal = [(METAL1, (0, 0, 0.5, 2)), (METAL1, (0.71, 0, 0.91, 2))]
    gds = draw(tmp_path / "both.gds", tie_and_n_plus(30) + metal)
    layout, cell = rules.read_top(gds)
    assert cell.name == "TOP"

    [latchup] = rules.latchup_violations(layout, cell)
    assert (latchup.rule, latchup.x, latchup.y) == ("LU.b", pytest.approx(1.0), pytest.approx(1.0))

    [space] = rules.wide_space_violations(layout, cell)
    assert (space.rule, space.x, space.y) == ("M1.e", pytest.approx(0.605), pytest.approx(1.0))
    assert space.layer.startswith("Metal1")

    assert len(rules.check(gds)) == 2
    with pytest.raises(rules.RulesError):
        rules.check(tmp_path / "missing.gds")

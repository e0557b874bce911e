#!/usr/bin/env python3
"""Latch-up and wide-line spacing rules"""

from __future__ import annotations

import argparse
import gzip
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Kit layers, as in libs.tech/klayout/tech/sg13g2.lyp and drc/rule_decks/layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0
CIRCLE_POINTS = 128

# Rule, layer, minimum space, width above, parallel run above (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(1, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class RulesError(Exception):
    """The layout can't be checked."""


@dataclass
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    detail: str

    def __str__(self) -> str:
        return f"{self.rule} {self.layer} at ({self.x:.3f}, {self.y:.3f}) um: {self.detail}"


def read_top(path: str | Path, cell_name: str | None = None) -> tuple[db.Layout, db.Cell]:
    """Layout and top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path} does not exist")

    # Check the GDS header record first, since KLayout reads other formats too
    try:
        with path.open("rb") as handle:
            start = handle.read(4)
        if start[:2] == b"\x1f\x8b":
            with gzip.open(path, "rb") as handle:
                start = handle.read(4)
    except (OSError, EOFError) as error:
        raise RulesError(f"{path} can't be read: {error}") from None
    if start != GDS_HEADER:
        raise RulesError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path} can't be read: {error}") from None

    # Pick the top cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RulesError(f"{path} has top cells {names}; name one with --cell")
    return layout, tops[0]


def region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    """Merged shapes of one layer, flattened below cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(box: db.DBox) -> str:
    return f"box ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def latchup_violations(layout: db.Layout, cell: db.Cell) -> list[Violation]:
    """LU.b: N+ Activ in PWell farther than 20 um from a substrate tie."""
    dbu = layout.dbu

    # Derive the layers as libs.tech/klayout/tech/drc/ihp-sg13g2.drc does (pwell, nactiv,
    # ptap, nact_fet); its 1 nm DigiSub border cut from pwell is left out, as it moves no distance.
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    nactiv = activ - (psd | region(layout, cell, NSD_BLOCK))
    ties = (activ & psd & pwell).merged()
    n_plus = (nactiv & pwell).merged()
    print(f"rules: LU.b on {n_plus.count()} N+ regions, {ties.count()} substrate ties", flush=True)

    # Grow the ties by a polygon with its vertices on the 20 um circle, so that
    # distances are never overrated; edges fall at most 6 nm short of the circle.
    radius = LATCHUP_REACH / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
        for angle in (2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS))
    ])
    reach = ties.minkowski_sum(circle).merged()

    # Report the parts out of reach
    detail = "N+ farther than 20 um from a substrate tie"
    if ties.is_empty():
        detail = "N+ with no substrate tie in the layout"
    violations = []
    for polygon in (n_plus - reach).each():
        box = polygon.bbox().to_dtype(dbu)
        center = box.center()
        violations.append(Violation("LU.b", "Activ 1/0", center.x, center.y, f"{detail}, {place(box)}"))
    return violations


def wide_space_violations(layout: db.Layout, cell: db.Cell) -> list[Violation]:
    """M1.e, Mn.e, M1.f, Mn.f, TM2.bR: space beside wide lines."""
    dbu = layout.dbu
    violations = []
    for rule, name, space, width, run in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue

        # Keep the parts wider than the width, as the kit deck does; TM2.bR leaves out inductors
        half = round(width / 2 / dbu)
        core = metal - region(layout, cell, IND) if rule == "TM2.bR" else metal
        wide = core.sized(-half).sized(half)

        # Measure metal against the wide parts over a run above the limit. Shielding
        # stays off: a wide line's own metal edge lies on its wide edge and would hide
        # the gap between two wide lines (the kit deck's shielded sep misses that case).
        pairs = metal.separation_check(
            wide,
            round(space / dbu),
            metrics=db.Metrics.Projection,
            min_projection=round(run / dbu) + 1,
            shielded=False,
        )
        print(f"rules: {rule} on {name}, {wide.count()} wide parts, {pairs.count()} pairs", flush=True)

        # Report each gap once, as a gap between two wide lines is found from both sides
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if box in seen:
                continue
            seen.add(box)
            dbox = box.to_dtype(dbu)
            center = dbox.center()
            detail = (
                f"space {pair.distance() * dbu:.3f} < {space} um beside a line wider than {width} um "
                f"over a run above {run} um, {place(dbox)}"
            )
            layer = f"{name} {METALS[name][0]}/{METALS[name][1]}"
            violations.append(Violation(rule, layer, center.x, center.y, detail))
    return violations


def check(path: str | Path, cell_name: str | None = None) -> list[Violation]:
    print(f"rules: reading {path}", flush=True)
    layout, cell = read_top(path, cell_name)
    print(f"rules: top cell {cell.name}, dbu {layout.dbu} um", flush=True)
    return latchup_violations(layout, cell) + wide_space_violations(layout, cell)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, if the file has more than one")
    options = parser.parse_args(argv)

    try:
        violations = check(options.gds, options.cell)
    except (RulesError, RuntimeError) as error:
        print(f"rules: could not run: {error}", flush=True)
        return 2

    for violation in violations:
        print(violation, flush=True)
    print(f"rules: {len(violations)} violations", flush=True)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

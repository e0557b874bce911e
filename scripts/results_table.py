"""The README's results table, from one signoff run's values.csv.

    python3 scripts/results_table.py signoff/qro.toml build/signoff/qro/spec/values.csv [CORNER,...] [--rst]

Prints a Markdown table (an RST csv-table with --rst): each row of the configuration with its limit, the
figure at each corner (the worst sample's for mismatch rows, the mean plus and
less three sigma for a 3sigma row), the netlist that
the figure came from, and whether it is met at every corner. A row whose bench
holds a drawn block reads "extracted core" (ring core, tail DAC and delay cell
from their layouts, the other blocks schematic); "schematic" otherwise, and
"model", "routed logic" or "logic simulation" for those benches. A row
with no value in the file is printed as "not run", never as met.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("typ", "ss_hot", "ff_cold", "ss_cold")
DRAWN = ("qro_top", "qro_top_nopull", "ring_core", "tail_dac", "dcell")


def load_config(path):
    """The configuration with its included limits: rows and benches."""
    config = tomllib.loads(Path(path).read_text())
    rows, benches = list(config.get("spec", [])), list(config.get("bench", []))
    if "include" in config:
        included = tomllib.loads(Path(config["include"]).read_text())
        rows = list(included.get("spec", [])) + rows
        benches = list(included.get("bench", [])) + benches
    return rows, {b["name"]: b for b in benches}


# Benches whose figures come from elsewhere than a transistor netlist
LABELS = {"model": "model", "flow": "routed logic", "logic": "logic simulation"}
FIGURE_LABELS = {"calibration.agreement_pct": "model against extracted core"}


def netlist_of(bench):
    """'extracted core' if the bench holds a drawn block, else 'schematic'."""
    if bench["name"] in LABELS:
        return LABELS[bench["name"]]
    if "cell" in bench:
        cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
        return "extracted core" if any(cell in DRAWN for cell in cells) else "schematic"
    if "deck" in bench:
        # an instance line whose subcircuit is a drawn block (qro_top holds the core)
        for line in Path(bench["deck"]).read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX" and words[-1] in DRAWN:
                return "extracted core"
        return "schematic"
    return "no transistors"


def worst(values, row):
    """The value furthest on the wrong side: the least for a min, the greatest for a max."""
    return min(values) if "min" in row and "max" not in row else max(values)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"reported{unit}"


def meets(value, row):
    return row.get("min", float("-inf")) <= value <= row.get("max", float("inf"))


def print_row(cells, rst):
    """One table line, Markdown or a line of an RST csv-table."""
    if rst:
        print("   " + ", ".join('"' + cell.replace('"', "'") + '"' for cell in cells))
    else:
        print("| " + " | ".join(cells) + " |")


def main(argv):
    rst = "--rst" in argv
    argv = [word for word in argv if word != "--rst"]
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    corners = tuple(argv[3].split(",")) if len(argv) == 4 else CORNERS
    rows, benches = load_config(argv[1])
    values = defaultdict(lambda: defaultdict(list))
    with open(argv[2], newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"error: {argv[2]} has no row, where and value columns")
        for record in reader:
            corner = record["where"].split()[0]
            # A figure measured once, such as the layout's area, goes under the first corner
            if corner not in corners:
                corner = corners[0]
            try:
                values[record["row"]][corner].append(float(record["value"]))
            except ValueError:
                raise SystemExit(f"error: unreadable value {record['value']!r} of row {record['row']}")
    header = ["Row", "Limit", *corners, "Netlist", "Status"]
    if rst:
        print(".. csv-table::")
        print("   :header: " + ", ".join(f'"{name}"' for name in header))
        print()
    else:
        print_row(header, rst)
        print("|---|---|" + "---|" * len(corners) + "---|---|")
    for row in rows:
        bench = benches.get(row["figure"].split(".")[0])
        if row["figure"] in FIGURE_LABELS:
            netlist = FIGURE_LABELS[row["figure"]]
        elif bench:
            netlist = netlist_of(bench)
        elif row["figure"].endswith(("area_um2", "width_um", "height_um")):
            netlist = "layout"
        else:
            netlist = "no bench yet"
        cells, status = [], []
        for corner in corners:
            got = values[row["name"]].get(corner)
            if not got:
                cells.append("")
                continue
            value = worst(got, row)
            text = f"{value:.3g}"
            if row.get("statistic") == "3sigma" and len(got) == 2:
                # signoff writes the mean less and plus three sigma of the samples
                low, high = sorted(got)
                text = (f"{high:.3g} (mean + 3 sigma of {row.get('samples')}; "
                        f"mean - 3 sigma {low:.3g})")
            elif "statistic" in row:
                raise SystemExit(f"error: row {row['name']} has statistic {row['statistic']!r} "
                                 f"with {len(got)} values, which this table does not print")
            elif len(got) > 1:
                text += f" (worst of {len(got)})"
            cells.append(text)
            status.append(meets(value, row))
        if not status:
            verdict = "not run"
        elif all(status):
            verdict = "met"
        else:
            missed = [c for c, v in zip(corners, cells) if v and not meets(
                worst(values[row["name"]][c], row), row)]
            verdict = "missed at " + ", ".join(missed)
        if row.get("stretch"):
            verdict += " (stretch)"
        print_row([row["name"], limit_text(row), *cells, netlist, verdict], rst)


if __name__ == "__main__":
    main(sys.argv)

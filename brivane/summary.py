"""The typical corner's table of `make` (target tt): signoff's own verdicts of one `signoff sim` run
of each bench, merged into one table, with the held code, the supply power and any standby and wake
figures beside it.

    python3 -m brivane.summary [--corner tt] [--source TEXT] [--extracted CELL]... FOLDER BENCH...

FOLDER holds for each BENCH what `make tt` leaves: BENCH/ (the run's folder, `signoff sim ... --out
FOLDER/BENCH`), with signoff's spec/table.md and spec/values.csv; BENCH.log (the command's whole
output); BENCH.status (its exit code). Each row is one line of table.md (limit, figure as signoff
printed it, unit, status) joined with the same line of values.csv (the row's name); the figure's
status is signoff's ("met ..." or "missed ..."), never judged here again. The further figures come
from signoff's digest line of each run (`BENCH CORNER: name=value, ...` in BENCH.log): the rf
bench's `code` (the held trim code), the tran bench's `pdc_mw` (supply power at mid-code), and from
any bench every figure whose name holds `standby`, `wake` or `sleep`.

The source column is --source, which every run must bear out: with --extracted CELL, a run whose
note names CELL among the cells simulated from their schematic fails.

It stops with an error and prints no table (exit 1) when a run's folder, log, status, table.md or
values.csv is missing, when a bench's exit code is not 0, when a table or a values file cannot be
read, when the two disagree (row count, corner, unit, value), when a status is neither met nor
missed, or when a figure named above is missing or not a number.
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# (bench, figure, label, unit): figures printed beside the rows when their bench is in the run.
FIXED = [("rf", "code", "held trim code (rf bench)", ""),
         ("tran", "pdc_mw", "supply power at mid-code (tran bench)", "mW")]
STANDBY = re.compile(r"standby|wake|sleep")
UNITS = {"ua": "uA", "na": "nA", "ma": "mA", "ns": "ns", "us": "us", "ps": "ps", "mw": "mW", "uw": "uW",
         "nw": "nW", "db": "dB", "dbm": "dBm", "v": "V", "mv": "mV"}


class SummaryError(RuntimeError):
    pass


def read_status(folder, bench):
    path = folder / f"{bench}.status"
    log = folder / f"{bench}.log"
    if not path.is_file():
        raise SummaryError(f"bench {bench}: {path} is missing (the bench did not run)")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise SummaryError(f"bench {bench}: {path} holds {text!r}, not an exit code")
    if int(text) != 0:
        raise SummaryError(f"bench {bench} failed (exit {text}): see {log}")
    if not log.is_file():
        raise SummaryError(f"bench {bench}: {log} is missing")
    return log.read_text()


def split_row(line):
    """The cells of a Markdown table line; '\\|' is a bar inside a cell."""
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [c.strip().replace("\\|", "|") for c in cells]


def read_table(path):
    """[{column: text}] of signoff's spec/table.md; a missing or garbled file raises."""
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    lines = [l for l in path.read_text().splitlines() if l.strip()]
    if len(lines) < 2 or split_row(lines[0]) != HEADER or not re.fullmatch(r"\|(-+\|)+", lines[1].strip()):
        raise SummaryError(f"{path}: not signoff's table (header {' | '.join(HEADER)})")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_row(line)
        if cells is None or len(cells) != len(HEADER):
            raise SummaryError(f"{path}:{number}: a row of {len(HEADER)} cells expected, read {line!r}")
        rows.append(dict(zip(HEADER, cells)))
    return rows


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SummaryError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SummaryError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path):
    """[{row, where, value, unit}] of signoff's spec/values.csv; a missing or garbled file raises."""
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SummaryError(f"{path}: no header row,where,value,unit")
        rows = []
        for number_, rec in enumerate(reader, 2):
            if None in rec or any(rec[k] is None for k in ("row", "where", "value", "unit")):
                raise SummaryError(f"{path}:{number_}: wrong number of fields")
            rows.append({"row": rec["row"], "where": rec["where"], "unit": rec["unit"],
                         "value": number(rec["value"], f"{path}:{number_}")})
    return rows


def status_of(text, where):
    """(met, stretch) from signoff's status text."""
    stretch = text.endswith("(stretch)")
    if text.startswith("met"):
        return True, stretch
    if text.startswith("missed"):
        return False, stretch
    raise SummaryError(f"{where}: status {text!r} is neither met nor missed")


def digest(log, bench, corner, where):
    """{figure: float} of signoff's digest line `BENCH CORNER: a=1, b=2` in a run's output."""
    head = f"{bench} {corner}: "
    lines = [l for l in log.splitlines() if l.startswith(head)]
    if len(lines) != 1:
        raise SummaryError(f"{where}: {'no' if not lines else 'more than one'} line '{head}...' of figures")
    figures = {}
    for item in lines[0][len(head):].split(", "):
        name, sep, value = item.partition("=")
        if not sep or not re.fullmatch(r"\w+", name):
            raise SummaryError(f"{where}: figure {item!r} is not name=value")
        figures[name] = number(value, f"{where}: figure {name}")
    return figures


def schematic_cells(log, where):
    """The cells that a run simulated from their schematic (signoff's note 'Schematic of a, b; ...')."""
    found = re.findall(r"Schematic of ([^;\n]*);", log)
    if len(found) != 1:
        raise SummaryError(f"{where}: no note 'Schematic of ...' saying which cells ran from their schematic")
    return [c.strip() for c in found[0].split(",")]


def unit_of(name):
    suffix = name.rsplit("_", 1)[-1].lower() if "_" in name else ""
    return UNITS.get(suffix, "")


def collect(folder, benches, corner="tt", extracted=()):
    """(rows, figures): rows [{bench, row, about, limit, figure, value, unit, met, stretch}] in bench order,
    figures [(label, value, unit)]; raises SummaryError on any missing, failed or garbled run."""
    folder = Path(folder)
    if not benches:
        raise SummaryError("no bench named")
    if not folder.is_dir():
        raise SummaryError(f"{folder} is missing")
    rows, figures = [], []
    for bench in benches:
        log = read_status(folder, bench)
        run = folder / bench
        if not run.is_dir():
            raise SummaryError(f"bench {bench}: its run folder {run} is missing")
        where = f"bench {bench} ({folder / (bench + '.log')})"
        table = read_table(run / "spec" / "table.md")
        values = read_values(run / "spec" / "values.csv")
        if len(table) != len(values):
            raise SummaryError(f"bench {bench}: table.md has {len(table)} rows and values.csv {len(values)}")
        schematic = schematic_cells(log, where)
        for cell in extracted:
            if cell in schematic:
                raise SummaryError(f"{where}: the run simulated {cell} from its schematic, not extracted")
        for t, v in zip(table, values):
            name = f"bench {bench}, row {v['row']}"
            if t["Where"] != corner or v["where"] != corner:
                raise SummaryError(f"{name}: corner {t['Where']} / {v['where']}, not {corner} alone")
            if t["Unit"] != v["unit"]:
                raise SummaryError(f"{name}: unit {t['Unit']!r} in table.md, {v['unit']!r} in values.csv")
            shown = number(t["Worst"], f"{name}, table.md")
            if not math.isclose(shown, v["value"], rel_tol=1e-3, abs_tol=1e-12):
                raise SummaryError(f"{name}: {t['Worst']} in table.md against {v['value']:g} in values.csv")
            met, stretch = status_of(t["Status"], name)
            rows.append({"bench": bench, "row": v["row"], "about": t["Row"], "limit": t["Limit"],
                         "figure": t["Worst"], "value": v["value"], "unit": v["unit"], "met": met,
                         "stretch": stretch})
        found = digest(log, bench, corner, where)
        for fixed_bench, fig, label, unit in FIXED:
            if fixed_bench == bench:
                if fig not in found:
                    raise SummaryError(f"{where}: no figure {fig}")
                figures.append((label, found[fig], unit))
        for fig in found:
            if STANDBY.search(fig):
                figures.append((f"{fig} ({bench} bench)", found[fig], unit_of(fig)))
    return rows, figures


def fmt(value):
    return f"{value:.5g}"


def render(rows, figures, corner, source, benches):
    """The table as text (Markdown, columns aligned)."""
    head = ["row", "limit", "figure", "unit", "source", "status"]
    body = []
    for r in rows:
        status = ("met" if r["met"] else "not met") + (" (stretch: gates nothing)" if r["stretch"] else "")
        body.append([r["row"], r["limit"], r["figure"], r["unit"], source, status])
    widths = [max(len(line[i]) for line in [head] + body) for i in range(len(head))]

    def line(cells):
        return "| " + " | ".join(c.ljust(w) for c, w in zip(cells, widths)) + " |"
    out = [f"Corner {corner}: signoff's verdicts of one `signoff sim` run of each bench ({', '.join(benches)})", "",
           line(head), "|" + "|".join("-" * (w + 2) for w in widths) + "|"] + [line(b) for b in body]
    if figures:
        fw = max(len(f[0]) for f in figures)
        out += [""] + [f"{label.ljust(fw)}  {fmt(value)} {unit}".rstrip() for label, value, unit in figures]
    binding = [r for r in rows if not r["stretch"]]
    missed = [r["row"] for r in binding if not r["met"]]
    missed_stretch = [r["row"] for r in rows if r["stretch"] and not r["met"]]
    out += ["", f"{corner}: {len(binding) - len(missed)} of {len(binding)} binding rows met"
            + (f"; not met: {', '.join(missed)}" if missed else "")
            + (f"; stretch rows not met: {', '.join(missed_stretch)}" if missed_stretch else "")
            + " (signoff's verdicts of this run; `make check` signs off)"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brivane.summary", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--source", default="extracted core, kit's cell form, in the schematic top level")
    parser.add_argument("--extracted", action="append", default=[], metavar="CELL")
    parser.add_argument("folder")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    try:
        rows, figures = collect(args.folder, args.benches, args.corner, args.extracted)
    except SummaryError as error:
        print(f"summary: {error}; no table printed", file=sys.stderr)
        return 1
    sys.stdout.write(render(rows, figures, args.corner, args.source, args.benches))
    return 0


if __name__ == "__main__":
    sys.exit(main())

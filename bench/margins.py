"""datasheet tables of the margin runs: doubled wire loads, the device fringe at its margin scale
and the crossings of the ranges"""

import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bench import parasitics

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tileclk.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MarginError(ValueError):
    """a run, a report or a configuration that a table cannot be made from"""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}{unit}"
        elif self.low is not None:
            text = f"≥ {self.low:g}{unit}"
        elif self.high is not None:
            text = f"≤ {self.high:g}{unit}"
        else:
            text = "no limit"
        return text + " (stretch)" * self.stretch


@dataclass(frozen=True)
class Line:
    bench: str
    where: str
    figure: str
    value: str
    limit: str
    result: str
    base: str = ""
    row: str = ""

    @property
    def missing(self):
        return self.result.startswith("missing")


def read_config(path=CONFIG):
    """rows by figure and benches, from a configuration and the files that it includes"""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"missing {path}")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path}: {error}") from None
    rows, benches = {}, {}
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_benches = read_config(ROOT / name if not Path(name).is_absolute() else name)
        for figure, entries in more_rows.items():
            rows.setdefault(figure, []).extend(entries)
        benches |= more_benches
    for entry in settings.get("spec", []):
        if "figure" not in entry or "name" not in entry:
            raise MarginError(f"{path}: a [[spec]] row without its name or figure")
        row = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                  tuple(entry.get("corners", ())), bool(entry.get("stretch", False)))
        rows.setdefault(row.figure, []).append(row)
    for entry in settings.get("bench", []):
        benches[entry["name"]] = entry
    return rows, benches


def read_values(path):
    """signoff's spec/values.csv as {(row, where): value}"""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"missing {path}")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise MarginError(f"{path}: no header of row, where, value")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        try:
            values[(line[0], line[1])] = float(line[2])
        except (IndexError, ValueError):
            raise MarginError(f"{path}:{number}: cannot read {line!r}") from None
    return values


def read_log(path, bench):
    """what signoff sim printed for one bench: where it ran, its figures (None where printed
    as none) and the status of each row; a run that failed raises"""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"missing {path}")
    text = path.read_text()
    summaries = re.findall(rf"^{re.escape(bench)} (.+?): (.*)$", text, re.M)
    if len(summaries) != 1:
        raise MarginError(f"{path}: {len(summaries)} summary lines of bench {bench}")
    where, printed = summaries[0]

    # signoff sim ends a long summary with "and N more"; those figures are left out
    printed = re.sub(r" and \d+ more$", "", printed)
    items = re.findall(rf"(\w+)=({NUMBER}|none)(?:, |$)", printed)
    if not items or ", ".join(f"{name}={value}" for name, value in items) != printed:
        raise MarginError(f"{path}: the {bench} run at {where} failed or printed no figure: {printed}")
    figures = {name: None if value == "none" else float(value) for name, value in items}
    status = dict(re.findall(r"^row (\S+), ([^:]+):", text, re.M))
    return where, figures, status


def fringe_scale(folder):
    """the scale of the device fringe that every estimate card of a run folder carries"""
    cards = sorted(Path(folder).glob(f"spec/**/estimate/{parasitics.CARD_NAME}"))
    if not cards:
        raise MarginError(f"{folder}: no device parasitic estimate in the run")
    scales = set()
    for card in cards:
        try:
            scales.add(round(parasitics.check_card(card.read_text()), 3))
        except parasitics.EstimateError as error:
            raise MarginError(f"{card}: {error}") from None
    if len(scales) != 1:
        raise MarginError(f"{folder}: estimate cards at " + ", ".join(f"{scale:g}" for scale in sorted(scales)) + " times")
    return scales.pop()


def read_printed(path):
    """the figures that a command bench printed as 'name = number' in its command.log"""
    path = Path(path)
    if not path.is_file():
        return {}
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})$", path.read_text(), re.M)}


def show_where(where):
    """'ss temp=-40.0 vdd=0.665' as 'ss, temp -40, vdd 0.665'"""
    words = where.split()
    shown = [words[0]]
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        shown.append(f"{name} {value}")
    return ", ".join(shown)


def show(value):
    return "missing" if value is None else f"{value:.4g}"


def run_lines(folder, rows, base=None, base_where=None, chosen=(), scale=1.0):
    """table lines of one run folder, named BENCH-LABEL, with the log of signoff sim beside it;
    where chosen names figures of this bench, only those of its figures without a row are shown;
    a run whose device fringe is not at scale is missing"""
    folder = Path(folder)
    bench = folder.name.split("-", 1)[0]
    bench_rows = [row for figure, entries in sorted(rows.items()) if figure.split(".", 1)[0] == bench
                  for row in entries]
    try:
        where, figures, status = read_log(folder.with_name(folder.name + ".log"), bench)
        values = read_values(folder / "spec" / "values.csv")
        found = fringe_scale(folder)
        if abs(found - scale) > 1e-3 * scale:
            raise MarginError(f"the run's device fringe is at {found:g} times, not {scale:g}")
    except MarginError as error:
        label = folder.name.split("-", 1)[-1]
        lines = [Line(bench, label, row.figure.split(".", 1)[1], "missing", row.limit, f"missing: {error}", row=row.name)
                 for row in bench_rows]
        return lines or [Line(bench, label, "", "missing", "", f"missing: {error}")]

    lines = []
    for row in bench_rows:
        name = row.figure.split(".", 1)[1]
        value = values.get((row.name, where))
        said = status.get(row.name, "")
        if value is None:
            result = f"missing: no value of {row.name}"
        elif not said.startswith(("met", "missed")):
            result = f"missing: no status of {row.name}"
        else:
            result = said.split()[0]
            if row.corners and where.split()[0] not in row.corners:
                result += f", row at {', '.join(row.corners)} only"
        old = ""
        if base is not None:
            old = show(base.get((row.name, base_where)))
            if old == "missing" and row.corners and base_where not in row.corners:
                old = "not run"
            elif old == "missing":
                result = f"missing: no 1x value of {row.name} at {base_where}"
        lines.append(Line(bench, where, name, show(value), row.limit, result, old, row.name))
    named = {row.figure.split(".", 1)[1] for row in bench_rows}
    shown = [figure.split(".", 1)[1] for figure in chosen if figure.split(".", 1)[0] == bench]
    for name in shown:
        figures.setdefault(name, None)
    for name, value in figures.items():
        if name in named or shown and name not in shown:
            continue
        result = "missing: printed as none" if value is None else "printed"
        lines.append(Line(bench, where, name, show(value), "no row", result, "no row" * (base is not None)))
    return lines


def skipped_lines(benches, lacking="analog wire loads"):
    return [Line(name, "none", "", "not run", "", f"not run: no corners and no {lacking} ({entry['no_corners']})")
            for name, entry in benches.items() if "no_corners" in entry]


def rst_table(title, header, lines):
    cells = ["   * - " + "\n     - ".join(header)]
    for line in lines:
        cells.append("   * - " + "\n     - ".join(cell or " " for cell in line))
    return "\n".join([f".. list-table:: {title}", "   :header-rows: 1", ""] + cells) + "\n"


def crossings_table(runs, rows, chosen=()):
    lines = [line for folder in runs for line in run_lines(folder, rows, chosen=chosen)]
    table = [(line.bench, show_where(line.where) if line.where != "none" else line.where, line.figure,
              line.value, line.limit, line.result) for line in lines]
    return lines, rst_table("Crossings of the supply, temperature and passive ranges",
                            ("Bench", "Crossing", "Figure", "Value", "Limit", "Result"), table)


def wires_table(runs, rows, benches, base_folder, chosen=()):
    base = read_values(Path(base_folder) / "spec" / "values.csv")
    lines = []
    for folder in runs:
        corner = Path(folder).name.split("-", 1)[-1]
        lines += run_lines(folder, rows, base, corner, chosen)
    lines += skipped_lines(benches)
    table = [(line.bench, show_where(line.where) if line.where != "none" else line.where, line.figure,
              line.base, line.value, line.limit, line.result) for line in lines]
    return lines, rst_table("Margins with every wire load doubled (wire_scale 2) beside the 1x run",
                            ("Bench", "Corner", "Figure", "1x", "2x", "Limit", "Result at 2x"), table)


def fringe_table(runs, rows, benches, base_folder, chosen=(), scale=parasitics.MARGIN_SCALE):
    base = read_values(Path(base_folder) / "spec" / "values.csv")
    lines = []
    for folder in runs:
        corner = Path(folder).name.split("-", 1)[-1]
        lines += run_lines(folder, rows, base, corner, chosen, scale)
    lines += skipped_lines(benches, "transistor decks")
    table = [(line.bench, show_where(line.where) + f", fringe {scale:g}" if line.where != "none" else line.where,
              line.figure, line.base, line.value, line.limit, line.result) for line in lines]
    return lines, rst_table(f"Margins with the device fringe at {scale:g} times the estimate beside the 1x run",
                            ("Bench", "Corner", "Figure", "1x", f"{scale:g}x", "Limit", f"Result at {scale:g}x"), table)


def shown_result(line):
    if line is None:
        return "missing: no run", True
    if line.missing or line.result == "printed":
        return line.result if line.missing else line.value, line.missing
    return f"{line.value}, {line.result}", False


def columns_table(names, rows, benches, base_folder, wires_folder, fringe_folder, chosen=(),
                  scale=parasitics.MARGIN_SCALE):
    """one line a figure with its value as designed, with the wires doubled and with the fringe at
    scale, from the runs named BENCH-CORNER in both margin folders"""
    base = read_values(Path(base_folder) / "spec" / "values.csv")
    limits = {row.name: row for entries in rows.values() for row in entries}
    found, order, printed = {}, [], {}
    for name in names:
        bench, _, corner = name.partition("-")
        for column, folder, at in (("wires", wires_folder, 1.0), ("fringe", fringe_folder, scale)):
            for line in run_lines(Path(folder) / name, rows, chosen=chosen, scale=at):
                key = (bench, corner, line.figure, line.row)
                if key not in found:
                    order.append(key)
                    found[key] = {"limit": line.limit}
                found[key][column] = line

    lines, table = [], []
    for bench, corner, figure, row in order:
        entry = found[(bench, corner, figure, row)]
        if row:
            designed = show(base.get((row, corner)))
            if designed == "missing" and limits[row].corners and corner not in limits[row].corners:
                designed = "not run"
        elif figure:
            if (bench, corner) not in printed:
                printed[(bench, corner)] = read_printed(Path(base_folder) / "spec" / bench / corner / "command.log")
            designed = show(printed[(bench, corner)].get(figure))
        else:
            designed = ""
        cells = [shown_result(entry.get(column)) for column in ("wires", "fringe")]
        missing = designed == "missing" or any(gap for _, gap in cells)
        result = "missing" if missing else ("missed" if any(", missed" in text for text, _ in cells) else "")
        lines.append(Line(bench, corner, figure, designed, entry["limit"], result, row=row))
        table.append((bench, corner, figure, entry["limit"], designed, *(text for text, _ in cells)))
    for line in skipped_lines(benches, "transistor decks"):
        lines.append(line)
        table.append((line.bench, line.where, line.figure, line.limit, line.value, line.result, line.result))
    return lines, rst_table(f"Margins as designed, with every wire load doubled and with the device fringe at {scale:g} times",
                            ("Bench", "Corner", "Figure", "Limit", "As designed", "Wires doubled",
                             f"Fringe {scale:g} times"), table)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=("wires", "fringe", "crossings", "columns"))
    parser.add_argument("runs", nargs="+", help="run folders named BENCH-LABEL, each with the .log of signoff sim beside "
                                                "it; for columns the names BENCH-CORNER of the runs in both margin folders")
    parser.add_argument("--out", required=True)
    parser.add_argument("--base", help="1x run folder with spec/values.csv (all but crossings)")
    parser.add_argument("--wires", help="folder of the runs of make wires (columns only)")
    parser.add_argument("--fringe", help="folder of the runs of make fringe (columns only)")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--figures", nargs="*", default=[], metavar="BENCH.NAME",
                        help="the only figures without a row to show for each bench named here")
    args = parser.parse_args(argv)
    try:
        rows, benches = read_config(args.config)
        if args.target != "crossings" and not args.base:
            raise MarginError(f"{args.target} needs --base, the 1x run folder")
        if args.target == "wires":
            lines, text = wires_table(args.runs, rows, benches, args.base, args.figures)
        elif args.target == "fringe":
            lines, text = fringe_table(args.runs, rows, benches, args.base, args.figures)
        elif args.target == "columns":
            if not args.wires or not args.fringe:
                raise MarginError("columns needs --wires and --fringe, the folders of both margin runs")
            lines, text = columns_table(args.runs, rows, benches, args.base, args.wires, args.fringe, args.figures)
        else:
            lines, text = crossings_table(args.runs, rows, args.figures)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(f".. generated by python3 -m bench.margins {args.target} from the runs of make {args.target}\n\n" + text)
    print(text)
    missing = [line for line in lines if line.missing]
    missed = [line for line in lines if line.result.startswith("missed")]
    for line in missing:
        print(f"margins: {line.bench} at {line.where}: {line.figure or 'run'} {line.result}", file=sys.stderr)
    print(f"{len(lines)} lines, {len(missed)} missed, {len(missing)} missing", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

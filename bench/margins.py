"""datasheet tables of the margin runs: doubled wire loads and the crossings of the ranges"""

import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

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


def run_lines(folder, rows, base=None, base_where=None, chosen=()):
    """table lines of one run folder, named BENCH-LABEL, with the log of signoff sim beside it;
    where chosen names figures of this bench, only those of its figures without a row are shown"""
    folder = Path(folder)
    bench = folder.name.split("-", 1)[0]
    bench_rows = [row for figure, entries in sorted(rows.items()) if figure.split(".", 1)[0] == bench
                  for row in entries]
    try:
        where, figures, status = read_log(folder.with_name(folder.name + ".log"), bench)
        values = read_values(folder / "spec" / "values.csv")
    except MarginError as error:
        label = folder.name.split("-", 1)[-1]
        lines = [Line(bench, label, row.figure.split(".", 1)[1], "missing", row.limit, f"missing: {error}")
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
        lines.append(Line(bench, where, name, show(value), row.limit, result, old))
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


def skipped_lines(benches):
    return [Line(name, "none", "", "not run", "", f"not run: no corners and no analog wire loads ({entry['no_corners']})")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=("wires", "crossings"))
    parser.add_argument("runs", nargs="+", help="run folders named BENCH-LABEL, each with the .log of signoff sim beside it")
    parser.add_argument("--out", required=True)
    parser.add_argument("--base", help="1x run folder with spec/values.csv (wires only)")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--figures", nargs="*", default=[], metavar="BENCH.NAME",
                        help="the only figures without a row to show for each bench named here")
    args = parser.parse_args(argv)
    try:
        rows, benches = read_config(args.config)
        if args.target == "wires":
            if not args.base:
                raise MarginError("wires needs --base, the 1x run folder")
            lines, text = wires_table(args.runs, rows, benches, args.base, args.figures)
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

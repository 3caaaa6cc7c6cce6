import csv
import re
import sys
from pathlib import Path

LOCK_ROWS = ("lock_error", "lock_typical", "lock_every_corner")


class SummaryError(ValueError):
    """a report of signoff sim that is missing or cannot be read"""


def read_values(path):
    """rows of signoff's spec/values.csv as (row, where, value, unit)"""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"missing {path}")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise SummaryError(f"{path}: no header of row, where, value, unit")
    values = []
    for number, row in enumerate(rows[1:], 2):
        try:
            values.append((row[0], row[1], float(row[2]), row[3]))
        except (IndexError, ValueError):
            raise SummaryError(f"{path}:{number}: cannot read {row!r}") from None
    return values


def read_status(path):
    """the status that signoff sim printed for each row, as in 'row lock_error, met: ...'"""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"missing {path}")
    return dict(re.findall(r"^row (\S+), ([^:]+):", path.read_text(), re.M))


def summary(values, status, lock_rows=LOCK_ROWS):
    """lines of a table of the rows, and the lock rows that are not met"""
    lines = [f"{'row':<20} {'value':>12} {'unit':<5} status"]
    named = {row for row, *_ in values} | set(status)
    for row in sorted(named):
        measured = [(value, unit) for name, _, value, unit in values if name == row]
        shown = f"{measured[0][0]:>12.5g} {measured[0][1]:<5}" if measured else f"{'':>12} {'':<5}"
        lines.append(f"{row:<20} {shown} {status.get(row, 'no status printed')}")
    failed = [row for row in lock_rows if not status.get(row, "").startswith("met")
              or not any(name == row for name, *_ in values)]
    return lines, failed


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m bench.lock_summary VALUES_CSV SIGNOFF_LOG")
    try:
        lines, failed = summary(read_values(argv[0]), read_status(argv[1]))
    except SummaryError as failure:
        print(f"lock summary: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if failed:
        print("lock rows not met: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

from pathlib import Path

import pytest

from bench import lock_summary
from bench.lock_summary import SummaryError, main, read_status, read_values, summary

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "lock_values.csv"
LOG = CASES / "lock_signoff.log"


def test_rows_and_status_of_a_run_whose_agreement_failed():
    lines, failed = summary(read_values(VALUES), read_status(LOG))
    assert failed == []
    assert any(line.startswith("lock_error") and "-0.041" in line and line.endswith("met on the schematic") for line in lines)
    assert any(line.startswith("model_agreement") and line.endswith("not measured") for line in lines)
    assert main([str(VALUES), str(LOG)]) == 0


def test_a_missed_or_unmeasured_lock_row_fails(tmp_path):
    log = tmp_path / "signoff.log"
    for first, second in (("missed", "met"), ("met", "missed")):
        log.write_text(LOG.read_text().replace("row lock_error, met on the schematic", f"row lock_error, {first}")
                       .replace("row lock_typical, met on the schematic", f"row lock_typical, {second}"))
        _, failed = summary(read_values(VALUES), read_status(log))
        assert failed == ["lock_error" if first == "missed" else "lock_typical"]
        assert main([str(VALUES), str(log)]) == 1
    log.write_text("".join(line + "\n" for line in LOG.read_text().splitlines() if "lock_every_corner" not in line))
    assert summary(read_values(VALUES), read_status(log))[1] == ["lock_every_corner"]


def test_a_lock_row_without_a_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line + "\n" for line in VALUES.read_text().splitlines() if "lock_typical" not in line))
    assert summary(read_values(values), read_status(LOG))[1] == ["lock_typical"]


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(SummaryError):
        read_values(tmp_path / "none.csv")
    with pytest.raises(SummaryError):
        read_status(tmp_path / "none.log")
    garbled = tmp_path / "values.csv"
    garbled.write_text(VALUES.read_text().replace("-0.041", "minus"))
    with pytest.raises(SummaryError):
        read_values(garbled)
    garbled.write_text("row;where;value\n")
    with pytest.raises(SummaryError):
        read_values(garbled)
    assert main([str(tmp_path / "none.csv"), str(LOG)]) == 1
    with pytest.raises(SystemExit):
        main([str(VALUES)])
    assert lock_summary.LOCK_ROWS == ("lock_error", "lock_typical", "lock_every_corner")

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

from layout import rules

CASES_DIR = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("make_rule_cases", CASES_DIR / "make_rule_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


@pytest.mark.parametrize("draw", list(cases.CASES), ids=lambda draw: draw.__name__)
def test_case_counts(draw):
    found = Counter(violation.rule for violation in rules.check(cases.write(draw)))
    assert dict(found) == cases.CASES[draw]


def test_command_fails_on_violations_and_passes_clean(capsys):
    assert rules.main([str(cases.write(cases.m1_wide_close))]) == 1
    assert "M1.wide violations = 1" in capsys.readouterr().out
    assert rules.main([str(cases.write(cases.clean_mix))]) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        rules.check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(ValueError):
        rules.check(garbled)


def test_two_top_cells_need_a_name(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        rules.check(path)
    with pytest.raises(ValueError):
        rules.check(path, cell="three")

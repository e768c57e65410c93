"""The unmet list: every figure a spec's goal names is either met or a row of
unmet.tsv with its measured value; CI prints the list."""
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "checks"))
import unmet  # noqa: E402


def test_unmet_list_matches_measurements():
    p = subprocess.run([sys.executable, str(ROOT / "checks" / "unmet.py")], capture_output=True, text=True)
    print(p.stdout, p.stderr)
    assert p.returncode == 0


ROW = ("setro_dly2_1", "cell_rise_typ_ps", ">= 150 <= 250", 200.0, True, "lib")


@pytest.mark.parametrize("rows,listed,why", [
    ([ROW], {"setro_dly2_1.cell_rise_typ_ps": ["setro_dly2_1.cell_rise_typ_ps", ">= 150 <= 250", "200", "lib"]},
     "a met figure listed as unmet"),
    ([ROW[:3] + (260.0, False, "lib")], {}, "an unmet figure missing from the list"),
    ([ROW[:3] + (260.0, False, "lib")],
     {"setro_dly2_1.cell_rise_typ_ps": ["setro_dly2_1.cell_rise_typ_ps", ">= 150 <= 250", "262.7", "lib"]},
     "an unmet figure listed 1.04 % off its measured value"),
    ([], {"setro_dly2_1.nothing": ["setro_dly2_1.nothing", "<= 1", "2", "lib"]}, "a row no spec names"),
])
def test_wrong_lists_fail(rows, listed, why):
    assert unmet.check(listed, rows), why
    print(f"unmet list with {why}: caught")


def test_right_lists_pass():
    assert not unmet.check({}, [ROW])
    bad = ROW[:3] + (260.0, False, "lib")
    assert not unmet.check({"setro_dly2_1.cell_rise_typ_ps": ["k", "g", "260.9", "lib"]}, [bad])

"""The gate matrix (tests/GATES.md, checks/gatesmd.py): every gate a row, every column a
test that exists or a reason, every gate bug named once; a damaged matrix fails."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from gatelib import ROOT

sys.path.insert(0, str(ROOT / "checks"))
import gatesmd  # noqa: E402


def test_matrix_whole():
    p = subprocess.run([sys.executable, str(ROOT / "checks" / "gatesmd.py")], capture_output=True, text=True)
    print(p.stdout, p.stderr)
    assert p.returncode == 0, p.stdout + p.stderr


def collected_ids():
    """Every test id pytest collects in tests/ (no stage: every cell), from a pytest of its own."""
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_", "SETRO_COST", "SETRO_STAGE"))}
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", "tests"],
                       cwd=ROOT, capture_output=True, text=True, env=env)
    assert p.returncode == 0, f"pytest --collect-only: exit {p.returncode}\n{(p.stdout + p.stderr)[-2000:]}"
    return {ln.strip() for ln in p.stdout.splitlines() if ln.startswith("tests/") and "::" in ln}


def test_named_parameters_are_collected():
    """A test named with its parameters (`test_FILE.py::test_NAME[PARAMS]`) is one pytest
    collects: checks/gatesmd.py sees the function, not the parameter ids."""
    ids = collected_ids()
    text = (ROOT / "tests" / "GATES.md").read_text()
    refs = [f"tests/{f}::{n}{p}" for f, n, p in gatesmd.TEST_REF.findall(text) if p]
    missing = sorted({r for r in refs if r not in ids})
    assert refs and not missing, f"named in tests/GATES.md but not collected: {missing}"
    print(f"{len(set(refs))} tests named with parameters, each collected (of {len(ids)})")


def damaged_copy(rundir, edit):
    """tests/GATES.md, tests/gate_bugs/ and the test files into rundir/tests, GATES.md edited."""
    d = rundir / "tests"
    d.mkdir(parents=True)
    for f in (ROOT / "tests").glob("test_*.py"):
        shutil.copy(f, d / f.name)
    shutil.copytree(ROOT / "tests" / "gate_bugs", d / "gate_bugs")
    text = (ROOT / "tests" / "GATES.md").read_text()
    (d / "GATES.md").write_text(edit(text, d))
    return d / "GATES.md"


def gate_row(text, gate):
    return next(ln for ln in text.splitlines() if ln.startswith(f"| {gate} |"))


def cell_of(line, col):
    return gatesmd.split_row(line)[gatesmd.GATE_COLS.index(col)]


def set_cell(line, col, value):
    cells = gatesmd.split_row(line)
    cells[gatesmd.GATE_COLS.index(col)] = value
    return "| " + " | ".join(cells) + " |"


def first_test(text):
    return gatesmd.TEST_REF.search(text.split("## Gates")[1]).group(0)


DAMAGES = {
    "a gate's row removed": lambda t, d: t.replace(gate_row(t, "margin") + "\n", ""),
    "a column emptied": lambda t, d: t.replace(gate_row(t, "LVS"), set_cell(gate_row(t, "LVS"), "one item", "")),
    "a test named that does not exist": lambda t, d: t.replace(first_test(t), "`test_drc.py::test_no_such_test`", 1),
    "a test file named that does not exist": lambda t, d: t.replace(first_test(t), "`test_nothing.py::test_x`", 1),
    "a gate bug missing": lambda t, d: (next((d / "gate_bugs").glob("*.patch")).unlink(), t)[1],
    "a gate bug named by no row": lambda t, d: (shutil.copy(next((d / "gate_bugs").glob("*.patch")),
                                                            d / "gate_bugs" / "stray.patch"), t)[1],
    "a row twice": lambda t, d: t.replace(gate_row(t, "XOR"), gate_row(t, "XOR") + "\n" + gate_row(t, "XOR")),
    "a figure's check emptied": lambda t, d: re.sub(r"(## Figures.*?\n\|---[^\n]*\n)(\|[^\n]*\n)",
                                                    lambda m: m.group(1) + "| " + " | ".join(
                                                        gatesmd.split_row(m.group(2))[:3] + ["", "-"]) + " |\n",
                                                    t, count=1, flags=re.S),
}


@pytest.mark.parametrize("damage", list(DAMAGES))
def test_damaged_matrix_fails(rundir, damage):
    md = damaged_copy(rundir, DAMAGES[damage])
    h = gatesmd.holes(md)
    assert h, f"{damage}: not caught"
    print(f"{damage}: {h[0]}")


@pytest.mark.parametrize("damage", ["no file", "no figures section", "a row of 7 columns", "columns renamed"])
def test_matrix_bad_input(rundir, damage):
    def edit(t, d):
        if damage == "no figures section":
            return t.split("## Figures")[0]
        if damage == "a row of 7 columns":
            return t.replace(gate_row(t, "frame"), gate_row(t, "frame").rsplit(" | ", 1)[0] + " |")
        if damage == "columns renamed":
            return t.replace("| gate | code | limits |", "| gate | source | limits |")
        return t
    md = damaged_copy(rundir, edit)
    if damage == "no file":
        md.unlink()
    with pytest.raises(gatesmd.MatrixError) as e:
        gatesmd.holes(md)
    print(f"{damage}: {e.value}")


HOLE_TESTS = '''def test_hole_assertion():
    assert False, "the gate lets this through"


def test_hole_crash():
    raise RuntimeError("not an assertion")


def test_mended():
    assert True
'''


@pytest.mark.parametrize("test,outcome", [("test_hole_assertion", "1 xfailed"),
                                          ("test_hole_crash", "1 failed"),
                                          ("test_mended", "1 failed")])
def test_listed_miss_is_a_strict_xfail(rundir, test, outcome):
    """A test listed in tests/misses.tsv runs in CI as a strict xfail on an assertion: failing
    on its assertion it does not fail the run; failing any other way, or passing (its gate
    mended, its row still listed), it does."""
    from gatelib import repo_copy
    copy = repo_copy(rundir / "repo", others=True)
    (copy / "tests" / "test_zz_hole.py").write_text(HOLE_TESTS)
    with open(copy / "tests" / "misses.tsv", "a") as f:
        f.write(f"tests/test_zz_hole.py::{test}\tunmet list\ta made-up hole\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_", "SETRO_COST", "SETRO_STAGE"))}
    env["SETRO_TEST_RUN"] = str(rundir / "run")
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                        f"tests/test_zz_hole.py::{test}"], cwd=copy, capture_output=True, text=True, env=env)
    tail = (p.stdout + p.stderr).strip().splitlines()[-1]
    assert outcome in tail and p.returncode == (0 if outcome == "1 xfailed" else 1), p.stdout + p.stderr
    print(f"{test} listed as a miss: {tail} (exit {p.returncode})")

"""Each gate's own damage (tests/gate_bugs/GATE.patch, one per gate of tests/GATES.md),
applied to a copy of the repo: the tests its header names must fail there, with the
failure it gives. A damage no test catches, or one that no longer applies to the gate's
code, fails here."""
import re

import pytest

from gatelib import GATE_BUGS, bug_outcome, read_bug

BUGS = sorted(GATE_BUGS.glob("*.patch"))


def judge(patch, work):
    """None when the bug is caught as its header says, else why not."""
    bug = read_bug(patch)
    applied, rc, out = bug_outcome(patch, work)
    if not applied:
        return f"{patch.name} does not apply to the gate's code: {out.strip()[-400:]}"
    tail = out.strip().splitlines()[-1] if out.strip() else ""
    if re.search(r"\d+ errors?\b", tail) or rc not in (0, 1):
        return f"{patch.name}: the named tests did not run (exit {rc}): {tail}"
    if rc == 0 or not re.search(r"\d+ failed", tail):
        return f"{patch.name}: not caught: {', '.join(bug['caught'])} passed with the damage ({tail})"
    if bug["fails_with"] not in out:
        return f"{patch.name}: caught, but not with '{bug['fails_with']}' (another failure): {out[-1500:]}"
    return None


# none at all is a failure of its own, not an empty (skipped) parametrization
@pytest.mark.parametrize("patch", BUGS or [None], ids=[b.stem for b in BUGS] or ["none"])
def test_gate_bug_caught(patch, rundir):
    assert patch is not None, f"no gate bug in {GATE_BUGS}"
    why = judge(patch, rundir)
    assert why is None, why
    bug = read_bug(patch)
    print(f"{patch.name}: {bug['what']}: caught by {', '.join(bug['caught'])} ({bug['fails_with']})")


HEAD = """# Deliberate test bug: none in effect; a blank line added to checks/runline.py, so
# the named test passes and the damage must be called not caught.
# Caught by: tests/test_runline.py::test_line_reads_back
# Fails with: never printed
"""


def harmless():
    """HEAD and a diff that adds a blank line after the first line of checks/runline.py."""
    import difflib
    from gatelib import ROOT
    old = (ROOT / "checks" / "runline.py").read_text().splitlines(keepends=True)
    new = old[:1] + ["\n"] + old[1:]
    return HEAD + "".join(difflib.unified_diff(old, new, "a/checks/runline.py", "b/checks/runline.py"))


@pytest.mark.parametrize("damage", ["no_header", "no_test", "no_failure_text", "not_applying", "not_caught"])
def test_gate_bug_checks(rundir, damage):
    """The meta-check itself: a header that does not say it is a deliberate bug, names no
    test or no failure, a diff that does not apply, and a harmless change are each a
    failure, never a caught bug."""
    text = harmless()
    second = text.split("\n@@")[1].split("\n")[2]
    text = {"no_header": text.replace("# Deliberate test bug:", "# A change:"),
            "no_test": re.sub(r"# Caught by:.*\n", "", text),
            "no_failure_text": re.sub(r"# Fails with:.*\n", "", text),
            "not_applying": text.replace(f"\n{second}\n", "\n no such line\n", 1),
            "not_caught": text}[damage]
    patch = rundir / f"{damage}.patch"
    patch.write_text(text)
    if damage in ("no_header", "no_test", "no_failure_text"):
        with pytest.raises(AssertionError):
            read_bug(patch)
        return
    why = judge(patch, rundir / "work")
    assert why and ("does not apply" if damage == "not_applying" else "not caught") in why, why
    print(f"{damage}: {why[:200]}")

"""Every committed report names the run that made its figures: reports/*.md and
README.md each hold at least one run line (checks/runline.py), each naming a
commit that exists and is an ancestor of HEAD, none "none" and none with
uncommitted changes; a report that `make` writes names the command that writes it.
Damaged copies fail: the run line removed, a garbled one, a commit that does not
exist, one off HEAD's history, an uncommitted run. runline.same() tells two runs
apart by a figure, never by the commit alone."""
import re
import subprocess
import sys

import pytest

from conftest import ALL_CELLS, ROOT

sys.path.insert(0, str(ROOT / "checks"))
import runline  # noqa: E402

REPORTS = sorted((ROOT / "reports").glob("*.md"))
NAMED = [ROOT / "README.md"] + REPORTS
# The command each report's run line names: the one `make reports` (or `make test`,
# for the CI time) runs; another command would make other figures.
WRITERS = {f"{c}.md": f"python3 scripts/report.py {c}" for c in ALL_CELLS}
WRITERS.update({f"leak_{c}.md": f"tclsh setro.tcl leak {c} -mf 1,2,3,4 -corner typ -temp 27" for c in ALL_CELLS})
WRITERS.update({"tel_chain.md": "python3 checks/margin.py --report reports/tel_chain.md",
                "temperature.md": "python3 checks/temperature.py --report reports/temperature.md",
                "block.md": "python3 checks/block_spice.py --report reports/block.md",
                "ci_time.md": "python3 scripts/stages.py --views --times run/ci_time.md"})


def git(root, *args):
    return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)


def problems(text, root=ROOT):
    """What keeps TEXT from naming the run of its figures (empty: it does)."""
    found = runline.find(text)
    out = [] if found else ["no run line"]
    out += [f"garbled run line: {ln}" for ln in text.splitlines()
            if ln.startswith("Run:") and not runline.LINE.fullmatch(ln)]
    for cmd, commit, dirty in found:
        if commit == "none":
            out.append(f"`{cmd}`: run outside a git checkout (commit none)")
            continue
        if dirty:
            out.append(f"`{cmd}`: run with uncommitted changes to {dirty}")
        if git(root, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}").returncode != 0:
            out.append(f"`{cmd}`: commit {commit} does not exist here")
        elif git(root, "merge-base", "--is-ancestor", commit, "HEAD").returncode != 0:
            out.append(f"`{cmd}`: commit {commit} is not an ancestor of HEAD")
    return out


def missing_commit(root=ROOT):
    """12 hex digits that name no object here."""
    for n in range(1000):
        c = f"{n:03x}" + "badc0ffee"
        if git(root, "rev-parse", "--verify", "--quiet", f"{c}^{{commit}}").returncode != 0:
            return c
    raise AssertionError("no free abbreviated hash found")


def head():
    out = git(ROOT, "rev-parse", "--verify", "HEAD")
    assert out.returncode == 0, f"not a git checkout with a HEAD: {out.stderr}"
    return out.stdout.strip()[:12]


def sample(commit=None, figure="12.5"):
    """A small report: its run line (HEAD's commit unless given) and one figure."""
    return (f"# A report\n\nRun: `python3 checks/margin.py --report reports/tel_chain.md` on commit "
            f"{commit or head()}.\n\n| corner | ps |\n| --- | --- |\n| typ | {figure} |\n")


# --- the committed reports --------------------------------------------------------------------
def test_reports_exist():
    assert REPORTS, "no reports/*.md"


@pytest.mark.parametrize("path", NAMED, ids=[p.name for p in NAMED])
def test_names_its_run(path):
    assert path.is_file(), f"{path.name} is missing"
    miss = problems(path.read_text())
    assert not miss, f"{path.relative_to(ROOT)}: " + "; ".join(miss) + \
        (f"\nregenerate it on a committed tree: `{WRITERS[path.name]}`" if path.name in WRITERS else "")
    print(f"{path.relative_to(ROOT)}: " + ", ".join(f"`{c}` on {h}" for c, h, _ in runline.find(path.read_text())))


@pytest.mark.parametrize("path", [p for p in REPORTS if p.name in WRITERS],
                         ids=[p.name for p in REPORTS if p.name in WRITERS])
def test_names_its_writer(path):
    cmds = [c for c, _, _ in runline.find(path.read_text())]
    assert cmds == [WRITERS[path.name]], f"{path.name}: run lines {cmds}, want `{WRITERS[path.name]}`"


# --- damaged copies ---------------------------------------------------------------------------
def test_sample_passes():
    assert not problems(sample())


@pytest.mark.parametrize("kind", ["run line removed", "garbled line", "commit that does not exist",
                                  "uncommitted run", "run outside git", "short hash"])
def test_damaged_fails(kind):
    good = sample()
    line = next(ln for ln in good.splitlines() if ln.startswith("Run:"))
    bad = {"run line removed": good.replace(line + "\n", ""),
           "garbled line": good.replace(line, line.replace("` on commit ", "` at commit ")),
           "commit that does not exist": good.replace(head(), missing_commit()),
           "uncommitted run": good.replace(line, line[:-1] + " with uncommitted changes to tcl/leak.tcl, Makefile."),
           "run outside git": good.replace(head(), "none"),
           "short hash": good.replace(head(), head()[:7])}[kind]
    assert bad != good
    miss = problems(bad)
    assert miss, kind
    print(f"{kind}: {miss[0]}")


def test_commit_off_history_fails(rundir):
    """A commit that exists but is not an ancestor of HEAD (another branch's) fails."""
    r = rundir / "repo"
    ident = ["-c", "user.name=setro", "-c", "user.email=setro@invalid"]

    def g(*args):
        p = subprocess.run(["git", *ident, "-C", str(r), *args], capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        return p.stdout.strip()

    r.mkdir()
    g("init", "-q", "-b", "main")
    g("commit", "-q", "--allow-empty", "-m", "base")
    base = g("rev-parse", "HEAD")[:12]
    g("checkout", "-q", "-b", "side")
    g("commit", "-q", "--allow-empty", "-m", "side")
    side = g("rev-parse", "HEAD")[:12]
    g("checkout", "-q", "main")
    assert not problems(sample(base), root=r)
    miss = problems(sample(side), root=r)
    assert any("not an ancestor" in m for m in miss), miss


def test_line_reads_back():
    """The line written here and now parses to its command (with its changed files,
    whose names hold dots, when the tree has any)."""
    text = runline.line("tclsh setro.tcl leak x -mf 1,2 -corner typ -temp 27")
    found = runline.find(text)
    assert len(found) == 1 and found[0][0] == "tclsh setro.tcl leak x -mf 1,2 -corner typ -temp 27", text
    assert found[0][1] == head()
    assert runline.masked(text) == "Run: `tclsh setro.tcl leak x -mf 1,2 -corner typ -temp 27` on commit (masked)."


# --- same(): the commit apart, every figure counts ---------------------------------------------
def test_same_ignores_the_commit():
    other = missing_commit()
    assert runline.same(sample(), sample(other))
    assert runline.same(sample(), sample().replace(".\n\n|", " with uncommitted changes to tcl/leak.tcl.\n\n|", 1))


def with_run(path, commit):
    """A committed report with one run line of COMMIT in place of its own."""
    body = "\n".join(ln for ln in path.read_text().splitlines() if not ln.startswith("Run:"))
    return f"Run: `{WRITERS.get(path.name, 'python3 x.py')}` on commit {commit}.\n{body}\n"


def bump(text):
    """The text with the first figure of a table body changed in its last digit."""
    lines, body = text.splitlines(), False
    for i, ln in enumerate(lines):
        body = ln.startswith("|") and (body or bool(re.fullmatch(r"\|[\s:|-]+\|", lines[i - 1] if i else "")))
        m = re.search(r"(?<![\w.\[])\d+(\.\d+)?(?![\w.\]])", ln) if body else None   # a number, not a name's digit
        if m:
            d = m.group(0)
            lines[i] = ln[:m.start()] + d[:-1] + str((int(d[-1]) + 1) % 10) + ln[m.end():]
            return "\n".join(lines) + "\n"
    raise AssertionError("no figure in a table body")


@pytest.mark.parametrize("path", REPORTS, ids=[p.name for p in REPORTS])
def test_same_sees_a_figure(path):
    """Each committed report run on two commits is the same run; one figure changed is not."""
    a, b = with_run(path, head()), with_run(path, missing_commit())
    assert not problems(a), problems(a)
    assert a != b and runline.same(a, b)
    assert not runline.same(a, bump(b)), "a figure changed, same() passed"
    assert not runline.same(sample(figure="12.5"), sample(figure="12.6"))

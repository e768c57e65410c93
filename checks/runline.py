#!/usr/bin/env python3
"""The run line of a report: the command that wrote it and the commit it ran on.

    python3 checks/runline.py "COMMAND"     print the run line for COMMAND here and now

Every committed report names the run that made its figures (reports/*.md, the
line written by `line()`):

    Run: `COMMAND` on commit 0123456789ab.

When tracked sources differ from that commit the line says so ("with
uncommitted changes to F, G"); the outputs the steps write (reports/, lib/,
unmet.tsv, each cell's LEF and its model's specify delays) do not count, since
one `make reports` writes several of them in turn. Outside a git checkout the
commit is "none" and tests/test_runline.py fails such a committed report.

A fresh run compares its report with the committed one through `same()`, which
reads the run lines apart: the commit of a fresh run is not the commit the
committed report was made on.
"""
import fnmatch
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# What the steps write: not sources, so they do not make a run "uncommitted".
OUTPUTS = ("reports/*", "lib/*.lib", "unmet.tsv", "cells/*/*.lef", "cells/*/*.v")
LINE = re.compile(r"^Run: `(?P<cmd>[^`]+)` on commit (?P<commit>[0-9a-f]{12}|none)"
                  r"(?: with uncommitted changes to (?P<dirty>[^`\n]+?))?\.$", re.M)  # file names hold dots


def _git(*args, root=ROOT):
    try:
        p = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    except OSError:
        return None
    return p.stdout if p.returncode == 0 else None


def commit(root=ROOT):
    """HEAD's hash (12 hex digits), or None outside a git checkout."""
    out = _git("rev-parse", "--verify", "HEAD", root=root)
    return out.strip()[:12] if out and re.fullmatch(r"[0-9a-f]{40}", out.strip()) else None


def dirty(root=ROOT):
    """Tracked files that differ from HEAD, outputs left out (sorted)."""
    out = _git("status", "--porcelain", "--untracked-files=no", root=root) or ""
    files = [ln[3:].split(" -> ")[-1] for ln in out.splitlines() if len(ln) > 3]
    return sorted(f for f in files if not any(fnmatch.fnmatch(f, g) for g in OUTPUTS))


def line(command, root=ROOT):
    """`Run: ...` for COMMAND run in root now."""
    c = commit(root)
    text = f"Run: `{command}` on commit {c or 'none'}"
    d = dirty(root) if c else []
    if d:
        text += " with uncommitted changes to " + ", ".join(d)
    return text + "."


def find(text):
    """The run lines of a text: [(command, commit, dirty files or None)]."""
    return [(m["cmd"], m["commit"], m["dirty"]) for m in LINE.finditer(text)]


def masked(text):
    """The text with each run line's commit part masked (for comparing runs)."""
    return LINE.sub(lambda m: f"Run: `{m['cmd']}` on commit (masked).", text)


def same(a, b):
    """Two report texts equal but for the commit their run lines name."""
    return masked(a) == masked(b)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 checks/runline.py COMMAND")
    print(line(sys.argv[1]))

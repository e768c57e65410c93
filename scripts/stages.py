#!/usr/bin/env python3
"""CI in stages (`make test`): each stage one pytest call, run only if every stage
before it passed, then the sign-off check.

    python3 scripts/stages.py [--stages 1,2] [--pytest-args "-k test_drc"] [--root DIR] [--no-signoff]

  1 central cells     every test but the routed-block ones, on the cells of the TEL chain
  2 routed block      tests/test_block*.py (the block holds every cell)
  3 sequential cells  the per-cell tests of the cells with state or constraints
  4 other cells       the per-cell tests of the remaining cells
(cells by checks/cellspec.py stage). A cell stage without cells passes without pytest,
except stage 1: CI without central cells, or with no test in a stage that has
cells, fails. TEST_JOBS pytest-xdist workers (default NUM_CORES, else 2); 1 runs
in one process with -s. The sign-off records are cleared once, before the first
stage (the stages add to them; scripts/signoff.py --check reads them all).
Prints a table of every stage's result and wall time; exit 0 only if all passed.
Each stage's tests record their seconds (SETRO_COST_DIR, run/tests/ci_cost/N); the run
prints their tally per cell and stage in core-seconds (checks/cicost.py), and a
run whose records do not tally (a record that does not read, a stage whose records are
not as many as the tests its pytest's summary line says ran) fails. --times writes both, after a full run that
passed, with the cores the run had (the budgets of project.tcl are for 2).
"""
import argparse
import importlib.util
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

# (number, SETRO_STAGE for conftest, title)
STAGES = [(1, "central", "central cells"), (2, "block", "routed block"),
          (3, "sequential", "sequential cells"), (4, "other", "other cells")]
BLOCK_GLOB = "test_block*.py"


def load(path, name):
    """A module of the repo run in (--root), by path: the repo's own, not this script's."""
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def jobs_args():
    """The pytest options the Makefile used for TEST_JOBS workers."""
    raw = os.environ.get("TEST_JOBS") or os.environ.get("NUM_CORES") or "2"
    if not raw.isdigit() or int(raw) < 1:
        raise SystemExit(f"stages: error: TEST_JOBS={raw}: want a whole number of workers, 1 or more")
    n = int(raw)
    return ["-s"] if n == 1 else ["-n", str(n), "--dist", "loadgroup", "--no-loadscope-reorder"]


def pick(text):
    """--stages 1,3 -> [1, 3] (each known, each once, in stage order)."""
    try:
        want = {int(x) for x in text.split(",") if x.strip()}
    except ValueError:
        want = set()
    known = {n for n, _, _ in STAGES}
    if not want or not want <= known:
        raise SystemExit(f"stages: error: --stages {text}: want stage numbers from {', '.join(map(str, sorted(known)))}")
    return sorted(want)


# pytest's last line: "==== 3 passed, 1 xfailed, 9 deselected in 2.10s (0:00:02) ===="
SUMMARY = re.compile(r"^=+ (.+?) in [0-9.]+s\b.*=+$")
# the outcomes of the tests that ran, each of which leaves a cost record
RAN = re.compile(r"(\d+) (passed|failed|xfailed|xpassed|skipped|errors?)\b")


def tests_run(summary):
    """The number of tests pytest's summary line says ran (0 for "no tests ran")."""
    return sum(int(n) for n, _ in RAN.findall(summary))


def run_pytest(args, env, cwd):
    """pytest with its output shown as it comes; returns (exit code, short summary lines,
    the number of tests its summary line says ran, None without one)."""
    p = subprocess.Popen(args, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True, errors="replace", bufsize=1)
    failed, ran = [], None
    for line in p.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        if re.match(r"(FAILED|ERROR) ", line):
            failed.append(line.strip())
        m = SUMMARY.match(line.strip())
        if m:
            ran = tests_run(m[1])
    return p.wait(), failed, ran


def jobs_label(jobs):
    """The pytest workers of a run, in words."""
    return "1 pytest process" if "-s" in jobs else f"{jobs[jobs.index('-n') + 1]} pytest workers"


def seconds(t):
    return f"{t:.1f} s" if t < 60 else f"{int(t // 60)} min {t % 60:04.1f} s"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--stages", default=",".join(str(n) for n, _, _ in STAGES),
                    help="stage numbers to run, comma-separated (default all)")
    ap.add_argument("--pytest-args", default="", help="extra pytest arguments for every stage")
    ap.add_argument("--root", default=str(Path(__file__).resolve().parent.parent),
                    help="repo to run in (default this script's)")
    ap.add_argument("--no-signoff", action="store_true", help="skip the sign-off check at the end")
    ap.add_argument("--views", action="store_true",
                    help="first build every cell's views (make views), timed as a row of its own")
    ap.add_argument("--times", help="after a full run that passed (every stage, sign-off), write the stage "
                                    "times here as markdown (reports/ci_time.md: the make_ci_minutes goal)")
    a = ap.parse_args(argv)
    chosen = pick(a.stages)
    root = Path(a.root).resolve()
    need = ("checks/cellspec.py", "tests/conftest.py", "tests/signoff.py", "cells")
    if not all((root / f).exists() for f in need):
        raise SystemExit(f"stages: error: --root {a.root}: not a SETRO repo (no {', '.join(need)})")
    try:
        extra = shlex.split(a.pytest_args)
    except ValueError as e:
        raise SystemExit(f"stages: error: --pytest-args: {e}")
    jobs = jobs_args()
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not os.environ.get("PDK_ROOT") or not (kit / "libs.tech").is_dir():
        print(f"stages: nokit: no IHP SG13G2 kit under $PDK_ROOT ({os.environ.get('PDK_ROOT', 'unset')})")
        return 1

    if os.environ.get("SETRO_TEST_RUN"):
        # pytest runs in root: the run folder must be the same one from there
        os.environ["SETRO_TEST_RUN"] = str(Path(os.environ["SETRO_TEST_RUN"]).resolve())
    env = dict(os.environ)
    # Every sign-off record of the run names this command in its run line (tests/signoff.py):
    # `make test` runs `python3 scripts/stages.py --views --times run/ci_time.md`, and a
    # fresh run's table equals the committed one only from the same command.
    env.setdefault("SETRO_RUN_COMMAND", " ".join(["python3 scripts/stages.py",
                                                  *map(shlex.quote, sys.argv[1:] if argv is None else argv)]))
    cellspec = load(root / "checks" / "cellspec.py", "cellspec")
    records = load(root / "tests" / "signoff.py", "signoff_records").RECORDS
    if a.times:
        # the commit the times are of: taken before the hour of stages, named as run
        times = Path(a.times).resolve()
        where = times.relative_to(root) if times.is_relative_to(root) else times.name
        run_line = load(root / "checks" / "runline.py", "runline").line(
            "python3 scripts/stages.py" + (" --views" if a.views else "") + f" --times {where}", root=root)

    # One staged run is one sign-off: its records start empty once, here (conftest
    # leaves them when SETRO_STAGE is set, so every stage adds to the same set).
    shutil.rmtree(records, ignore_errors=True)
    # CI's cost: each stage's tests write their seconds into a folder of its own
    # (tests/conftest.py), tallied per cell after the stages (checks/cicost.py).
    # (beside the sign-off records, in the test run folder: a staged run a test starts
    # on this repo with its own SETRO_TEST_RUN must not clear this run's)
    cost_dir = Path(os.environ.get("SETRO_TEST_RUN") or root / "run" / "tests") / "ci_cost"
    shutil.rmtree(cost_dir, ignore_errors=True)
    ran = []         # the stages that ran pytest
    counts = {}      # stage -> tests its pytest ran (its summary line): as many cost records

    total = len(STAGES)
    rows = []        # (label, result, seconds, note)
    stopped = None   # (number, title, why)
    if a.views:
        # the views every stage's tests read (build/views), as `make test` needs them
        print("\n== CI views: make views ==", flush=True)
        t0 = time.monotonic()
        rc = subprocess.run(["make", "--no-print-directory", "views"], cwd=root, env=env).returncode
        rows.append(("views", "passed" if rc == 0 else "FAILED", time.monotonic() - t0, ""))
        if rc != 0:
            stopped = (0, "views", f"make views exit {rc}")
    for n, name, title in STAGES:
        label = f"{n} {title}"
        if stopped:
            rows.append((label, "not run", 0.0, f"stage {stopped[0]} failed" if stopped[0] else
                         f"{stopped[1]} failed"))
            continue
        if n not in chosen:
            rows.append((label, "not run", 0.0, "not in --stages"))
            continue
        print(f"\n== CI stage {n} of {total}: {title} ==", flush=True)
        t0 = time.monotonic()
        try:
            cells = cellspec.cells() if name == "block" else cellspec.stage_cells(name)
        except cellspec.SpecError as e:
            stopped = (n, title, f"cellspec: {e}")
            rows.append((label, "FAILED", time.monotonic() - t0, "a spec does not read"))
            continue
        why = "no cells" if name == "block" else f"no {title}"
        targets = ["tests"]
        if name == "block":
            targets = sorted(str(f.relative_to(root)) for f in (root / "tests").glob(BLOCK_GLOB))
            if not targets:
                why = f"no block test (tests/{BLOCK_GLOB})"
        print(f"stages: stage {n} of {total} ({title}): {len(cells)} cell(s): {', '.join(cells) or 'none'}",
              flush=True)
        if not cells or not targets:
            if n <= 2:
                stopped = (n, title, why)
                rows.append((label, "FAILED", time.monotonic() - t0, why))
            else:
                print(f"stages: stage {n} of {total} ({title}): has no cells: passes", flush=True)
                rows.append((label, "passed", time.monotonic() - t0, "no cells"))
            continue
        # --durations: the slowest tests of each stage in the log, where CI time goes
        args = [sys.executable, "-m", "pytest", "-v", "-ra", "--durations=40", *jobs, *targets, *extra]
        print(f"stages: stage {n} of {total} ({title}): SETRO_STAGE={name} python3 {shlex.join(args[1:])}",
              flush=True)
        rc, failed, counts[n] = run_pytest(args, dict(env, SETRO_STAGE=name, SETRO_COST_DIR=str(cost_dir / str(n))),
                                           root)
        ran.append(n)
        dt = time.monotonic() - t0
        # a pass is known by its count too: the cost records are checked against it
        if rc == 0 and counts[n] is not None:
            print(f"stages: stage {n} of {total} ({title}): passed in {seconds(dt)}", flush=True)
            rows.append((label, "passed", dt, ""))
            continue
        if rc == 0:
            why = "pytest printed no summary line (its count of tests run)"
        elif rc == 5:
            why = "pytest ran no test"
        elif failed:
            why = f"{len(failed)} test(s) failed: " + "; ".join(failed[:3]) + (" ..." if len(failed) > 3 else "")
        else:
            why = f"pytest exit {rc}"
        print(f"stages: stage {n} of {total} ({title}): FAILED in {seconds(dt)}", flush=True)
        stopped = (n, title, why)
        rows.append((label, "FAILED", dt, why.split(":")[0]))

    # The sign-off check reads the records of every stage: last, after all passed.
    if stopped:
        rows.append(("sign-off check", "not run", 0.0, f"stage {stopped[0]} failed" if stopped[0] else
                     f"{stopped[1]} failed"))
    elif a.no_signoff:
        rows.append(("sign-off check", "not run", 0.0, "--no-signoff"))
    else:
        print("\n== CI sign-off check ==", flush=True)
        t0 = time.monotonic()
        rc = subprocess.run([sys.executable, str(root / "scripts" / "signoff.py"), "--check"],
                            cwd=root, env=env).returncode
        rows.append(("sign-off check", "passed" if rc == 0 else "FAILED", time.monotonic() - t0, ""))
        if rc != 0:
            stopped = (None, "sign-off check", "this run's sign-off table is incomplete or differs from "
                       "reports/signoff.md")

    # The cost per cell and stage of the stages that ran (printed even when one failed).
    cost_md, cost_err = None, None
    if ran:
        cicost = load(root / "checks" / "cicost.py", "cicost")
        try:
            tl = cicost.tally(cicost.read_run(cost_dir, ran, counts))
            kb, sb = cicost.budgets(root / "project.tcl")
            cost_md = cicost.render(tl, {c: cellspec.ci_kind(c) for c in tl["cells"]}, kb, sb)
            print("\n== CI cost (core-seconds) ==\n" + cost_md, flush=True)
        except (cicost.CostError, cicost.cellspec.SpecError, cellspec.SpecError) as e:
            cost_err = str(e)
            print(f"stages: CI cost: error: {e}", flush=True)

    print("\n== CI stages ==")
    w = max(len(r[0]) for r in rows)
    print(f"{'stage':<{w}}  {'result':<8}  {'time':>14}  note")
    for label, result, dt, note in rows:
        print(f"{label:<{w}}  {result:<8}  {seconds(dt):>14}  {note}".rstrip())
    total_s = sum(r[2] for r in rows)
    print(f"{'total':<{w}}  {'':<8}  {seconds(total_s):>14}")
    if stopped:
        n, title, why = stopped
        where = f"stage {n} ({title})" if n else f"the {title}"
        if n == 0:
            where = "the views (before stage 1)"
        print(f"CI stopped at {where}: {why}")
        return 1
    if cost_err:
        # the cost per cell is part of the run's record (the budgets of project.tcl)
        print(f"CI failed: the cost per cell does not tally: {cost_err}")
        return 1
    print("CI passed: every stage run passed")
    if a.times:
        full = all(r[1] == "passed" for r in rows) and not extra
        if not full:
            print("stages: --times: not written: only a full run (every stage, the sign-off, no --pytest-args) "
                  "is a CI time")
        elif cost_md is None:
            print(f"stages: --times: not written: the cost per cell did not tally ({cost_err})")
            return 1
        else:
            cores = os.environ.get("NUM_CORES", "2")
            lines = ["# CI time", "",
                     run_line, "",
                     "The times of a full `make test` that passed (every stage and the sign-off): the "
                     "make_ci_minutes goal of project.tcl, and the core-seconds of its budgets.", "",
                     "| stage | time |", "| --- | --- |"]
            lines += [f"| {label} | {seconds(dt)} |" for label, _, dt, _ in rows]
            lines += ["", f"total: {total_s:.0f} s on {jobs_label(jobs)} with NUM_CORES={cores}, "
                          f"{len(os.sched_getaffinity(0))} cores available", "", cost_md]
            out = Path(a.times)
            out.parent.mkdir(parents=True, exist_ok=True)
            tmp = out.with_name(out.name + ".tmp")
            tmp.write_text("\n".join(lines))
            tmp.replace(out)
            print(f"stages: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

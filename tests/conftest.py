"""Shared pytest fixtures: repo paths, the kit, one fresh run folder per test."""
import fnmatch
import os
import re
import shutil
import subprocess
from pathlib import Path

import sys

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import cellspec  # noqa: E402

# CI in stages (scripts/stages.py): SETRO_STAGE names the stage of this pytest call,
# "block" (the routed-block tests alone) or a cell stage of cellspec.STAGES (the tests
# of that stage's cells); unset, every test on every cell.
STAGE = os.environ.get("SETRO_STAGE", "")
STAGE_NAMES = ("block",) + cellspec.STAGES
# The routed-block test modules: they run in stage "block" only.
BLOCK_TESTS = "test_block*.py"
# Every cell under cells/ (a folder with CELL.mag and spec.tcl): the gates find them,
# in a cell stage only that stage's cells (the block holds every cell).
ALL_CELLS = cellspec.cells()
CELLS = cellspec.stage_cells(STAGE) if STAGE in cellspec.STAGES else ALL_CELLS
# The cell a gate's mechanics (damaged copies made at test time) are shown on:
# the first one, as a list for parametrize (empty when there is no cell). Marked
# "mechanics": CI's cost of such a test is the gate's, shared, not the cell's.
FIRST = [pytest.param(c, marks=pytest.mark.mechanics) for c in CELLS[:1]]
# Test run folders; SETRO_TEST_RUN gives a worker its own (one run folder per worker).
RUN = Path(os.environ.get("SETRO_TEST_RUN") or ROOT / "run" / "tests").resolve()
# The folder the workers of one run share (once_per_run records and what they name).
RUN_SHARED = RUN
# pytest-xdist: each worker its own run folder (the sign-off records stay shared).
if os.environ.get("PYTEST_XDIST_WORKER"):
    RUN = RUN / os.environ["PYTEST_XDIST_WORKER"]


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def kit():
    k = kit_root()
    if not (k / "libs.tech").is_dir():
        pytest.fail("nokit: no IHP SG13G2 kit under $PDK_ROOT")
    return k


@pytest.fixture
def rundir(request):
    """A fresh folder under run/tests/ named after the test (one per worker)."""
    # only safe characters: KLayout's LVS cannot open a run folder with spaces in its path
    d = RUN / re.sub(r"[^\w.+-]", "_", request.node.name.replace("[", "_").replace("]", ""))
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def setro(*args, check=True, **kw):
    """Run `tclsh setro.tcl ARGS` from the repo root; returns CompletedProcess."""
    p = subprocess.run(["tclsh", str(ROOT / "setro.tcl"), *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True, **kw)
    if check and p.returncode != 0:
        raise AssertionError(f"setro {' '.join(map(str, args))} failed:\n{p.stdout}\n{p.stderr}")
    return p


@pytest.fixture(scope="session")
def views_of():
    """views_of(cell): the views of a committed cell, regenerated once per session
    into run/tests/views/CELL (GDS, LEF, LVS and parasitic netlists, stub)."""
    made = {}

    def get(cell):
        if cell not in made:
            out = RUN / "views" / cell
            shutil.rmtree(out, ignore_errors=True)
            setro("views", cell, "-outdir", out)
            made[cell] = out
        return made[cell]
    return get


@pytest.fixture(scope="session")
def pex_of(views_of):
    """pex_of(cell): the parasitic netlist of the regenerated views of a cell."""
    def get(cell):
        p = views_of(cell) / f"{cell}.pex.spice"
        assert p.is_file(), f"views made no {p.name}"
        return p
    return get


@pytest.fixture(scope="session")
def kit_views_of():
    """kit_views_of(kitcell): a kit cell extracted by `views -kit` once per session
    into run/tests/views/kit/KITCELL (apart from build/views/kit)."""
    made = {}

    def get(kitcell):
        if kitcell not in made:
            out = RUN / "views" / "kit" / kitcell
            shutil.rmtree(out, ignore_errors=True)
            setro("views", "-kit", kitcell, "-outdir", out)
            made[kitcell] = out
        return made[kitcell]
    return get


def once_per_run(lock, record, make):
    """make()'s JSON-able outcome, made once per test run: the pytest-xdist
    workers of one run share it. The first to come makes it under the lock and
    leaves it in record with the run's id; the others wait for the lock and
    read it (no work twice, none beside itself). Outside xdist: made each time."""
    import fcntl
    import json
    run_id = os.environ.get("PYTEST_XDIST_TESTRUNUID")
    Path(lock).parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as lf:
        fcntl.flock(lf, fcntl.LOCK_EX)
        done = json.loads(Path(record).read_text()) if run_id and Path(record).is_file() else {}
        if not run_id or done.get("run") != run_id:
            done = {"run": run_id, "value": make()}
            Path(record).parent.mkdir(parents=True, exist_ok=True)
            tmp = Path(record).with_suffix(".tmp")
            tmp.write_text(json.dumps(done, default=str))
            tmp.replace(record)
        else:
            print(f"{Path(record).name}: this run's, read from {record}")
    return done["value"]


def making_now(lock):
    """Whether another process holds once_per_run's lock now (is making that outcome):
    one that needs several outcomes makes the free ones first, not waiting on another's."""
    import fcntl
    Path(lock).parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "a") as lf:
        try:
            fcntl.flock(lf, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(lf, fcntl.LOCK_UN)
    return False


def unit_tag(*key):
    """A unit's name in ids and folders: its key's parts joined, a minus sign as m."""
    return "_".join(str(x).replace("-", "m") for x in key)


def shared_units(folder, make):
    """Long serial work split into units the workers share: get(*key) is make(dir, *key)'s
    JSON-able outcome, made once per test run by the first test that needs it, under a
    lock of its own in RUN_SHARED/folder (once_per_run; once per session outside xdist);
    get.all(keys) every outcome, the ones no other worker is making now first (from the
    end of the list: the unit tests go from its start), then those, waiting for them."""
    base, made = RUN_SHARED / folder, {}

    def get(*key):
        k = unit_tag(*key)
        if k not in made:
            made[k] = once_per_run(base / f"{k}.lock", base / f"{k}.done.json", lambda: make(base / k, *key))
        return made[k]

    def all_of(keys):
        busy = []
        for k in reversed(keys):
            if making_now(base / f"{unit_tag(*k)}.lock"):
                busy.append(k)
            else:
                get(*k)
        for k in busy:
            get(*k)
        return [get(*k) for k in keys]
    get.all = all_of
    return get


@pytest.fixture(scope="session")
def block_run():
    """The block (block/) run once per test run (once_per_run: the workers
    share it): `make -C block clean`, then the steps flow, spec, sta, drc and
    lvs, each as its own make call so every gate can be judged. Returns dict
    step -> CompletedProcess, plus "work" (the flow's WORK_HOME), "results"
    (its results folder), "manifest" (the block's cells, instances and ports,
    from block/gen_block.py) and "seconds" per step."""
    import json
    import time
    env = dict(os.environ)
    env.setdefault("NUM_CORES", "2")
    work = ROOT / "run" / "block"
    steps = ("flow", "spec", "sta", "drc", "lvs")

    def make():
        done = {"seconds": {}, "steps": {}}
        subprocess.run(["make", "-C", str(ROOT / "block"), "clean"], env=env, capture_output=True, text=True)
        for step in steps:
            t0 = time.monotonic()
            p = subprocess.run(["make", "-C", str(ROOT / "block"), step], env=env, capture_output=True, text=True)
            done["seconds"][step] = time.monotonic() - t0
            done["steps"][step] = [p.args, p.returncode, p.stdout, p.stderr]
            print(f"block: {step}: exit {p.returncode} in {done['seconds'][step]:.0f} s")
        return done
    done = once_per_run(ROOT / "run" / "block.lock", work / "steps.json", make)
    out = {"work": work, "seconds": done["seconds"]}
    for step in steps:
        out[step] = subprocess.CompletedProcess(*done["steps"][step])
    m = work / "gen" / "manifest.json"
    out["manifest"] = json.loads(m.read_text()) if m.is_file() else {"design": "?", "cells": {}, "ports": []}
    out["results"] = work / "results" / "ihp-sg13g2" / out["manifest"]["design"] / "base"
    return out


def pytest_sessionstart(session):
    """A run's sign-off records start empty: a gate that does not pass this time
    must not show a figure left by an earlier run (scripts/signoff.py). Only the
    controller clears them, not each pytest-xdist worker."""
    import signoff
    # in a staged run (SETRO_STAGE) the runner clears them once, before its first stage
    if not session.config.option.collectonly and not os.environ.get("PYTEST_XDIST_WORKER") and not STAGE:
        shutil.rmtree(signoff.RECORDS, ignore_errors=True)


# Tests that share more than a run folder stay on one pytest-xdist worker: a
# module's session fixtures (views, one measurement per corner) are made once,
# and the block flow (run/block) and the char test that puts another layout
# into build/views for a moment never run beside each other.
SHARED = {"test_char": "build", "test_block": "build", "test_block_spec": "build", "test_block_gls": "build",
          "test_block_spice": "build"}
# In CI's block stage no char test runs, and the block's modules share one flow
# (block_run): each module a group, spread over the workers; the routed TEL
# path's runs (one ngspice deck or two each, the whole check shared like the
# flow) each a group of its own.
PER_TEST = set()
if STAGE == "block":
    SHARED = {}
    PER_TEST = {"test_block_spice"}


def pytest_configure(config):
    config.addinivalue_line("markers", "xdist_group(name): tests that run on one pytest-xdist worker")
    config.addinivalue_line("markers", "mechanics: a gate's mechanics shown on the first cell (shared CI cost)")
    # The groups in the order below in any pytest-xdist run, as with make test's
    # --no-loadscope-reorder: xdist's own order (most tests first) would put the
    # one-test units after the tests that combine them, which would then make them all.
    if hasattr(config.option, "loadscopereorder"):
        config.option.loadscopereorder = False
    if STAGE and STAGE not in STAGE_NAMES:
        raise pytest.UsageError(f"SETRO_STAGE={STAGE}: not a stage ({', '.join(STAGE_NAMES)})")


def param_cells(params, known):
    """The cells (of known) a test is parametrized by: a parameter that is a cell name,
    or a tuple, list or dict (a manifest row) holding one."""
    out = set()
    for v in params.values():
        vals = v.values() if isinstance(v, dict) else v if isinstance(v, (tuple, list)) else [v]
        out |= {x for x in vals if isinstance(x, str) and x in known}
    return out


def in_stage(stage, stage_cells, module_file, params, known):
    """Whether a test (its module's file name, its parameters) belongs to a CI stage:
    "block" holds the routed-block modules alone; "central" every other test but those
    parametrized by a cell not central; "sequential" and "other" the tests
    parametrized by one of their cells (no cell-less test)."""
    block = fnmatch.fnmatch(module_file, BLOCK_TESTS)
    if stage == "block" or block:
        return stage == "block" and block
    cells = param_cells(params, known)
    if stage == "central":
        return cells <= set(stage_cells)
    return bool(cells & set(stage_cells))


# The two long modules are spread by cell and corner: each cell's independent
# measurement at a corner (made once per worker) and the fresh char run of that
# cell and corner form one group.
SPLIT = {"test_indep": lambda item, key: f"indep_{key}",
         "test_char": lambda item, key: f"indep_{key}" if item.originalname == "test_regenerate" else None}

# Long serial work split into units, each a group of its own, so the workers share
# it out and its time lands on its own test: one test per margin condition, each
# margin test that reruns its worst condition, one per leak run of the temperature
# proof (SPREAD); each with its minutes for the order below. The units' outcomes
# are made once per run by whoever needs one first (once_per_run); the module's
# other tests, which combine them, take seconds and so come after the units.
SPREAD = {("test_margin", "test_condition"): 1, ("test_margin", "test_resolution_at_the_worst_gap"): 0.5,
          ("test_margin", "test_decoder_rails_crossed_fails"): 0.5, ("test_temperature", "test_leak_run"): 0.3}
# Modules whose tests of one cell share a measurement of that cell (the report
# bench's fresh run, the leak run) or are long as a whole (the damaged copies, the
# function gate): a group per cell, with its minutes (CI's cost records).
PER_CELL = {"test_leak": 3, "test_report": 1, "test_cell_cases": 1.2, "test_function": 0.6}
# Each gate's own bug runs its catching tests in a pytest of its own on a repo copy:
# one group each, spread over the workers (minutes each, for the order below).
EACH = {"test_gate_bugs": 0.2}

# The groups run longest first (make test passes --no-loadscope-reorder, and
# pytest_configure sets it for every pytest-xdist run, so the workers take them
# in this order, not by their count of tests): a cell's
# per-corner group by what it has to simulate (timing checks by bisection cost
# the most, then TEL gates' many arcs), the slow corner first; a module by the
# minutes it took on 2 workers, rounded; the rest (seconds each) after them.
MODULE_MINUTES = {"build": 1, "test_drc": 3, "test_figures": 1, "test_lvs": 1.5, "test_views": 0.5, "test_stages": 0.8,
                  "test_block_spice": 6, "test_block": 4, "test_block_spec": 2, "test_block_gls": 1}


def group_minutes(group, cell, corner):
    if cell is None:
        return MODULE_MINUTES.get(group, 0)
    # measured (CI's cost records): an encoder's or a TEL gate's fresh char and bench
    # about 2.5 minutes a corner, the others under half a minute; slow (its bench on a
    # sample) a little below typ
    t = cellspec.tel(cell) or {}
    base = 2.5 if cellspec.constraints(cell) or (t.get("inputs") and t.get("outputs")) else 0.5
    return base * (0.85 if corner == "slow" else 1)


def listed_misses():
    """{test id: (gate, hole)} of tests/misses.tsv (checks/unmet.py reads it, an error if
    it does not read): tests that fail because their gate has a hole."""
    import unmet
    try:
        return unmet.read_misses()
    except SystemExit as e:
        raise pytest.UsageError(str(e))


def pytest_collection_modifyitems(config, items):
    # A listed miss stays in and must keep failing on an assertion (a strict xfail:
    # once its gate is mended it passes and fails CI until its row goes); any other
    # error in it fails CI as in every test.
    misses = listed_misses()
    for item in items:
        key = f"tests/{item.path.name}::{item.name}"
        if key in misses:
            gate, hole = misses[key]
            item.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError,
                                              reason=f"listed miss (tests/misses.tsv, unmet.tsv): gate {gate}: {hole}"))
    if STAGE:
        keep, drop = [], []
        for item in items:
            params = item.callspec.params if hasattr(item, "callspec") else {}
            (keep if in_stage(STAGE, CELLS, item.path.name, params, ALL_CELLS) else drop).append(item)
        if drop:
            config.hook.pytest_deselected(items=drop)
        items[:] = keep
        # The stage is this pytest call's: a test's own pytest run (a repo copy,
        # test_new_cell) must see every cell. Here, after collection, only the
        # processes that run tests drop it (an xdist controller does not collect and
        # has spawned its workers with it).
        os.environ.pop("SETRO_STAGE", None)
    # CI's cost records (checks/cicost.py): this process's tests only, so the
    # SETRO_COST_DIR of a staged run is not inherited by a test's own pytest run.
    global COST_DIR
    COST_DIR = os.environ.pop("SETRO_COST_DIR", None) or COST_DIR
    for item in items:
        params = item.callspec.params if hasattr(item, "callspec") else {}
        mech = item.get_closest_marker("mechanics") is not None
        CHARGE[item.nodeid] = (item.path.stem, [] if mech else sorted(param_cells(params, ALL_CELLS)))
    cost = {}
    for item in items:
        mod = item.module.__name__
        group = SHARED.get(mod, mod)
        params = item.callspec.params if hasattr(item, "callspec") else {}
        cell = params.get("cell") if isinstance(params.get("cell"), str) else None
        if cell is None:
            # a cell named inside a parameter (a manifest row of the damaged cases)
            named = param_cells(params, ALL_CELLS)
            cell = next(iter(named)) if len(named) == 1 else None
        # a test without a corner uses the cell's typ measurement
        corner = params.get("corner") if isinstance(params.get("corner"), str) else "typ"
        if mod in SPLIT and cell and SPLIT[mod](item, f"{cell}_{corner}"):
            group = SPLIT[mod](item, f"{cell}_{corner}")
            cost.setdefault(group, group_minutes(group, cell, corner))
        elif (mod, item.originalname) in SPREAD:
            group = f"{mod}::{item.name}"
            cost.setdefault(group, SPREAD[(mod, item.originalname)])
        elif mod in PER_CELL and cell:
            group = f"{mod}::{cell}"
            cost.setdefault(group, PER_CELL[mod])
        elif mod in EACH:
            group = f"{mod}::{item.name}"
            cost.setdefault(group, EACH[mod])
        elif mod in PER_TEST:
            group = f"{mod}::{item.name}"
            cost.setdefault(group, MODULE_MINUTES.get(mod, 0) / 2)
        else:
            cost.setdefault(group, group_minutes(group, None, None))
        item.add_marker(pytest.mark.xdist_group(group))
        item.stash[GROUP] = group
    items.sort(key=lambda it: -cost[it.stash[GROUP]])   # stable: within a group, as collected


GROUP = pytest.StashKey[str]()

# CI's cost per test (scripts/stages.py sets SETRO_COST_DIR, one folder a stage):
# node id -> (module, cells it is charged to).
COST_DIR = None
CHARGE = {}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """One JSON line per test, setup to teardown, in a file of this process's own:
    its wall seconds (the worker's core held) and its CPU seconds (this process and
    every child it waited for: a test that runs several jobs at once uses more cores
    than its worker's)."""
    import resource
    import time
    t0, s0, c0 = time.monotonic(), resource.getrusage(resource.RUSAGE_SELF), \
        resource.getrusage(resource.RUSAGE_CHILDREN)
    yield
    if not COST_DIR or item.nodeid not in CHARGE:
        return
    import json
    s1, c1 = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(getattr(b, k) - getattr(a, k) for a, b in ((s0, s1), (c0, c1)) for k in ("ru_utime", "ru_stime"))
    module, cells = CHARGE[item.nodeid]
    d = Path(COST_DIR)
    d.mkdir(parents=True, exist_ok=True)
    name = f"{os.environ.get('PYTEST_XDIST_WORKER', 'main')}-{os.getpid()}.jsonl"
    with open(d / name, "a") as f:
        f.write(json.dumps({"test": item.nodeid, "module": module, "cells": cells,
                            "seconds": round(time.monotonic() - t0, 3), "cpu": round(cpu, 3)}) + "\n")

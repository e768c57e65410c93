"""Shared pytest fixtures: repo paths, the kit, one fresh run folder per test."""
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

# Every cell under cells/ (a folder with CELL.mag and spec.tcl): the gates find them.
CELLS = cellspec.cells()
# Transitional: the first cell, for tests not yet made generic (to be removed).
CELL = "setro_dly2_1"
# Test run folders; SETRO_TEST_RUN gives a worker its own (one run folder per worker).
RUN = Path(os.environ.get("SETRO_TEST_RUN") or ROOT / "run" / "tests").resolve()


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
def views(views_of):
    """Transitional: views of CELL."""
    return views_of(CELL)


@pytest.fixture(scope="session")
def pex(pex_of):
    """Transitional: the parasitic netlist of CELL."""
    return pex_of(CELL)


@pytest.fixture(scope="session")
def peer_pex():
    """The parasitic netlist of the cell's kit peer (spec.tcl kit_peer), extracted
    by `views -kit` into the test run folder, apart from build/views/kit."""
    words = [l.split() for l in (ROOT / "cells" / CELL / "spec.tcl").read_text().splitlines()]
    peer = next(w[1] for w in words if w[:1] == ["kit_peer"])
    out = RUN / "views" / "kit" / peer
    shutil.rmtree(out, ignore_errors=True)
    setro("views", "-kit", peer, "-outdir", out)
    return out / f"{peer}.pex.spice"


@pytest.fixture(scope="session")
def block_run():
    """The block (block/) run once per session: `make -C block clean`, then the
    steps flow, spec, sta, drc and lvs, each as its own make call so every gate
    can be judged. DLY_CELL from the environment picks the chain cell
    (default: the Makefile's). Returns dict step -> CompletedProcess, plus
    "cell", "work" (the flow's WORK_HOME) and "seconds" per step."""
    import time
    env = dict(os.environ)
    env.setdefault("NUM_CORES", "2")
    cell = subprocess.run(["make", "-s", "-C", str(ROOT / "block"), "print-DLY_CELL"], env=env,
                          capture_output=True, text=True).stdout.strip() or "setro_dly2_1"
    out = {"cell": cell, "work": ROOT / "run" / "block", "seconds": {}}
    subprocess.run(["make", "-C", str(ROOT / "block"), "clean"], env=env, capture_output=True, text=True)
    for step in ("flow", "spec", "sta", "drc", "lvs"):
        t0 = time.monotonic()
        out[step] = subprocess.run(["make", "-C", str(ROOT / "block"), step], env=env,
                                   capture_output=True, text=True)
        out["seconds"][step] = time.monotonic() - t0
        print(f"block: {step} with {cell}: exit {out[step].returncode} in {out['seconds'][step]:.0f} s")
    return out

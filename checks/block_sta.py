#!/usr/bin/env python3
"""Block STA gate: OpenSTA reads our Liberty cleanly and times through the chain.

    python3 checks/block_sta.py [--cell setro_dly2_1] [--work run/block] [--out DIR]
                                [--lib-dir lib]

Runs standalone sta on the routed block (block/sta.tcl): the kit's and our
Liberty per spec corner, 6_final.v, the flow's 6_final.sdc and 6_final.spef,
one scene per corner. Pass (exit 0) only if
  - sta ran to its end and said no "Error" anywhere,
  - nothing was said while our Liberty was read, and no warning anywhere
    names our Liberty files or our cell, here or in the flow's logs
    (yosys and openroad read the same Liberty),
  - at each corner the worst setup (max) and hold (min) paths through the
    chain cells were reported at that corner, pass through the chain cell
    (instance and cell name on the path) and are met.
Exit 1 on any miss, 2 on bad input or no kit ("nokit").
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, GateError, Timer, die, kit_root  # noqa: E402
from block_spec import OUR_CELL, PLATFORM, STANDIN, load_spec  # noqa: E402

TOOL = "block_sta"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib"


def liberty_quiet(log, our_libs, cell):
    """Problems with what sta said about our Liberty."""
    problems = []
    lines = log.splitlines()
    for lib in our_libs:
        try:
            i = lines.index(f"setro-sta: read_liberty begin {lib}")
            j = lines.index(f"setro-sta: read_liberty end {lib}")
        except ValueError:
            problems.append(f"{Path(lib).name} was not read")
            continue
        said = [ln for ln in lines[i + 1:j] if ln.strip()]
        problems += [f"reading {Path(lib).name}: {ln}" for ln in said]
    names = [Path(lib).name for lib in our_libs] + [cell]
    for ln in lines:
        if re.search(r"\b(warning|error)\b", ln, re.I) and any(n in ln for n in names) \
                and not any(ln in p for p in problems):
            problems.append(f"sta: {ln}")
    return problems


def flow_quiet(log_dir, our_libs, cell):
    """Warnings and errors of the flow's logs that name our Liberty or cell."""
    # the cell name as a word, not as a folder of the flow (the flow variant)
    names = re.compile("|".join([re.escape(Path(lib).name) for lib in our_libs]
                                + [rf"(?<![/\w]){re.escape(cell)}(?![/\w])"]))
    seen = []
    for log in sorted(Path(log_dir).glob("*.log")):
        for ln in log.read_text(errors="replace").splitlines():
            if re.search(r"\b(warning|error)\b", ln, re.I) and names.search(ln) and ln not in seen:
                seen.append(ln)
                yield f"flow {log.stem}: {ln.strip()}"


def path_blocks(report):
    """The path reports of a report_checks file, split at Startpoint."""
    return [b for b in re.split(r"(?m)^(?=Startpoint:)", report) if b.startswith("Startpoint:")]


def judge_corner(rpt, corner, cell):
    problems = []
    if not rpt.is_file():
        return [f"{corner}: no report {rpt.name}"]
    blocks = path_blocks(rpt.read_text())
    for delay in ("max", "min"):
        b = [x for x in blocks if re.search(rf"^Path Type: {delay}\s*$", x, re.M)]
        if len(b) != 1:
            problems.append(f"{corner}: {len(b)} {delay} paths through the chain (want 1)")
            continue
        b = b[0]
        m = re.search(r"^Corner: (\S+)", b, re.M)
        if not m or m[1] != corner:
            problems.append(f"{corner}: {delay} path reported at corner {m[1] if m else '?'}")
        hops = re.findall(rf"^\s.*\s(\S+)/\S+ \({re.escape(cell)}\)\s*$", b, re.M)
        if not hops:
            problems.append(f"{corner}: {delay} path has no {cell} instance")
        if not re.search(r"slack \(MET\)", b):
            problems.append(f"{corner}: {delay} path not met")
        else:
            slack = re.search(r"(-?[0-9.]+)\s+slack", b)[1]
            insts = sorted(set(hops))
            print(f"{TOOL}: {corner} {delay}: path through {len(insts)} {cell} instance(s) "
                  f"({', '.join(insts)}), slack {slack} ns (MET)")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spec", default=str(ROOT / "block" / "spec.tcl"))
    ap.add_argument("--cell", default=OUR_CELL, choices=[OUR_CELL, STANDIN])
    ap.add_argument("--work", default=str(ROOT / "run" / "block"), help="the flow's WORK_HOME")
    ap.add_argument("--out", help="report folder (default <work>/checks/<cell>/sta), cleared")
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"), help="folder of our Liberty (default lib/)")
    a = ap.parse_args(argv)
    try:
        kit = kit_root()
        spec = load_spec(a.spec)
        work = Path(a.work).resolve()
        results = work / "results" / PLATFORM / spec["design"] / a.cell
        for f in ("6_final.v", "6_final.sdc", "6_final.spef"):
            if not (results / f).is_file():
                raise GateError(f"flow result {results / f} missing: run the block flow first")
        our_libs = []
        if a.cell == OUR_CELL:
            for corner, cs in sorted(spec["corners"].items()):
                lib = Path(a.lib_dir).resolve() / cs.get("liberty", {}).get("cell", "?")
                if not lib.is_file():
                    raise GateError(f"our Liberty {lib} for corner {corner} missing")
                our_libs.append(str(lib))
        if shutil.which("sta") is None:
            raise GateError("OpenSTA (sta) is not on PATH")
    except GateError as e:
        die(TOOL, str(e))

    out = (Path(a.out) if a.out else work / "checks" / a.cell / "sta").resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    env = dict(os.environ, SETRO_BLOCK_SPEC=str(Path(a.spec).resolve()), SETRO_RESULTS=str(results),
               SETRO_DLY_CELL=a.cell, SETRO_STA_OUT=str(out), SETRO_KIT_LIB=str(kit / KIT_LIB),
               SETRO_CELL_LIB=str(Path(a.lib_dir).resolve()))
    t = Timer()
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "sta.tcl")],
                       env=env, cwd=out, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (out / "sta.log").write_text(log)
    print(f"{TOOL}: sta on {spec['design']} with {a.cell} done in {t} (exit {r.returncode}); "
          f"reports in {out}")

    problems = []
    if r.returncode != 0 or "setro-sta: done" not in log:
        problems.append(f"sta did not finish (exit {r.returncode}, see sta.log)")
    problems += [f"sta: {ln}" for ln in log.splitlines() if re.search(r"\berror\b", ln, re.I)]
    problems += liberty_quiet(log, our_libs, a.cell)
    if our_libs:
        problems += list(flow_quiet(work / "logs" / PLATFORM / spec["design"] / a.cell, our_libs, a.cell))
    for corner in sorted(spec["corners"]):
        problems += judge_corner(out / f"sta_{corner}.rpt", corner, a.cell)
    for p in problems:
        print(f"{TOOL}: FAIL: {p}")
    if problems:
        return 1
    print(f"{TOOL}: PASS: {', '.join(sorted(spec['corners']))}: paths through {a.cell} met; "
          + ("our Liberty read without a word" if our_libs else "stand-in (kit Liberty only)"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""reports/CELL.md: current against a fresh run of its bench (our views and the
kit peer extracted again into the test run folder), ours in line with our
Liberty, the kit Liberty column equal to the kit Liberty's first point, the kit
column the extracted peer and not the kit's unextracted netlist; damaged
copies must fail."""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CELL, ROOT, RUN

sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "checks"))
import libcompare  # noqa: E402
import report  # noqa: E402

REPORT = ROOT / "reports" / f"{CELL}.md"
LIBS = {"typ": ROOT / "lib" / "setro_typ_1p20V_27C.lib", "slow": ROOT / "lib" / "setro_slow_1p08V_125C.lib"}
PEER, PEER_PINS = report.spec(CELL)


def stale(committed, fresh, dpa_c=None, dpa_f=None):
    """Values of the committed report off the fresh run: ours and the extracted
    kit cell by more than 1 % (0.5 ps for times); the kit Liberty column and the
    area at all (both are read, not simulated); delay per area by more than 1 %."""
    miss = []
    for key, new in fresh.items():
        if key not in committed:
            miss.append(f"{key}: missing")
            continue
        old = committed[key]
        for who, a, b in (("ours", old[0], new[0]), ("kit extracted", old[1], new[1])):
            tol = 0.0 if key[0] == "area_um2" else max(0.01 * abs(b), 0.5 if key[0].endswith("_ps") else 0.0)
            if abs(a - b) > tol:
                miss.append(f"{key} {who}: report {a}, bench {b:.4g}")
        if old[2] != new[2]:
            miss.append(f"{key} kit Liberty: report {old[2]}, Liberty {new[2]}")
    for corner, b in (dpa_f or {}).items():
        a = (dpa_c or {}).get(corner)
        if a is None or abs(a - b) > 0.01 * abs(b):
            miss.append(f"delay per area {corner}: report {a}, bench {b:.4g}")
    return miss


def first(lib, cell, pin, group, related):
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            for p in g.groups:
                if p.kind == "pin" and p.args == [pin]:
                    for t in p.groups:
                        if related is None or t.attr("related_pin") == [related]:
                            for tab in t.groups:
                                if tab.kind == group:
                                    return tab
    raise KeyError(group)


def first_value(lib, group, cell=CELL, pin="Y", related=None):
    return libcompare._numbers(first(lib, cell, pin, group, related).attr("values"))[0]


def leak(lib, when, cell=CELL):
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            for lp in g.groups:
                if lp.kind == "leakage_power" and lp.attr("when") == [when]:
                    return float(lp.attr("value")[0])
    raise KeyError(when)


def against_liberty(vals):
    """The report's figures for our cell against the Liberty (ns, pJ, pW units)."""
    miss = []
    for corner, path in LIBS.items():
        lib = libcompare.read(path)
        vdd = report.CORNERS[corner][1]
        checks = [
            ("delay_rise_ps", first_value(lib, "cell_rise") * 1e3, 0.02, 2.0),
            ("delay_fall_ps", first_value(lib, "cell_fall") * 1e3, 0.02, 2.0),
            ("slew_rise_ps", first_value(lib, "rise_transition") * 1e3, 0.05, 2.0),
            ("slew_fall_ps", first_value(lib, "fall_transition") * 1e3, 0.05, 2.0),
            # total supply energy = internal + C*V^2 (rise only) + leakage over the phase
            ("energy_rise_fJ", first_value(lib, "rise_power") * 1e3 + report.LOAD * vdd ** 2 * 1e15
             + leak(lib, "A") * report.PHASE * 1e3, 0.10, 0.0),
            ("energy_fall_fJ", first_value(lib, "fall_power") * 1e3 + leak(lib, "!A") * report.PHASE * 1e3, 0.10, 0.0),
            ("leak_a0_pW", leak(lib, "!A"), 0.10, 0.0),
            ("leak_a1_pW", leak(lib, "A"), 0.10, 0.0),
        ]
        for key, want, rel, absol in checks:
            got = vals[(key, corner)][0]
            if abs(got - want) > max(rel * abs(want), absol):
                miss.append(f"{key} {corner}: report {got}, Liberty {want:.4g}")
    return miss


def kit_liberty_misses(vals, kit):
    """The report's kit Liberty column against the kit Liberty files, read
    whole by checks/libcompare (the report cuts the cell out with its own code)."""
    miss = []
    a, y = PEER_PINS["A"], PEER_PINS["Y"]
    for corner, rel in report.KIT_LIBS.items():
        lib = libcompare.read(kit / rel)
        want = {}
        for key, group in (("delay_rise_ps", "cell_rise"), ("delay_fall_ps", "cell_fall"),
                           ("slew_rise_ps", "rise_transition"), ("slew_fall_ps", "fall_transition")):
            tab = first(lib, PEER, y, group, a)
            assert libcompare._numbers(tab.attr("index_1"))[0] == 0.0186   # 18.6 ps
            assert libcompare._numbers(tab.attr("index_2"))[0] == 0.001    # 1 fF
            want[key] = libcompare._numbers(tab.attr("values"))[0] * 1e3
        want["leak_a0_pW"] = leak(lib, f"!{a}&!{y}", PEER)
        want["leak_a1_pW"] = leak(lib, f"{a}&{y}", PEER)
        for key, _, _ in report.ROWS:
            got = vals[(key, corner)][2]
            if key in want and (got is None or abs(got - want[key]) > 0.005):
                miss.append(f"{key} {corner}: report {got}, kit Liberty {want[key]:.4f}")
            if key not in want and got is not None:
                miss.append(f"{key} {corner}: report {got}, kit Liberty has no such figure")
    return miss


@pytest.fixture(scope="module")
def fresh(pex, peer_pex):
    """The bench run again on this session's views of our cell and of the kit peer."""
    d = RUN / "report_fresh"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    out = d / "r.md"
    p = subprocess.run([sys.executable, str(ROOT / "scripts" / "report.py"), CELL, "--out", str(out),
                        "--rundir", str(d / "run"), "--json", str(d / "r.json"),
                        "--netlist", str(pex), "--peer-netlist", str(peer_pex)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    text = out.read_text()
    return report.parse(text), report.parse_dpa(text), json.loads((d / "r.json").read_text())


def test_report_is_current(fresh):
    text = REPORT.read_text()
    committed = report.parse(text)
    assert len(committed) == len(report.ROWS) * len(report.CORNERS) + 1
    miss = stale(committed, fresh[0], report.parse_dpa(text), fresh[1])
    assert not miss, "\n".join(miss) + f"\nrun `make reports` (report of {CELL})"
    assert f"![layout]({CELL}.png)" in text and (ROOT / "reports" / f"{CELL}.png").stat().st_size > 10000


def test_report_names_its_sources():
    """Where each column comes from, in paths that hold on any machine."""
    text = REPORT.read_text()
    for want in (f"`build/views/{CELL}/{CELL}.pex.spice`", f"`build/views/kit/{PEER}/{PEER}.pex.spice`",
                 f"`tclsh setro.tcl views -kit {PEER}`", f"`tclsh setro.tcl views {CELL}`",
                 "`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`",
                 "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib",
                 "| figure | corner | ours | kit extracted | ours / kit | kit Liberty |"):
        assert want in text, want
    assert not re.search(r"(^|[\s`(])/(opt|work|tmp|home|usr)/", text), "a machine path in the report"


def test_report_agrees_with_liberty():
    miss = against_liberty(report.parse(REPORT.read_text()))
    assert not miss, miss


def test_kit_liberty_column_is_its_first_point(kit):
    miss = kit_liberty_misses(report.parse(REPORT.read_text()), kit)
    assert not miss, miss


def test_delay_per_area_from_the_rows():
    """The delay per area row is the rows' own figures: ours over the extracted kit cell."""
    text = REPORT.read_text()
    v, dpa = report.parse(text), report.parse_dpa(text)
    a, ka = v[("area_um2", "-")][:2]
    for corner in report.CORNERS:
        o = (v[("delay_rise_ps", corner)][0] + v[("delay_fall_ps", corner)][0]) / 2 / a
        k = (v[("delay_rise_ps", corner)][1] + v[("delay_fall_ps", corner)][1]) / 2 / ka
        assert abs(dpa[corner] - o / k) < 0.002, (corner, dpa[corner], o / k)


@pytest.fixture(scope="module")
def unextracted(kit):
    """The bench on the kit's own spice netlist of the peer (no wiring capacitance)."""
    d = RUN / "report_unextracted"
    shutil.rmtree(d, ignore_errors=True)
    net = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    dut = [("kit", PEER, net, {"A": PEER_PINS["A"], "Y": PEER_PINS["Y"]})]
    return {c: report.run(kit, c, dut, d / c)["kit"] for c in report.CORNERS}


def test_kit_column_is_the_extracted_peer(fresh, unextracted):
    """The committed kit column matches the peer extracted here and not the kit's
    unextracted netlist, whose delays are several % shorter."""
    committed = report.parse(REPORT.read_text())
    for corner in report.CORNERS:
        for key in ("delay_rise_ps", "delay_fall_ps"):
            rep, ext, raw = committed[(key, corner)][1], fresh[0][(key, corner)][1], unextracted[corner][key]
            assert abs(rep - ext) <= max(0.01 * ext, 0.5), (key, corner, rep, ext)
            assert abs(rep - raw) > 0.05 * raw, (key, corner, rep, raw)
            print(f"kit {key} {corner}: report {rep}, extracted here {ext:.2f}, unextracted netlist {raw:.2f}")
    # a report whose kit column is the unextracted netlist is caught
    bad = {k: (v[0], unextracted[k[1]][k[0]], v[2]) if k[1] in unextracted else v for k, v in committed.items()}
    assert stale(bad, fresh[0])
    print("damaged report (kit column from the kit's unextracted netlist): caught")


def damage(vals, key, col, factor):
    bad = dict(vals)
    row = list(vals[key])
    row[col] = row[col] * factor if factor is not None else None
    bad[key] = tuple(row)
    return bad


@pytest.mark.parametrize("key,col,factor,why", [
    (("delay_rise_ps", "typ"), 0, 0.5, "our typ rise delay halved"),
    (("delay_fall_ps", "slow"), 0, 1.03, "our slow fall delay +3 %"),
    (("slew_rise_ps", "typ"), 0, 2.0, "our typ rise slew doubled"),
    (("energy_fall_fJ", "typ"), 0, 2.0, "our typ fall energy doubled"),
    (("leak_a0_pW", "slow"), 0, 2.0, "our slow leakage doubled"),
    (("delay_rise_ps", "typ"), 1, 1.015, "the extracted kit typ rise delay +1.5 %"),
    (("delay_fall_ps", "slow"), 1, 0.985, "the extracted kit slow fall delay -1.5 %"),
    (("energy_rise_fJ", "typ"), 1, 1.02, "the extracted kit typ rise energy +2 %"),
    (("delay_rise_ps", "typ"), 2, 1.001, "the kit Liberty typ rise delay +0.1 %"),
    (("leak_a1_pW", "slow"), 2, 0.999, "the kit Liberty slow leakage -0.1 %"),
    (("slew_fall_ps", "slow"), 2, None, "the kit Liberty slow fall slew left out"),
    (("area_um2", "-"), 1, 1.01, "the kit area +1 %"),
])
def test_damaged_report_fails(fresh, kit, key, col, factor, why):
    vals = report.parse(REPORT.read_text())
    bad = damage(vals, key, col, factor)
    assert stale(bad, fresh[0]), why
    if col == 0 and (factor >= 2 or factor <= 0.5):
        assert against_liberty(bad), why
    if col == 2:
        assert kit_liberty_misses(bad, kit), why
    print(f"damaged report ({why}): caught")


@pytest.mark.parametrize("factor", [1.015, 0.985])
def test_damaged_delay_per_area_fails(fresh, factor):
    text = REPORT.read_text()
    dpa = report.parse_dpa(text)
    bad = {c: v * factor for c, v in dpa.items()}
    assert not stale(report.parse(text), fresh[0], dpa, fresh[1])
    assert stale(report.parse(text), fresh[0], bad, fresh[1])
    print(f"damaged report (delay per area x{factor}): caught")


def test_within_tolerance_passes(fresh):
    """Just inside the limit: 0.5 % (about 1 ps) off the extracted kit delay is no miss."""
    vals = report.parse(REPORT.read_text())
    assert not stale(damage(vals, ("delay_rise_ps", "typ"), 1, 1.005), fresh[0])


def test_swapped_rise_fall_fails(fresh):
    vals = report.parse(REPORT.read_text())
    bad = dict(vals)
    for c in report.CORNERS:
        bad[("slew_rise_ps", c)], bad[("slew_fall_ps", c)] = vals[("slew_fall_ps", c)], vals[("slew_rise_ps", c)]
    assert stale(bad, fresh[0]) and against_liberty(bad)
    print("damaged report (rise and fall slews swapped): caught")


# --- the report refuses netlists that are not what it says ----------------------

def run_report(rundir, *args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "report.py"), CELL, "--out", str(rundir / "r.md"),
                           "--rundir", str(rundir / "run"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def refused(p, *words):
    out = p.stdout + p.stderr
    return p.returncode != 0 and all(w in out for w in words) and "Traceback" not in out


def test_report_without_extracted_peer(rundir, pex):
    p = run_report(rundir, "--netlist", pex, "--peer-netlist", rundir / "none" / f"{PEER}.pex.spice")
    assert refused(p, "no extracted kit peer", f"tclsh setro.tcl views -kit {PEER}"), p.stderr
    assert not (rundir / "r.md").exists()
    print(f"report without the extracted peer: {p.stderr.strip()}")


def test_report_refuses_unextracted_peer(rundir, pex, kit):
    net = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    p = run_report(rundir, "--netlist", pex, "--peer-netlist", net)
    assert refused(p, "not extracted from the kit", f"views -kit {PEER}"), p.stderr
    print("report on the kit's unextracted netlist: refused")


def test_report_refuses_other_layout(rundir, peer_pex):
    from conftest import setro
    setro("views", CELL, "-mag", ROOT / "tests" / "cases" / CELL / "m1space_018.mag", "-outdir", rundir / "other")
    p = run_report(rundir, "--netlist", rundir / "other" / f"{CELL}.pex.spice", "--peer-netlist", peer_pex)
    assert refused(p, "not extracted from the committed", f"tclsh setro.tcl views {CELL}"), p.stderr
    print("report on the views of another layout: refused")


@pytest.mark.parametrize("which", ["ours", "peer"])
def test_report_refuses_hash_one_digit_off(rundir, pex, peer_pex, which):
    src = pex if which == "ours" else peer_pex
    t = src.read_text()
    h = re.search(r"sha256 ([0-9a-f]{64})", t).group(1)
    bad = rundir / src.name
    bad.write_text(t.replace(h, h[:-1] + ("0" if h[-1] != "0" else "1")))
    ours, peer = (bad, peer_pex) if which == "ours" else (pex, bad)
    args = ["--netlist", ours, "--peer-netlist", peer]
    p = run_report(rundir, *args)
    assert refused(p, "not extracted from"), p.stderr
    print(f"report with {which} netlist's layout hash one digit off: refused")


def test_report_nokit(rundir, pex, peer_pex):
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = run_report(rundir, "--netlist", pex, "--peer-netlist", peer_pex, env=env)
    assert refused(p, "nokit"), p.stderr
    assert not (rundir / "r.md").exists()
    shutil.rmtree(rundir / "run", ignore_errors=True)

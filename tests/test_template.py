"""`tclsh setro.tcl template`: template.tcl is what the kit gives, byte for byte.

The tampered copies are made from the committed file in the test's run folder, so
they follow it; each must fail `template -check FILE` with a diff, and the
committed file must stay untouched.
"""
import os
import re

import pytest

from conftest import ROOT, setro

TEMPLATE = ROOT / "template.tcl"


def tamper_value(text, key, new):
    out, n = re.subn(rf"^(set template\({key}\) )\S+", rf"\g<1>{new}", text, count=1, flags=re.M)
    assert n == 1, key
    return out


# name: (what was done, how to do it). One grid step (0.005) on each side of the
# rail width, a line lost, a line gained, a comment count, one stray blank.
TAMPER = {
    "rail_up": ("rail width 0.44 -> 0.445", lambda t: tamper_value(t, "rail_width", "0.445")),
    "rail_down": ("rail width 0.44 -> 0.435", lambda t: tamper_value(t, "rail_width", "0.435")),
    "line_lost": ("metal1_space line deleted",
                  lambda t: re.sub(r"^set template\(metal1_space\).*\n", "", t, flags=re.M)),
    "line_gained": ("extra key appended", lambda t: t + "set template(extra) 1\n"),
    "comment": ("agree count in the rail_width comment one less",
                lambda t: re.sub(r"(rail_width\).*;# )(\d+)",
                                 lambda m: m.group(1) + str(int(m.group(2)) - 1), t, count=1)),
    "blank": ("one trailing space on row_height",
              lambda t: re.sub(r"^(set template\(row_height\).*)$", r"\1 ", t, count=1, flags=re.M)),
}


def test_committed_matches_kit(kit):
    p = setro("template", "-check", check=False)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "matches the kit" in p.stdout
    print("template.tcl regenerated from the kit equals the committed file")


def test_write_out(kit, rundir):
    out = rundir / "template.tcl"
    setro("template", "-out", out)
    assert out.read_bytes() == TEMPLATE.read_bytes()
    assert [f.name for f in rundir.iterdir()] == ["template.tcl"], "temp file left behind"


def test_untouched_copy_passes(kit, rundir):
    copy = rundir / "template.tcl"
    copy.write_bytes(TEMPLATE.read_bytes())
    p = setro("template", "-check", copy, check=False)
    assert p.returncode == 0, p.stdout + p.stderr


@pytest.mark.parametrize("case", TAMPER)
def test_tampered_copy_fails(kit, rundir, case):
    what, damage = TAMPER[case]
    before = TEMPLATE.read_bytes()
    text = before.decode()
    bad = damage(text)
    assert bad != text, f"case {case} did not change the file"
    copy = rundir / "template.tcl"
    copy.write_text(bad)
    p = setro("template", "-check", copy, check=False)
    assert p.returncode != 0, f"{case}: tampered template passed -check"
    assert "differs from the kit" in p.stdout and "is not what the kit gives" in p.stderr
    changed = [l for l in bad.splitlines() if l not in text.splitlines()]
    for line in changed:  # the diff shows the tampered line
        assert line in p.stdout, f"{case}: diff does not show {line!r}"
    assert TEMPLATE.read_bytes() == before and copy.read_text() == bad
    print(f"tampered template ({what}): caught by template -check")


@pytest.mark.parametrize("where", ["unset", "missing", "partial"])
def test_nokit(rundir, where):
    """No kit or a kit without the cell views: nokit, non-zero, nothing written."""
    env = dict(os.environ)
    if where == "unset":
        env.pop("PDK_ROOT", None)
    elif where == "missing":
        env["PDK_ROOT"] = str(rundir / "nope")
    else:  # the files setro::kit looks at, but no tech LEF nor layer table
        kit = rundir / "pdk" / "ihp-sg13g2"
        real = os.environ["PDK_ROOT"] + "/ihp-sg13g2/"
        for f in ("libs.tech/magic/ihp-sg13g2.magicrc", "libs.tech/ngspice/models/cornerMOSlv.lib",
                  "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
                  "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"):
            (kit / f).parent.mkdir(parents=True, exist_ok=True)
            (kit / f).symlink_to(real + f)
        env["PDK_ROOT"] = str(rundir / "pdk")
    out = rundir / "out.tcl"
    out.write_text("keep\n")
    before = TEMPLATE.read_bytes()
    for args in (["template"], ["template", "-out", out], ["template", "-check"]):
        p = setro(*args, check=False, env=env)
        assert p.returncode != 0 and "nokit" in p.stderr, p.stdout + p.stderr
        assert "Traceback" not in p.stderr
    assert TEMPLATE.read_bytes() == before and out.read_text() == "keep\n"
    print(f"kit {where}: template says nokit, nothing overwritten")


@pytest.mark.parametrize("args", [["-check", "no/such/file.tcl"], ["-out"], ["-bogus"]])
def test_bad_input(args):
    p = setro("template", *args, check=False)
    assert p.returncode != 0 and "setro: error: template:" in p.stderr, p.stdout + p.stderr

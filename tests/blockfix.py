"""The saved block reports of tests/fixtures/block/ and the names the tests take from them.

The tests name no cell: the cell, instance and pin a test judges are read from the tool
output itself, and a cell read there must be one under cells/ (cellspec.cells()). Each
look-up fails its test with a message naming the file when the report does not give it.
"""
import functools
import re

from conftest import ROOT
import cellspec  # noqa: E402  (conftest puts checks/ on the path)

FIX = ROOT / "tests" / "fixtures" / "block"
# A pin line of an OpenSTA path report: `... ^ inst/pin (cell)` (either column layout)
HOP = re.compile(r"^\s.*\s[\^v] (\S+)/(\S+) \((\S+)\)\s*$", re.M)


def read(name):
    return (FIX / name).read_text()


@functools.cache
def outputs(cell):
    return tuple(cellspec.outputs(cell))


def a_cell(name, where):
    """name, which a saved report gives as a cell: it must be a cell under cells/."""
    assert name in cellspec.cells(), f"{where} names {name} as a cell: not a cell under cells/ " \
                                     f"({', '.join(cellspec.cells())})"
    return name


def not_a_cell(cell):
    """A made-up cell name derived from cell that is no cell under cells/."""
    made = cell + "x"
    assert made not in cellspec.cells(), f"{made} is a cell under cells/: pick another made-up name"
    return made


def path_block(text, delay, where):
    """The one `Path Type: delay` path of a report_checks text."""
    b = [x for x in re.split(r"(?m)^(?=Startpoint:)", text)
         if x.startswith("Startpoint:") and re.search(rf"^Path Type: {delay}\s*$", x, re.M)]
    assert len(b) == 1, f"{where}: {len(b)} {delay} paths, want 1"
    return b[0]


def our_hops(block):
    """(instance, pin, cell) of each output pin of a cell under cells/ a path passes, in order."""
    ours = cellspec.cells()
    return [(i, p, c) for i, p, c in HOP.findall(block) if c in ours and p in outputs(c)]


def first_hop(text, where, delay="max"):
    """(instance, pin, cell): the first output pin of our cells on the path."""
    hops = our_hops(path_block(text, delay, where))
    assert hops, f"{where}: the {delay} path passes no output pin of a cell under cells/"
    return hops[0]


@functools.cache
def sta_subject():
    """(instance, pin, cell) the saved STA path report is judged on: the first of our cells
    the max path passes, which the min path passes too."""
    text, where = read("sta_path_typ.rpt"), "sta_path_typ.rpt"
    hop = first_hop(text, where)
    assert hop in our_hops(path_block(text, "min", where)), f"{where}: the min path passes no {hop[0]}/{hop[1]}"
    return hop


@functools.cache
def sta_max_only():
    """(instance, pin, cell): the first output pin of our cells the saved max path passes
    whose cell and pin the min path passes at no instance."""
    text, where = read("sta_path_typ.rpt"), "sta_path_typ.rpt"
    on_min = {(p, c) for _, p, c in our_hops(path_block(text, "min", where))}
    only = [h for h in our_hops(path_block(text, "max", where)) if (h[1], h[2]) not in on_min]
    assert only, f"{where}: every cell and pin of the max path is on the min path as well"
    return only[0]


@functools.cache
def probes():
    """{cell: (output inst/pin, input inst/pin)} of the saved query facts' probe lines."""
    out = {}
    for ln in read("query_facts.txt").splitlines():
        w = ln.split()
        if w[:2] == ["fact:", "probe"]:
            assert len(w) == 5, f"query_facts.txt: probe line not of 5 words: {ln}"
            out[a_cell(w[2], "query_facts.txt")] = (w[3], w[4])
    assert out, "query_facts.txt: no probe line"
    return out


def cell_of(inst, where):
    """The cell the saved query facts probe at instance inst."""
    cells = [c for c, (o, i) in probes().items() if o.split("/")[0] == inst]
    assert len(cells) == 1, f"{where}: instance {inst} is probed by {len(cells)} probe lines of query_facts.txt"
    return cells[0]


@functools.cache
def arrival():
    """(cell, held pin, related pin, [instances]) of the saved arrival reports."""
    a = re.findall(r"^pin (\S+)/(\S+)$", read("sta_arrival_typ_A.rpt"), re.M)
    ck = re.findall(r"^pin (\S+)/(\S+)$", read("sta_arrival_typ_CK.rpt"), re.M)
    assert len(a) >= 2 and len({p for _, p in a}) == 1, \
        f"sta_arrival_typ_A.rpt: pins {a}: want one pin at 2 or more instances"
    assert [i for i, _ in ck] == [i for i, _ in a] and len({p for _, p in ck}) == 1, \
        f"sta_arrival_typ_CK.rpt: pins {ck}: want one pin at the instances of sta_arrival_typ_A.rpt"
    cell = cell_of(a[0][0], "sta_arrival_typ_A.rpt")
    return cell, a[0][1], ck[0][1], [i for i, _ in a]


@functools.cache
def probe_hop():
    """(instance, pin, cell): the first output pin of our cells on the saved derated path
    that is the output of that cell's probe in the saved query facts."""
    text, where = read("path_derated_typ_max.rpt"), "path_derated_typ_max.rpt"
    hops = [h for h in our_hops(path_block(text, "max", where)) if probes().get(h[2], ("",))[0] == f"{h[0]}/{h[1]}"]
    assert hops, f"{where}: the max path passes no probe output of query_facts.txt"
    return hops[0]

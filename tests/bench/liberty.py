"""Small Liberty reader/writer for the independent bench (no code shared with tcl/char.tcl).

Reads the whole file into a tree of Group objects; Group.write() prints a tree
back (used by the tests to make damaged copies). Tables are looked up only at
their own index points or by plain bilinear interpolation.
"""
import re

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind = kind          # e.g. "cell", "pin", "timing"
        self.args = args          # list of strings, quotes stripped
        self.items = []           # ("attr", name, value) | ("cattr", name, args) | ("group", Group)

    # --- access -----------------------------------------------------------
    def attr(self, name, default=None):
        for it in self.items:
            if it[0] == "attr" and it[1] == name:
                return it[2]
        return default

    def set_attr(self, name, value):
        for i, it in enumerate(self.items):
            if it[0] == "attr" and it[1] == name:
                self.items[i] = ("attr", name, value)
                return
        raise LibertyError(f"{self.kind}({','.join(self.args)}) has no attribute {name}")

    def cattr(self, name):
        for it in self.items:
            if it[0] == "cattr" and it[1] == name:
                return it[2]
        return None

    def set_cattr(self, name, args):
        for i, it in enumerate(self.items):
            if it[0] == "cattr" and it[1] == name:
                self.items[i] = ("cattr", name, args)
                return
        raise LibertyError(f"{self.kind} has no complex attribute {name}")

    def groups(self, kind=None):
        return [it[1] for it in self.items
                if it[0] == "group" and (kind is None or it[1].kind == kind)]

    def group(self, kind, name=None):
        for g in self.groups(kind):
            if name is None or (g.args and g.args[0] == name):
                return g
        return None

    # --- output -----------------------------------------------------------
    def write(self, indent=0):
        pad = "  " * indent
        out = [f"{pad}{self.kind} ({', '.join(_q(a) for a in self.args)}) {{"]
        for it in self.items:
            if it[0] == "attr":
                out.append(f"{pad}  {it[1]} : {_qv(it[2])};")
            elif it[0] == "cattr":
                out.append(f"{pad}  {it[1]} ({', '.join(_q(a) for a in it[2])});")
            else:
                out.append(it[1].write(indent + 1))
        out.append(f"{pad}}}")
        return "\n".join(out)


def _q(a):
    return a if re.fullmatch(r"[-+\w.]+", a) else f'"{a}"'


def _qv(v):
    return v if re.fullmatch(r"[-+\w.]+", v) else f'"{v}"'


def _strip(tok):
    return tok[1:-1] if tok.startswith('"') else tok


def parse(text):
    """Parse Liberty text; returns the top group (library)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    toks = _TOKEN.findall(text)
    pos = 0

    def need(t):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != t:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibertyError(f"expected '{t}', got '{got}' (token {pos})")
        pos += 1

    def body(g):
        nonlocal pos
        while True:
            if pos >= len(toks):
                raise LibertyError(f"unclosed group {g.kind}")
            if toks[pos] == "}":
                pos += 1
                return
            if toks[pos] == ";":
                pos += 1
                continue
            name = toks[pos]
            pos += 1
            if pos < len(toks) and toks[pos] == ":":
                pos += 1
                val = []
                while pos < len(toks) and toks[pos] not in (";", "}"):
                    val.append(_strip(toks[pos]))
                    pos += 1
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                g.items.append(("attr", name, " ".join(val)))
            elif pos < len(toks) and toks[pos] == "(":
                pos += 1
                args = []
                while pos < len(toks) and toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_strip(toks[pos]))
                    pos += 1
                need(")")
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    body(sub)
                    g.items.append(("group", sub))
                else:
                    g.items.append(("cattr", name, args))
            else:
                raise LibertyError(f"bad statement at '{name}'")

    if len(toks) < 4:
        raise LibertyError("not a Liberty file (empty)")
    kind = toks[0]
    pos = 1
    need("(")
    args = []
    while pos < len(toks) and toks[pos] != ")":
        if toks[pos] != ",":
            args.append(_strip(toks[pos]))
        pos += 1
    need(")")
    need("{")
    top = Group(kind, args)
    body(top)
    if kind != "library":
        raise LibertyError(f"top group is '{kind}', not 'library'")
    return top


def read(path):
    with open(path) as f:
        return parse(f.read())


def write(top, path):
    with open(path, "w") as f:
        f.write(top.write() + "\n")


# --- tables -----------------------------------------------------------------
def floats(args):
    out = []
    for a in args:
        out += [float(x) for x in a.replace(",", " ").split()]
    return out


class Table:
    """A 1-D or 2-D table with named axes (Liberty variable_1/variable_2).

    template: the template name the table gives; own[k]: the table's own
    index_(k+1) or None where it inherits the template's; tmpl[k]: the
    template's index_(k+1) or None; index[k]: what applies."""

    def __init__(self, group, templates):
        self.group = group
        self.template = group.args[0] if group.args else None
        tmpl = templates.get(self.template) if self.template else None
        self.vars, self.index, self.own, self.tmpl = [], [], [], []
        for k in (1, 2, 3):
            own = group.cattr(f"index_{k}")
            ti = tmpl.cattr(f"index_{k}") if tmpl is not None else None
            var = tmpl.attr(f"variable_{k}") if tmpl is not None else None
            if own is None and ti is None:
                break
            self.vars.append(var)
            self.own.append(floats(own) if own is not None else None)
            self.tmpl.append(floats(ti) if ti is not None else None)
            self.index.append(self.own[-1] if own is not None else self.tmpl[-1])
        rows = group.cattr("values")
        if rows is None:
            raise LibertyError(f"{group.kind} table has no values")
        self.rows = [floats([r]) for r in rows]
        if len(self.index) == 2:
            if len(self.rows) != len(self.index[0]) or any(len(r) != len(self.index[1]) for r in self.rows):
                raise LibertyError(f"{group.kind}: values do not match index sizes")
        elif len(self.index) == 1:
            self.rows = [floats(rows)]
            if len(self.rows[0]) != len(self.index[0]):
                raise LibertyError(f"{group.kind}: values do not match index_1")
        elif len(self.index) == 0:
            self.rows = [floats(rows)]

    def axis(self, var):
        return self.vars.index(var) if var in self.vars else None

    def lookup(self, **kw):
        """Value at input_net_transition=..., total_output_net_capacitance=...;
        bilinear between index points, exact on them, clamped-linear outside."""
        if not self.index:
            return self.rows[0][0]
        xs = [kw[v] for v in self.vars]
        if len(xs) == 1:
            return _interp1(self.index[0], self.rows[0], xs[0])
        col = [_interp1(self.index[1], r, xs[1]) for r in self.rows]
        return _interp1(self.index[0], col, xs[0])

    def _rewrite(self):
        self.group.set_cattr("values", [", ".join(repr(x) for x in r) for r in self.rows])

    def set(self, i, j, v):
        """Set row i, column j (rewrites the values attribute)."""
        self.rows[i][j] = v
        self._rewrite()

    def scale(self, f):
        self.rows = [[x * f for x in r] for r in self.rows]
        self._rewrite()


def _interp1(xs, ys, x):
    if len(xs) == 1:
        return ys[0]
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    t = (x - xs[k]) / (xs[k + 1] - xs[k])
    return ys[k] + t * (ys[k + 1] - ys[k])


def templates(lib):
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.groups(kind):
            out[g.args[0]] = g
    return out


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit(text, base):
    """'1ns' -> 1e-9 for base 's'; '1pW' -> 1e-12 for base 'W'."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnumk]?)" + base + r"\s*", text)
    if not m:
        raise LibertyError(f"cannot read unit '{text}' (base {base})")
    return float(m.group(1) or 1) * _SI[m.group(2)]


def cap_unit(lib):
    a = lib.cattr("capacitive_load_unit")
    if not a or len(a) != 2:
        raise LibertyError("library has no capacitive_load_unit")
    u = a[1].lower()
    if not u.endswith("f") or u[:-1] not in _SI:
        raise LibertyError(f"cannot read capacitive_load_unit {a}")
    return float(a[0]) * _SI[u[:-1]]


# --- Boolean expressions (pin function, when) ---------------------------------
# Liberty operators: postfix ' and prefix ! invert, ^ xor, & * or a space and,
# | + or; inversion binds tightest, then xor, and, or; 0 and 1 are constants.
_BTOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'^&*|+()])")


def boolean(expr):
    """Compile a Liberty Boolean expression; returns (names, f) with f(dict) -> 0/1."""
    toks, pos, text = [], 0, expr.strip()
    while pos < len(text):
        m = _BTOK.match(text, pos)
        if not m:
            raise LibertyError(f"cannot read '{text[pos:]}' in expression '{expr}'")
        toks.append(m.group(1))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    if not toks:
        raise LibertyError("empty expression")
    names = []
    k = 0

    def peek():
        return toks[k] if k < len(toks) else None

    def take():
        nonlocal k
        k += 1
        return toks[k - 1]

    def atom():
        t = take() if peek() is not None else None
        if t == "(":
            f = orx()
            if peek() != ")":
                raise LibertyError(f"unbalanced parentheses in '{expr}'")
            take()
        elif t == "!":
            g = atom()
            return lambda v: 1 - g(v)
        elif t in ("0", "1"):
            f = (lambda c: lambda v: c)(int(t))
        elif t is not None and re.fullmatch(r"[A-Za-z_]\S*", t):
            if t not in names:
                names.append(t)
            f = (lambda n: lambda v: _bit(v, n, expr))(t)
        else:
            raise LibertyError(f"unexpected '{t or 'end'}' in expression '{expr}'")
        while peek() == "'":
            take()
            f = (lambda g: lambda v: 1 - g(v))(f)
        return f

    def xor():
        f = atom()
        while peek() == "^":
            take()
            f = (lambda a, b: lambda v: a(v) ^ b(v))(f, atom())
        return f

    def andx():
        f = xor()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            f = (lambda a, b: lambda v: a(v) & b(v))(f, xor())
        return f

    def orx():
        f = andx()
        while peek() in ("|", "+"):
            take()
            f = (lambda a, b: lambda v: a(v) | b(v))(f, andx())
        return f

    f = orx()
    if k != len(toks):
        raise LibertyError(f"unexpected '{toks[k]}' in expression '{expr}'")
    return names, f


def _bit(values, name, expr):
    if name not in values:
        raise LibertyError(f"unknown name '{name}' in '{expr}'")
    return 1 if values[name] else 0


def eval_when(expr, values):
    """Boolean Liberty expression (function or when) on a dict name -> 0/1."""
    return bool(boolean(expr)[1](values))

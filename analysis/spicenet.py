"""A small SPICE netlist walker: subcircuits, leaf devices, gates on a net, resistor sizes."""

import re
from collections import namedtuple

GLOBAL_NETS = ("0", "gnd")

Subckt = namedtuple("Subckt", "name ports params elements line")
Leaf = namedtuple("Leaf", "path cell nodes params")

_BLANK_EQ = re.compile(r"\s*=\s*")
_WIDTH_SUFFIX = re.compile(r"_(\d+)p(\d+)$")
_IDENT = re.compile(r"^[a-z_][a-z0-9_]*$")
_SKIPPED_IN_SUBCKT = (".param", ".model")


class NetlistError(ValueError):
    """A netlist that can't be read, or a walk that can't be made."""


def _strip_comment(line):
    """The line without its `$` or `;` comment."""
    cut = line.find(";")
    if cut >= 0:
        line = line[:cut]
    for m in re.finditer(r"\$", line):
        if m.start() == 0 or line[m.start() - 1].isspace():
            return line[:m.start()]
    return line


def _logical_lines(text):
    """(first line number, joined text) for each statement, continuation lines joined."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        body = raw.strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            rest = _strip_comment(body[1:]).strip()
            if not out:
                raise NetlistError(f"line {number}: continuation line with nothing before it")
            if rest:
                out[-1][1] = out[-1][1] + " " + rest
            continue
        body = _strip_comment(body).strip()
        if body:
            out.append([number, body])
    return [(n, s.lower()) for n, s in out]     # as ngspice does


def _tokens(statement, number):
    """Blank-separated tokens; a `{}`, `''` or `()` group stays whole; `k = v` becomes `k=v`."""
    text = _BLANK_EQ.sub("=", statement)
    tokens, cur, depth, quote = [], [], 0, False
    for ch in text:
        if ch == "'":
            quote = not quote
        elif not quote and ch in "{(":
            depth += 1
        elif not quote and ch in "})":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"line {number}: unbalanced bracket")
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                tokens.append("".join(cur))
                cur = []
        else:
            cur.append(ch)
    if depth or quote:
        raise NetlistError(f"line {number}: unclosed bracket or quote")
    if cur:
        tokens.append("".join(cur))
    return tokens


def _is_param(token):
    """A `k=v` token: an `=` outside any bracket, after a name."""
    head = token.split("=", 1)[0]
    return "=" in token and bool(head) and not any(c in head for c in "{('")


def _split(tokens, number, name):
    """Positional tokens and the params dict; a positional token after a param raises."""
    positional, params = [], {}
    for tok in tokens:
        if tok == "params:":
            continue
        if _is_param(tok):
            key, value = tok.split("=", 1)
            if not value:
                raise NetlistError(f"line {number}: {name}: parameter {key} has no value")
            params[key] = value
        elif params:
            raise NetlistError(f"line {number}: {name}: '{tok}' after a parameter")
        else:
            positional.append(tok)
    return positional, params


def _element(tokens, number):
    """(name, nodes, cell_or_model, params) of an X, M, R or C line."""
    name = tokens[0]
    positional, params = _split(tokens[1:], number, name)
    kind = name[0]
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"line {number}: {name}: X line needs nodes and a cell, "
                               f"has {len(positional)} token(s) after the name")
        return name, positional[:-1], positional[-1], params
    if kind == "m":
        if len(positional) < 5:
            raise NetlistError(f"line {number}: {name}: M line needs d g s b and a model, "
                               f"has {len(positional)} token(s) after the name")
        if len(positional) > 5:
            raise NetlistError(f"line {number}: {name}: M line has {len(positional)} tokens "
                               "before its parameters; 5 are read (d g s b model)")
        return name, positional[:4], positional[4], params
    if kind in "rc":
        if len(positional) < 2:
            raise NetlistError(f"line {number}: {name}: needs two nodes")
        rest = positional[2:]
        if len(rest) > 2:
            raise NetlistError(f"line {number}: {name}: {len(rest)} tokens after the nodes; "
                               "at most a value and a model are read")
        model = ""
        for tok in rest:
            if tok[0].isdigit() or tok[0] in ".+-{'":
                if "value" in params:
                    raise NetlistError(f"line {number}: {name}: two values")
                params["value"] = tok
            elif model:
                raise NetlistError(f"line {number}: {name}: two models")
            else:
                model = tok
        if not rest and not params:
            raise NetlistError(f"line {number}: {name}: no value, model or parameter")
        return name, positional[:2], model, params
    raise NetlistError(f"line {number}: {name}: element kind '{kind}' is not read here "
                       "(only X, M, R, C)")


class Netlist(dict):
    """The subckts by lower-case name; `.globals` holds the `.global` nets."""

    def __init__(self):
        super().__init__()
        self.globals = set(GLOBAL_NETS)


# No .include or .lib is followed and the first line is not a title, so pass a library or a
# netlist, not a deck.
def parse(text):
    """A dict of subckts by lower-case name, each with .ports, .params and .elements."""
    result = Netlist()
    current = None
    for number, statement in _logical_lines(text):
        head = statement.split()[0]
        if current is None and not head.startswith("."):
            continue        # no walk reaches it
        tokens = _tokens(statement, number)
        head = tokens[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside subckt {current.name} "
                                   f"(line {current.line}): nested or missing .ends")
            if len(tokens) < 2 or _is_param(tokens[1]):
                raise NetlistError(f"line {number}: .subckt with no name")
            name = tokens[1]
            if name in result:
                raise NetlistError(f"line {number}: subckt {name} defined twice "
                                   f"(first at line {result[name].line})")
            ports, params = _split(tokens[2:], number, name)
            current = Subckt(name, ports, params, [], number)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise NetlistError(f"line {number}: .ends {tokens[1]} closes subckt "
                                   f"{current.name}")
            result[current.name] = current
            current = None
        elif head == ".global":
            result.globals.update(tokens[1:])
        elif head.startswith("."):
            if current is not None and head not in _SKIPPED_IN_SUBCKT:
                raise NetlistError(f"line {number}: {head} inside subckt {current.name} "
                                   f"(line {current.line}): missing .ends?")
        else:
            element = _element(tokens, number)
            if any(e[0] == element[0] for e in current.elements):
                raise NetlistError(f"line {number}: {element[0]} twice in subckt {current.name}")
            current.elements.append(element)
    if current is not None:
        raise NetlistError(f"subckt {current.name} (line {current.line}) has no .ends")
    return result


def _bare(value):
    """The value without one pair of `{}` or `''` round it."""
    if len(value) >= 2 and value[0] + value[-1] in ("{}", "''"):
        return value[1:-1].strip()
    return value


def _resolve(params, scope):
    """Params with each value that is exactly a name in scope replaced by its value."""
    out = {}
    for key, value in params.items():
        bare = _bare(value)
        out[key] = scope[bare] if _IDENT.match(bare) and bare in scope else value
    return out


def leaves(subckts, top):
    """The leaf devices under subckt `top`, depth first, in the order of the text."""
    top = top.lower()
    if top not in subckts:
        raise NetlistError(f"top cell {top} is not defined")
    global_nets = getattr(subckts, "globals", set(GLOBAL_NETS))
    found = []

    def walk(cell, prefix, netmap, scope, stack):
        sub = subckts[cell]
        for name, nodes, target, params in sub.elements:
            path = prefix + name
            here = [n if n in global_nets else netmap.get(n, prefix + n) for n in nodes]
            values = _resolve(params, scope)
            if name[0] == "x" and target in subckts:
                child = subckts[target]
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{path}: {len(nodes)} nodes on an instance of "
                                       f"{target}, which has {len(child.ports)} ports")
                if target in stack:
                    raise NetlistError(f"{path}: {target} instantiates itself")
                inner = dict(child.params)
                inner.update(values)
                walk(target, path + ".", dict(zip(child.ports, here)), inner,
                     stack + (target,))
            else:
                # also a cell the text does not define: a kit device, or an include that is missing
                found.append(Leaf(path, target, here, values))

    walk(top, "", {p: p for p in subckts[top].ports}, dict(subckts[top].params), (top,))
    return found


def _is_mos(leaf):
    kind = leaf.path.rsplit(".", 1)[-1][0]
    return kind == "m" or (kind == "x" and "fet" in leaf.cell)


def gates_on(leaf_list, net):
    """MOS leaves whose gate (second node) is `net` or a piece of it, `net__*`."""
    # Magic 8.3.629 extresist also names pieces NET.tN and NET.nN, which are not counted.
    net = net.lower()
    return [leaf for leaf in leaf_list
            if _is_mos(leaf) and len(leaf.nodes) >= 2
            and (leaf.nodes[1] == net or leaf.nodes[1].startswith(net + "__"))]


def _microns(leaf, key, value):
    """A plain number of microns, or NetlistError naming the leaf."""
    try:
        number = float(_bare(value))
    except ValueError:
        raise NetlistError(f"{leaf.path}: {key}={value} is not a plain number") from None
    if not number > 0.0 or number == float("inf"):
        raise NetlistError(f"{leaf.path}: {key}={value} is not a positive size")
    return number


def resistors(leaf_list, prefix="sky130_fd_pr__res_xhigh_po"):
    """(path, width_um, length_um) of each leaf whose cell starts with prefix.

    Width from the cell's suffix (`_0p69` is 0.69 um) or from `w=`; length from `l=`. A missing
    width or length, a value that is not a plain number, or a suffix and a `w=` that differ raise.
    """
    prefix = prefix.lower()
    out = []
    for leaf in leaf_list:
        if not leaf.cell.startswith(prefix):
            continue
        suffix = _WIDTH_SUFFIX.search(leaf.cell[len(prefix):])
        width = float(f"{suffix.group(1)}.{suffix.group(2)}") if suffix else None
        if "w" in leaf.params:
            given = _microns(leaf, "w", leaf.params["w"])
            if width is not None and abs(given - width) > 1e-9 * width:
                raise NetlistError(f"{leaf.path}: w={leaf.params['w']} but the cell "
                                   f"{leaf.cell} is {width:g} um wide")
            width = given
        if width is None and "l" not in leaf.params:
            raise NetlistError(f"{leaf.path}: no width and no length")
        if width is None:
            raise NetlistError(f"{leaf.path}: no width (no _NpM suffix on {leaf.cell}, no w=)")
        if width <= 0.0:
            raise NetlistError(f"{leaf.path}: width {width:g} um")
        if "l" not in leaf.params:
            raise NetlistError(f"{leaf.path}: no length (no l=)")
        out.append((leaf.path, width, _microns(leaf, "l", leaf.params["l"])))
    return out

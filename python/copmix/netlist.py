"""Leaf devices of a subcircuit, with their nets named at its own level."""

# nodes of each primitive element, by its first letter
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4, "q": 3, "v": 2, "i": 2}


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a SPICE text, names in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {fields[1]} inside .subckt {current}")
            current = fields[1]
            cells[current] = ([f for f in fields[2:] if "=" not in f], [])
        elif fields[0] == ".ends":
            if current is None:
                raise ValueError(".ends with no .subckt")
            current = None
        elif current is not None and not fields[0].startswith("."):
            cells[current][1].append(fields)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return cells


def leaves(cells, cell):
    """[(path, nets, model)] of the leaf devices of cell.

    A path joins instance names with '.', as ngspice does.  Nets of cell keep
    their names; a net inside a child is named by the path of the child, so
    Xquad's gp is 'xquad.gp'.  An X line whose model is not among cells (a
    kit device) is a leaf."""
    if cell not in cells:
        raise ValueError(f"no .subckt {cell} in the netlist")
    out = []

    def walk(name, prefix, netmap):
        ports, elements = cells[name]
        for fields in elements:
            element = fields[0]
            kind = element[0]
            if kind == "x":
                nodes = [f for f in fields[1:] if "=" not in f]
                model, nodes = nodes[-1], nodes[:-1]
            elif kind in PRIMITIVE_NODES:
                nodes = fields[1:1 + PRIMITIVE_NODES[kind]]
                model = element[0]
            else:
                raise ValueError(f"element {element} of {name}: unknown kind")
            nets = [n if n == "0" else netmap.get(n, prefix + n) for n in nodes]
            if kind == "x" and model in cells:
                child = cells[model][0]
                if len(child) != len(nets):
                    raise ValueError(f"{prefix}{element}: {len(nets)} nodes, {model} has {len(child)} ports")
                walk(model, prefix + element + ".", dict(zip(child, nets)))
            else:
                out.append((prefix + element, nets, model))

    top = cells[cell][0]
    walk(cell, "", {p: p for p in top})
    return out

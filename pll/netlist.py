"""Transistor counts of a SPICE hierarchy."""

from collections import Counter


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map each subcircuit name to (transistor count, Counter of instantiated subcircuits)."""
    table = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            table[name] = [0, Counter()]
        elif head == ".ends":
            if name is None:
                raise NetlistError(".ends outside a subcircuit")
            name = None
        elif name is not None and head[0] in "nm":
            table[name][0] += 1
        elif name is not None and head[0] == "x":
            target = [w for w in words[1:] if "=" not in w and not w.lower() == "params:"][-1]
            table[name][1][target.lower()] += 1
    if name is not None:
        raise NetlistError(f"subcircuit {name} is never closed")
    return {key: (count, children) for key, (count, children) in table.items()}


def transistors(text, top):
    """Transistors under one instance of `top`, counted through the hierarchy."""
    table = subcircuits(text)

    def count(name, trail):
        if name not in table:
            raise NetlistError(f"subcircuit {name} is not defined")
        if name in trail:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        own, children = table[name]
        return own + sum(number * count(child, trail | {name}) for child, number in children.items())

    return count(top.lower(), frozenset())


def per_cell(text, cells):
    defined = subcircuits(text)
    return {cell: transistors(text, cell) for cell in cells if cell.lower() in defined}


def uses_stand_in(text, top):
    """True when any subcircuit under `top` is a behavioural stand-in."""
    table = subcircuits(text)
    seen, todo = set(), [top.lower()]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        if name.endswith("_stand_in"):
            return True
        todo.extend(table.get(name, (0, Counter()))[1])
    return False


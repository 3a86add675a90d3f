import os
import re

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def defined_subckts(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def inline(path, root, seen=()):
    """Lines of a deck fragment with its .include files read in, paths taken from the root."""
    full = path if os.path.isabs(path) else os.path.join(root, path)
    if full in seen:
        raise ValueError(f"{path} includes itself")
    with open(full) as handle:
        lines = handle.read().splitlines()
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            result.extend(inline(match.group(1).strip("'\""), root, seen + (full,)))
        else:
            result.append(line)
    return result


def drop_subckts(lines, names):
    """Remove the definitions of the named subcircuits, which the supplied netlist holds."""
    result = []
    dropping = False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            dropping = True
            continue
        if dropping:
            if ENDS.match(line):
                dropping = False
            continue
        result.append(line)
    if dropping:
        raise ValueError("a dropped subcircuit has no .ends")
    return result


def compose(deck, root, header, netlist):
    """A runnable deck: the bench deck's body after the run's header and cell netlist.

    The deck's own title line is kept as the title. Its copies of cells that the netlist supplies
    are left out, as is any later copy of the drawn core's schematic.
    """
    with open(netlist) as handle:
        supplied = defined_subckts(handle.read())
    lines = inline(deck, root)
    if not lines:
        raise ValueError(f"{deck} is empty")
    title, body = lines[0], lines[1:]
    body = drop_subckts(body, supplied)
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"

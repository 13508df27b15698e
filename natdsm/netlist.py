"""Flat SPICE netlist reader"""
import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist line that cannot be read"""


def value(text):
    """A SPICE number with its scale suffix, such as 6.95e-15, 12.3f or 1.5meg"""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first physical line number"""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def subcircuit(text, name):
    """Element lines of one subcircuit, with its ports; the whole text if it has no .subckt lines"""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        return [], lines
    inside = None
    ports = None
    body = []
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {inside}")
            inside = words[1]
            if inside == name:
                ports = words[2:]
        elif head == ".ends":
            if inside is None:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            inside = None
        elif inside == name:
            body.append((number, line))
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if inside is not None:
        raise NetlistError(f"subcircuit {inside} has no .ends")
    return ports, body


def element(number, line):
    """Name, nodes and model, and the key=value parameters of an X line"""
    words = line.split()
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text:
                raise NetlistError(f"line {number}: parameter {word!r} is not key=value")
            params[key.lower()] = text
        elif params:
            raise NetlistError(f"line {number}: node {word!r} after the parameters")
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise NetlistError(f"line {number}: {words[0]} has no model")
    return words[0], nodes[:-1], nodes[-1], params


def capacitors(lines):
    """Capacitor elements as (node, node, farads)"""
    out = []
    for number, line in lines:
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise NetlistError(f"line {number}: capacitor {words[0]} has no value")
        out.append((words[1], words[2], value(words[3])))
    return out

"""SPICE subcircuits as ports and instance lines, for the extraction's folding and coupling sums."""
import re
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self):
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return " ".join([self.name, *self.nodes, self.model, params]).rstrip()


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    other: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text, source="netlist"):
    """Every subcircuit of a netlist; x lines become instances, c lines (name, a, b, farads)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            current = Subckt(tokens[1], [token for token in tokens[2:] if "=" not in token])
            subckts[current.name] = current
        elif head.startswith(".ends"):
            current = None
        elif current is None:
            continue
        elif head.startswith("x"):
            fields = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            if len(fields) < 2:
                raise ValueError(f"{source}: instance with no model: {line}")
            current.instances.append(Instance(tokens[0], fields[:-1], fields[-1], params))
        elif head.startswith("c") and len(tokens) >= 4:
            current.capacitors.append((tokens[0], tokens[1], tokens[2], number(tokens[3])))
        else:
            current.other.append(line)
    return subckts


def read(paths):
    subckts = {}
    for path in paths:
        subckts.update(parse(Path(path).read_text(), str(path)))
    return subckts

"""Reader of the SPICE netlists that xschem writes for the cells: subcircuits, their ports and their X and M devices."""

import dataclasses
import pathlib
import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?")
TOKEN = re.compile(r"""(?:[^\s'"{}]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict

    def number(self, key):
        if key not in self.parameters:
            raise NetlistError(f"{self.name} has no parameter {key}")
        return number(self.parameters[key])


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict = dataclasses.field(default_factory=dict)


def number(text):
    """A SPICE number such as 0.35, 12 or 1.5u as a float."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from None
    return parse(text, str(path))


def parse(text, source="netlist"):
    """The subcircuits of a netlist by name."""
    subcircuits = {}
    current = None
    for line_number, line in logical_lines(text, source):
        where = f"{source}:{line_number}"
        if line.startswith("*"):
            # xschem writes a comment, not an error, in place of an instance whose symbol it did not find
            if "IS MISSING" in line:
                raise NetlistError(f"{where}: {line.lstrip('* ')}")
            continue
        tokens = split(line, where)
        command = tokens[0].lower()
        if command == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt {current.name} has no .ends before the next .subckt")
            if len(tokens) < 2 or "=" in tokens[1]:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subcircuit(tokens[1], [token for token in tokens[2:] if "=" not in token])
            if current.name in subcircuits:
                raise NetlistError(f"{where}: subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
        elif command == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            current = None
        elif current is None:
            if command == ".end":
                break
            if not re.match(r"[.a-z]", command):
                raise NetlistError(f"{where}: cannot parse {line!r}")
        elif command[0] in "xm":
            device = parse_device(tokens, where)
            if device.name in current.devices:
                raise NetlistError(f"{where}: device {device.name} appears twice in {current.name}")
            current.devices[device.name] = device
        else:
            raise NetlistError(f"{where}: only X and M devices are read inside a subcircuit, not {line!r}")
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    if not subcircuits:
        raise NetlistError(f"{source}: no .subckt found")
    return subcircuits


def logical_lines(text, source):
    lines = []
    statement = None
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if statement is None:
                raise NetlistError(f"{source}:{line_number}: continuation line follows no statement")
            statement[1] += " " + line[1:].strip()
            continue
        lines.append([line_number, line])
        if not line.startswith("*"):
            statement = lines[-1]
    return lines


def split(line, where):
    """The words of a statement, a quoted or braced expression counting as one."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = TOKEN.findall(line)
    if re.sub(r"\s", "", "".join(tokens)) != re.sub(r"\s", "", line):
        raise NetlistError(f"{where}: unbalanced quotes or braces in {line!r}")
    return tokens


def parse_device(tokens, where):
    positional = [token for token in tokens if "=" not in token]
    pairs = [token.split("=", 1) for token in tokens if "=" in token]
    if any(not key or not value for key, value in pairs) or tokens[:len(positional)] != positional:
        raise NetlistError(f"{where}: cannot parse the parameters of {' '.join(tokens)!r}")
    count = 6 if tokens[0][0].lower() == "m" else None
    if len(positional) < 3 or (count and len(positional) != count):
        raise NetlistError(f"{where}: cannot parse the device line {' '.join(tokens)!r}")
    return Device(positional[0], positional[1:-1], positional[-1], {key.lower(): value for key, value in pairs})

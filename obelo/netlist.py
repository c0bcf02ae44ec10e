"""Reader for the SPICE netlists that xschem writes from our schematics."""

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .device import DeviceSpec

MOS_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MOS_TERMINALS = ("d", "g", "s", "b")
TERMINALS = {"sg13_lv_nmos": MOS_TERMINALS, "sg13_lv_pmos": MOS_TERMINALS, "cap_cmim": ("c0", "c1")}

SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
PARAMETER_NAME = re.compile(r"[a-z_][a-z0-9_]*")
BRACKETS = {"(": ")", "{": "}", "[": "]"}
QUOTES = "'\""


class NetlistError(ValueError):
    def __init__(self, message, path=None, line=None):
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {message}" if path is not None else message)
        self.path = path
        self.line = line


@dataclass
class Instance:
    name: str
    model: str
    nodes: tuple
    terminals: dict
    params: dict
    line: int
    block: str = ""

    @property
    def kind(self):
        return MOS_KINDS.get(self.model)

    @property
    def is_mos(self):
        return self.kind is not None

    def spec(self):
        """The DeviceSpec of a MOS instance, w and l in um."""
        if not self.is_mos:
            raise NetlistError(f"{self.name} is a {self.model}, not a MOS device")
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"{self.name} (line {self.line}) has no {key}")

        multiplier = self.params.get("m", 1.0)
        if multiplier != 1:
            raise NetlistError(f"{self.name} (line {self.line}) has m={multiplier:g}, and the layout draws "
                               "m=1 only. Use ng for fingers or draw the devices apart")
        fingers = self.params.get("ng", 1.0)
        if fingers != int(fingers) or fingers < 1:
            raise NetlistError(f"{self.name} (line {self.line}) has ng={fingers:g}, not a whole number of fingers")

        name = self.name[1:] if self.name[:1] in "xX" else self.name
        return DeviceSpec(kind=self.kind, w=round(self.params["w"] * 1e6, 6), l=round(self.params["l"] * 1e6, 6),
                          fingers=int(fingers), name=name, drain=self.terminals["d"], gate=self.terminals["g"],
                          source=self.terminals["s"], body=self.terminals["b"])


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)

    def by_body(self):
        """MOS instances grouped by body net, bodies and instances in netlist order."""
        groups = {}
        for instance in self.instances:
            if instance.is_mos:
                groups.setdefault(instance.terminals["b"], []).append(instance)
        return groups


@dataclass
class Netlist:
    path: Path
    subcircuits: dict
    globals: list
    top: list

    def subcircuit(self, name):
        for key, subcircuit in self.subcircuits.items():
            if key.lower() == name.lower():
                return subcircuit

        if self.top:
            first = self.top[0]
            raise NetlistError(f"there is no .subckt {name}, and instance {first.name} lies outside any .subckt. "
                               "Netlist the schematic with top_is_subckt set", self.path, first.line)
        known = ", ".join(self.subcircuits) or "none"
        raise NetlistError(f"there is no .subckt {name} (subcircuits: {known})", self.path)

    def flat(self, name):
        """The subcircuit with every instance of another subcircuit of this netlist expanded in its place. An
        expanded device keeps the name of the block that holds it, and takes its instance's name as a prefix of its
        own name and of its inner nets (XSW.XM1, XSW.NET)."""
        top = self.subcircuit(name)
        return Subcircuit(top.name, top.ports, self._expand(top, {}, "", [top.name]))

    def _expand(self, subcircuit, nets, prefix, path):
        found = []
        for instance in subcircuit.instances:
            inner = self._defined(instance.model)
            if inner is None:
                nodes = tuple(nets.get(node, prefix + node) for node in instance.nodes)
                terminals = {key: nets.get(node, prefix + node) for key, node in instance.terminals.items()}
                block = subcircuit.name if prefix else ""
                found.append(Instance(prefix + instance.name, instance.model, nodes, terminals, instance.params,
                                      instance.line, block))
                continue
            if inner.name.lower() in (entry.lower() for entry in path):
                raise NetlistError(f"{instance.name} places {inner.name} inside itself", self.path, instance.line)
            if len(instance.nodes) != len(inner.ports):
                raise NetlistError(f"{instance.name} has {len(instance.nodes)} nodes, and {inner.name} takes "
                                   f"{len(inner.ports)} ({' '.join(inner.ports)})", self.path, instance.line)
            mapping = {port: nets.get(node, prefix + node) for port, node in zip(inner.ports, instance.nodes)}
            found += self._expand(inner, mapping, f"{prefix}{instance.name}.", path + [inner.name])
        return found

    def _defined(self, model):
        for key, subcircuit in self.subcircuits.items():
            if key.lower() == model.lower():
                return subcircuit
        return None


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError("no such netlist", path) from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read the netlist ({error})", path) from None

    statements = _statements(text, path)
    if not statements:
        raise NetlistError("the netlist is empty", path)
    return _parse(statements, path)


def _statements(text, path):
    """Join continuation lines and drop comments, giving (first line number, text) pairs.
    The first line is read as any other, since xschem starts with a comment and an included
    file has no title line."""
    statements = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = _strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue

        # Skip .control blocks, whose commands follow no SPICE syntax.
        directive = line.split()[0].lower()
        if in_control:
            in_control = directive != ".endc"
            continue
        if directive == ".control":
            in_control = True
            continue

        if line.startswith("+"):
            if not statements:
                raise NetlistError("continuation line with nothing to continue", path, number)
            start, previous = statements[-1]
            statements[-1] = (start, f"{previous} {line[1:].strip()}")
        else:
            statements.append((number, line))
        if directive == ".end":
            break
    return statements


def _strip_comment(line):
    """Cut an inline comment, which starts at $ or ; at the line start or after white space."""
    for index, char in enumerate(line):
        if char in "$;" and (index == 0 or line[index - 1].isspace()):
            return line[:index]
    return line


def _parse(statements, path):
    subcircuits = {}
    globals_ = []
    top = []
    current = None
    current_line = None

    for number, text in statements:
        words = text.split()
        directive = words[0].lower()

        if directive == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt inside .subckt {current.name} (line {current_line})", path, number)
            if len(words) < 2:
                raise NetlistError(".subckt without a name", path, number)
            name = words[1]
            if any(key.lower() == name.lower() for key in subcircuits):
                raise NetlistError(f".subckt {name} is defined twice", path, number)
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current, current_line = Subcircuit(name, tuple(ports)), number
            subcircuits[name] = current
            continue

        if directive == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt", path, number)
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise NetlistError(f".ends {words[1]} closes .subckt {current.name} (line {current_line})",
                                   path, number)
            current = None
            continue

        if directive == ".global":
            globals_.extend(net for net in words[1:] if net not in globals_)
            continue

        if directive.startswith("."):
            continue

        instance = _instance(text, number, path)
        owner = current.instances if current is not None else top
        for other in owner:
            if other.name.lower() == instance.name.lower():
                raise NetlistError(f"instance {instance.name} is also defined on line {other.line}", path, number)
        owner.append(instance)

    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends", path, current_line)
    return Netlist(path, subcircuits, globals_, top)


def _instance(text, number, path):
    tokens = _tokens(text, number, path)
    name = tokens[0]
    if not name[0].isalpha() or any(char in name for char in "=()[]{}'\""):
        raise NetlistError(f"cannot read line: {text}", path, number)

    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" not in token:
            if params:
                raise NetlistError(f"cannot read line, '{token}' follows the parameters: {text}", path, number)
            positional.append(token)
            continue
        key, _, value = token.partition("=")
        key = key.lower()
        if not PARAMETER_NAME.fullmatch(key) or not value:
            raise NetlistError(f"cannot read parameter '{token}' of {name}", path, number)
        params[key] = _value(value, f"{key} of {name}", path, number)

    if not positional:
        raise NetlistError(f"{name} has no model", path, number)
    nodes, model = tuple(positional[:-1]), positional[-1].lower()

    mosfet = model in MOS_KINDS or name[0] in "mM"
    expected = TERMINALS.get(model) or (MOS_TERMINALS if mosfet else ())
    if mosfet and len(nodes) < 4:
        raise NetlistError(f"MOSFET {name} has {len(nodes)} nodes, not four (d g s b)", path, number)
    if model in TERMINALS and len(nodes) != len(expected):
        raise NetlistError(f"{name} has {len(nodes)} nodes, and {model} takes {len(expected)} "
                           f"({' '.join(expected)})", path, number)
    terminals = dict(zip(expected, nodes))
    return Instance(name, model, nodes, terminals, params, number)


def _tokens(text, number, path):
    """Split on white space outside brackets and quotes, with spaces around '=' closed up."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, token, stack = [], "", []
    for char in text:
        if stack and stack[-1] in QUOTES:
            if char == stack[-1]:
                stack.pop()
        elif char in QUOTES:
            stack.append(char)
        elif char in BRACKETS:
            stack.append(BRACKETS[char])
        elif char in BRACKETS.values():
            if not stack or stack[-1] != char:
                raise NetlistError(f"unbalanced '{char}': {text}", path, number)
            stack.pop()
        elif char.isspace() and not stack:
            if token:
                tokens.append(token)
            token = ""
            continue
        token += char
    if stack:
        raise NetlistError(f"unclosed '{stack[-1]}': {text}", path, number)
    if token:
        tokens.append(token)
    return tokens


def _value(text, what, path, number):
    """A number with an optional scale suffix (30u, 1.5meg, 7e-6), in SI units."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"cannot read {what} = {text}", path, number)
    mantissa, suffix = match.groups()
    try:
        value = Decimal(mantissa).scaleb(SCALES[suffix.lower()] if suffix else 0)
    except InvalidOperation:
        raise NetlistError(f"cannot read {what} = {text}", path, number) from None
    return float(value)

"""A cell's circuit: cells/CELL.sp, one SPICE subcircuit with a role on every device.

The file is the cell's pre-layout netlist as ngspice reads it, and the input of the layout generator and of
the CDL view. One `.subckt CELL PORTS...`, then one X instance of the kit's subcircuit model per transistor,
terminals drain gate source bulk, sizes as the kit writes them, and an inline `$` comment with the role:

    XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
    XMN7 nT A_T nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=T pair=XMN8

`*` full-line comments and `+` continuation lines are allowed (a continuation's `$` comment joins the
comment of the line it continues, as ngspice strips it per line). ngspice folds case, so two device names
or two nets that differ only in case are refused.

Every fault stops the read with absent_clock.errors.FlowError naming the file and line. A `pair=` is checked
by `check_pairs`, which `read` calls and which the placer calls again to get the rail swap of the nets.
"""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from absent_clock.errors import FlowError

#: The kit's low-voltage MOS subcircuits (libs.tech/ngspice/models), the only devices a cell may use.
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
#: The bulk each device type must tie to.
BULK = {"n": "VSS", "p": "VDD"}
ROLES = ("pulldown", "pullup", "precharge", "foot", "keeper", "latch", "inverter", "stack", "reset")
COMMENT_KEYS = ("role", "rail", "pair")
RAILS = ("T", "F")
_ARTICLE = {"n": "an nmos", "p": "a pmos"}
#: Bound on the pair check's search (one step per pair placed, over both drain/source orientations):
#: a cell's pairs need one step each when they fit; past the bound the check fails, never passes.
SWAP_SEARCH_STEPS = 100_000
#: Instance parameters the generator draws; w and l are written with a u or n suffix (0.74u, 740n), so a
#: size without one (1.48, read by SPICE as metres) is refused. The kit's model takes defaults for w and l when they are
#: left out, so both are required; ng and m default to 1 as in the kit's model.
PARAMS = ("w", "l", "ng", "m")

_SCALE = {
    "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
    "m": Decimal("1e-3"), "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12"),
    "f": Decimal("1e-15"), "mil": Decimal("25.4e-6"),
}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)
_SIZE = re.compile(r"(?:\d+\.?\d*|\.\d+)[un]", re.IGNORECASE)
_INTEGER = re.compile(r"\d+")
_EQUALS = re.compile(r"\s*=\s*")


def parse_number(text: str) -> Decimal | None:
    """A SPICE number with an optional scale suffix (0.74u, 740n, 1e-6), exact; None if it is not one."""
    match = _NUMBER.fullmatch(text)
    if match is None:
        return None
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        return None
    suffix = match.group(2)
    return value * _SCALE[suffix.lower()] if suffix else value


@dataclass(frozen=True)
class Device:
    """One transistor: terminals drain gate source bulk, sizes in metres, the role from its `$` comment."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int
    m: int
    role: str
    rail: str | None
    pair: str | None
    line: int

    @property
    def kind(self) -> str:
        """'n' or 'p', from the model."""
        return MODELS[self.model]

    @property
    def terminals(self) -> tuple[str, str, str, str]:
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Circuit:
    """The cell's subcircuit: name, ports in pin order, devices in file order."""

    name: str
    ports: list[str]
    devices: list[Device]
    path: str
    line: int  # the .subckt line

    def nets(self) -> list[str]:
        """Every net: the ports in pin order, then the internal nets in order of first use."""
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            for net in device.terminals:
                seen.setdefault(net)
        return list(seen)

    def internal_nets(self) -> list[str]:
        ports = set(self.ports)
        return [net for net in self.nets() if net not in ports]

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise FlowError(f"{self.path}: no device {name} in .subckt {self.name}")


@dataclass(frozen=True)
class Pair:
    """A true-false twin: `first` comes first in the file; `crossed` when first's drain faces second's source."""

    first: str
    second: str
    crossed: bool


@dataclass(frozen=True)
class Pairing:
    """The declared pairs and the rail swap on every net a paired device touches (an involution)."""

    pairs: tuple[Pair, ...]
    nets: dict[str, str]


def _fail(path: str, line: int, message: str) -> FlowError:
    return FlowError(f"{path}:{line}: {message}")


def _split_comment(raw: str) -> tuple[str, str]:
    """Code and inline `$` comment of one physical line (`$` at the start or after white space)."""
    for i, char in enumerate(raw):
        if char == "$" and (i == 0 or raw[i - 1].isspace()):
            return raw[:i], raw[i + 1:]
    return raw, ""


def _logical_lines(path: str, text: str) -> list[tuple[int, str, str]]:
    """(first physical line, code, comment) per statement: `*` lines dropped, `+` lines joined."""
    statements: list[list] = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        code, comment = _split_comment(raw)
        if stripped.startswith("+"):
            if not statements:
                raise _fail(path, number, "'+' continuation line with no line before it")
            statements[-1][1] += " " + code.strip()[1:]
            statements[-1][2] += " " + comment
        else:
            statements.append([number, code, comment])
    return [(number, code.strip(), comment.strip()) for number, code, comment in statements]


def _parse_params(path: str, number: int, name: str, tokens: list[str]) -> dict[str, Decimal | int]:
    values: dict[str, Decimal | int] = {}
    for token in tokens:
        key, _, text = token.partition("=")
        key = key.lower()
        if key not in PARAMS:
            raise _fail(path, number, f"{name}: unknown parameter {key!r} (allowed: {', '.join(PARAMS)})")
        if key in values:
            raise _fail(path, number, f"{name}: parameter {key} given twice")
        if key in ("w", "l"):
            value = parse_number(text) if _SIZE.fullmatch(text) else None
            if value is None:
                raise _fail(path, number, f"{name}: {key}={text!r} is not a number with a u or n suffix "
                                          f"(sizes as the kit writes them: 0.74u, 740n)")
            if value <= 0:
                raise _fail(path, number, f"{name}: {key}={text} is not a positive size")
            values[key] = value
        else:
            if not _INTEGER.fullmatch(text) or int(text) < 1:
                raise _fail(path, number, f"{name}: {key}={text!r} is not a whole number of at least 1")
            values[key] = int(text)
    for key in ("w", "l"):
        if key not in values:
            raise _fail(path, number, f"{name}: no {key}= (the kit's model would silently take its default)")
    return values


def _parse_comment(path: str, number: int, name: str, comment: str) -> dict[str, str]:
    keys: dict[str, str] = {}
    for token in _EQUALS.sub("=", comment).split():
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise _fail(path, number, f"{name}: '{token}' in the $ comment is not key=value")
        if key not in COMMENT_KEYS:
            raise _fail(path, number,
                        f"{name}: unknown key {key!r} in the $ comment (allowed: {', '.join(COMMENT_KEYS)})")
        if key in keys:
            raise _fail(path, number, f"{name}: key {key} given twice in the $ comment")
        keys[key] = value
    if "role" not in keys:
        raise _fail(path, number, f"{name}: device without a role ($ role=... with one of {', '.join(ROLES)})")
    if keys["role"] not in ROLES:
        raise _fail(path, number, f"{name}: unknown role {keys['role']!r} (roles: {', '.join(ROLES)})")
    if "rail" in keys and keys["rail"] not in RAILS:
        raise _fail(path, number, f"{name}: rail={keys['rail']!r} is not T or F")
    return keys


def _parse_device(path: str, number: int, code: str, comment: str) -> Device:
    tokens = _EQUALS.sub("=", code).split()
    name = tokens[0]
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, params = tokens[:first_param], tokens[first_param:]
    for token in params:
        if "=" not in token:
            raise _fail(path, number, f"{name}: {token!r} after the parameters")
    if len(positional) != 6:
        fields = " ".join(positional[1:]) or "nothing"
        raise _fail(path, number, f"{name}: expected 4 terminals (drain gate source bulk) and a model before "
                                  f"the parameters, found {len(positional) - 1} fields: {fields}")
    drain, gate, source, bulk = positional[1:5]
    model = positional[5].lower()
    if model not in MODELS:
        raise _fail(path, number, f"{name}: unknown device model {positional[5]!r} "
                                  f"(only {', '.join(MODELS)})")
    values = _parse_params(path, number, name, params)
    keys = _parse_comment(path, number, name, comment)
    kind = MODELS[model]
    if bulk != BULK[kind]:
        raise _fail(path, number, f"{name}: bulk of {_ARTICLE[kind]} must be {BULK[kind]}, found {bulk}")
    return Device(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model,
                  w=float(values["w"]), l=float(values["l"]), ng=int(values.get("ng", 1)),
                  m=int(values.get("m", 1)), role=keys["role"], rail=keys.get("rail"),
                  pair=keys.get("pair"), line=number)


def cell_table(path: str | Path, name: str) -> dict:
    """The table [NAME] of a cells.toml, with its ports table; FlowError naming the file and what is wrong."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing (each cell's ports, function and statetable)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: cannot parse: {error}") from None
    table = data.get(name)
    if not isinstance(table, dict):
        raise FlowError(f"{path}: no [{name}] table")
    if not isinstance(table.get("ports"), dict):
        raise FlowError(f"{path}: [{name}] has no ports table (ports.A = \"input\")")
    return table


def read(path: str | Path) -> Circuit:
    """Read cells/CELL.sp; any fault raises FlowError naming the file and line."""
    where = str(path)
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise FlowError(f"{where}: circuit file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{where}: cannot read the circuit: {error}") from None

    name = None
    ports: list[str] = []
    subckt_line = 0
    ended = False
    devices: list[Device] = []
    names: dict[str, Device] = {}
    for number, code, comment in _logical_lines(where, text):
        if not code:
            raise _fail(where, number, "a $ comment with no device before it")
        tokens = code.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if name is not None:
                raise _fail(where, number, f"more than one .subckt (the first is at line {subckt_line})")
            if comment:
                raise _fail(where, number, "a $ comment on the .subckt line")
            if len(tokens) < 3:
                raise _fail(where, number, ".subckt needs a name and at least one port")
            seen: dict[str, str] = {}
            for port in tokens[2:]:
                if "=" in port:
                    raise _fail(where, number, f".subckt: parameter {port!r} is not part of the format")
                if port.lower() in seen:
                    raise _fail(where, number, f".subckt: port {port} listed twice")
                seen[port.lower()] = port
            name, ports, subckt_line = tokens[1], tokens[2:], number
        elif head == ".ends":
            if name is None:
                raise _fail(where, number, ".ends without a .subckt before it")
            if ended:
                raise _fail(where, number, "a second .ends")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != name) or comment:
                raise _fail(where, number, f".ends must close .subckt {name}: found {code!r}")
            ended = True
        elif head.startswith("."):
            raise _fail(where, number, f"{tokens[0]}: only .subckt and .ends belong in a circuit file")
        elif head.startswith("x"):
            if name is None:
                raise _fail(where, number, f"{tokens[0]}: device outside .subckt (no .subckt before it)")
            if ended:
                raise _fail(where, number, f"{tokens[0]}: device after .ends")
            device = _parse_device(where, number, code, comment)
            first = names.get(device.name.lower())
            if first is not None:
                raise _fail(where, number, f"duplicate device name {device.name} (first at line {first.line})")
            names[device.name.lower()] = device
            devices.append(device)
        else:
            raise _fail(where, number, f"{tokens[0]}: only X instances of {' and '.join(MODELS)} "
                                       f"(and .subckt/.ends) belong in a circuit file")
    if name is None:
        raise FlowError(f"{where}:1: no .subckt in the file")
    if not ended:
        raise _fail(where, subckt_line, f".subckt {name} has no .ends")

    spelled: dict[str, str] = {port.lower(): port for port in ports}
    for device in devices:
        for net in device.terminals:
            other = spelled.setdefault(net.lower(), net)
            if other != net:
                raise _fail(where, device.line, f"{device.name}: nets {other} and {net} differ only in case "
                                                f"(ngspice folds case, so they are one net)")
    touched = {net for device in devices for net in device.terminals}
    for port in ports:
        if port not in touched:
            raise _fail(where, subckt_line, f"port {port} is touched by no device")
    for kind, supply in BULK.items():
        if any(device.kind == kind for device in devices) and supply not in ports:
            raise _fail(where, subckt_line, f"{supply}, the bulk of every {_ARTICLE[kind].split()[-1]}, is not a port")

    circuit = Circuit(name=name, ports=ports, devices=devices, path=where, line=subckt_line)
    check_pairs(circuit)
    return circuit


# --- true-false pairs -------------------------------------------------------------------------------


def swap_rail(rail: str | None) -> str | None:
    return {"T": "F", "F": "T", None: None}[rail]


def _fixed_image(net: str, ports: set[str]) -> str | None:
    """The rail swap of a net that is fixed by its name: X_T <-> X_F, any other port to itself.
    None for an internal net without a rail suffix: its image follows from the pairs."""
    if net.endswith("_T"):
        return net[:-2] + "_F"
    if net.endswith("_F"):
        return net[:-2] + "_T"
    if net in ports:
        return net
    return None


class _Swap:
    """The rail swap being built: fixed images by name, free internal nets bound two by two."""

    def __init__(self, circuit: Circuit):
        self.ports = set(circuit.ports)
        self.nets = set(circuit.nets())
        self.bound: dict[str, tuple[str, str]] = {}  # free net -> (image, pairing that bound it)

    def copy(self) -> "_Swap":
        other = object.__new__(_Swap)
        other.ports, other.nets, other.bound = self.ports, self.nets, dict(self.bound)
        return other

    def bind(self, a: Device, role_a: str, x: str, b: Device, role_b: str, y: str, pairing: str) -> str | None:
        """Require swap(x) == y; None if it holds (binding free nets), else the reason it does not."""
        image = _fixed_image(x, self.ports)
        if image is not None:
            if image == y:
                return None
            missing = "" if image in self.nets else f" (no net {image} in the circuit)"
            return f"{a.name}'s {role_a} {x} maps to {image}{missing}, but {b.name}'s {role_b} is {y}"
        if x in self.bound and self.bound[x][0] != y:
            z, source = self.bound[x]
            return f"{a.name}'s {role_a} {x} already maps to {z} (from {source}), but {b.name}'s {role_b} is {y}"
        fixed = _fixed_image(y, self.ports)
        if fixed is not None:
            what = "a port, which maps to itself" if fixed == y else f"a rail net, which maps to {fixed}"
            return f"{a.name}'s {role_a} {x} is an internal net, but {b.name}'s {role_b} {y} is {what}"
        if y in self.bound and self.bound[y][0] != x:
            z, source = self.bound[y]
            return (f"{b.name}'s {role_b} {y} already maps to {z} (from {source}), "
                    f"not to {a.name}'s {role_a} {x}")
        self.bound.setdefault(x, (y, pairing))
        self.bound.setdefault(y, (x, pairing))
        return None

    def image(self, net: str) -> str:
        fixed = _fixed_image(net, self.ports)
        return fixed if fixed is not None else self.bound[net][0]


def _refuse(circuit: Circuit, a: Device, b: Device, reason: str) -> FlowError:
    return _fail(circuit.path, a.line, f"pairing {a.name} <-> {b.name} refused: {reason}")


def _size(metres: float) -> str:
    return f"{metres * 1e6:g}u"


def check_pairs(circuit: Circuit) -> Pairing:
    """Check every `pair=` and return the pairs with the rail swap of the nets they touch.

    A pair must name a device that names it back. The twins must agree in type, role and size (w, l, ng,
    m), carry swapped rails (T<->F, or none on both), and correspond under the rail swap: a net ending _T
    maps to the one ending _F and back, any other port to itself, and each internal net to one internal net
    (two by two, the same for every pair). Drain and source of a twin may face either way. Anything else is
    refused with the reason, e.g. the series pair of an AND2's true tree against the parallel pair of its
    false tree, where no swap of the internal nets fits.
    """
    by_name = {device.name: device for device in circuit.devices}
    pairs: list[tuple[Device, Device]] = []
    for device in circuit.devices:
        if device.pair is None:
            continue
        if device.pair == device.name:
            raise _fail(circuit.path, device.line, f"{device.name}: pair={device.pair} names the device itself")
        twin = by_name.get(device.pair)
        if twin is None:
            raise _fail(circuit.path, device.line, f"{device.name}: pair={device.pair} names no device")
        if twin.pair != device.name:
            back = f"pair={twin.pair}" if twin.pair else "no pair"
            raise _fail(circuit.path, device.line,
                        f"{device.name}: pair={twin.name}, but {twin.name} (line {twin.line}) does not name it "
                        f"back ({back})")
        if device.line < twin.line:
            pairs.append((device, twin))

    for a, b in pairs:
        if a.model != b.model:
            raise _refuse(circuit, a, b, f"type differs: {a.name} is {a.model}, {b.name} is {b.model}")
        if a.role != b.role:
            raise _refuse(circuit, a, b, f"role differs: {a.name} is {a.role}, {b.name} is {b.role}")
        for key in ("w", "l"):
            va, vb = getattr(a, key), getattr(b, key)
            if abs(va - vb) > 1e-9 * max(abs(va), abs(vb)):
                raise _refuse(circuit, a, b, f"size differs: {a.name} {key}={_size(va)}, {b.name} {key}={_size(vb)}")
        for key in ("ng", "m"):
            if getattr(a, key) != getattr(b, key):
                raise _refuse(circuit, a, b, f"size differs: {a.name} {key}={getattr(a, key)}, "
                                             f"{b.name} {key}={getattr(b, key)}")
        if swap_rail(a.rail) != b.rail:
            raise _refuse(circuit, a, b, f"rails do not swap: {a.name} rail={a.rail or 'none'} maps to rail="
                                         f"{swap_rail(a.rail) or 'none'}, {b.name} has rail={b.rail or 'none'}")

    failures: list[tuple[Device, Device, str]] = []
    tried_other = [False]
    steps = [0]

    def solve(k: int, swap: _Swap) -> tuple[list[bool], _Swap] | None:
        steps[0] += 1
        if steps[0] > SWAP_SEARCH_STEPS:
            raise _fail(circuit.path, circuit.line, f"the search for a rail swap of the internal nets gave up "
                                                    f"after {SWAP_SEARCH_STEPS} steps ({len(pairs)} pairs)")
        if k == len(pairs):
            return [], swap
        a, b = pairs[k]
        label = f"{a.name} <-> {b.name}"
        base = swap.copy()
        for role, x, y in (("gate", a.gate, b.gate), ("bulk", a.bulk, b.bulk)):
            reason = base.bind(a, role, x, b, role, y, label)
            if reason:
                failures.append((a, b, reason))
                return None
        reasons = []
        for crossed in (False, True):
            trial = base.copy()
            faces = (("source", b.source), ("drain", b.drain)) if crossed else (("drain", b.drain), ("source", b.source))
            reason = (trial.bind(a, "drain", a.drain, b, faces[0][0], faces[0][1], label)
                      or trial.bind(a, "source", a.source, b, faces[1][0], faces[1][1], label))
            if reason:
                reasons.append(("with drain and source crossed: " if crossed else "") + reason)
                continue
            if crossed:
                tried_other[0] = True
            found = solve(k + 1, trial)
            if found is not None:
                return [crossed] + found[0], found[1]
        if len(reasons) == 2:
            failures.append((a, b, "; ".join(reasons)))
        return None

    result = solve(0, _Swap(circuit))
    if result is None:
        a, b, reason = failures[0]
        extra = ("; no other drain/source orientation of the pairs before it fits either"
                 if tried_other[0] or len(failures) > 1 else "")
        raise _refuse(circuit, a, b, f"connectivity differs under the rail swap (T<->F): {reason}{extra}")
    orientation, swap = result
    nets: dict[str, str] = {}
    for a, b in pairs:
        for net in a.terminals + b.terminals:
            nets[net] = swap.image(net)
    return Pairing(pairs=tuple(Pair(a.name, b.name, crossed) for (a, b), crossed in zip(pairs, orientation)),
                   nets=nets)

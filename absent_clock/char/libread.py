"""Liberty reader"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from absent_clock.errors import FlowError

# A token: a quoted string, a word (names, numbers, expressions without spaces), or one of ( ) { } : ; ,
TOKEN = re.compile(r'\s*(?:"((?:[^"\\]|\\.)*)"|([A-Za-z0-9_.+\-!&|\[\]\']+)|([(){}:;,]))', re.S)


@dataclass
class Group:
    """A Liberty group: KIND (ARGS) { attributes and groups }. A simple attribute maps to its value, a complex
    one (NAME (V, ...);) to the list of its values; each repeats at most once."""
    kind: str
    args: list[str]
    attrs: dict[str, object] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def all(self, kind: str, *args: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (not args or g.args == list(args))]

    def one(self, kind: str, *args: str) -> "Group":
        found = self.all(kind, *args)
        if len(found) != 1:
            raise FlowError(f"{self.kind} ({', '.join(self.args)}): {len(found)} groups {kind} "
                            f"({', '.join(args)}), not one")
        return found[0]

    def number(self, name: str) -> float:
        if name not in self.attrs:
            raise FlowError(f"{self.kind} ({', '.join(self.args)}): no {name}")
        try:
            return float(self.attrs[name])
        except (TypeError, ValueError):
            raise FlowError(f"{self.kind} ({', '.join(self.args)}): {name} is {self.attrs[name]!r}, "
                            "not a number") from None

    def scalar(self) -> float:
        """The one value of a scalar table group."""
        try:
            values = [float(v) for row in self.attrs["values"] for v in str(row).split(",")]
        except (KeyError, TypeError, ValueError) as error:
            raise FlowError(f"{self.kind} ({', '.join(self.args)}): not a scalar table ({error})") from None
        if len(values) != 1 or "index_1" in self.attrs:
            raise FlowError(f"{self.kind} ({', '.join(self.args)}): {len(values)} values, not one scalar")
        return values[0]

    def table(self) -> tuple[list[float], list[float], list[list[float]]]:
        """index_1, index_2 and values of a table group, every row as long as index_2."""
        try:
            index_1 = [float(v) for v in str(self.attrs["index_1"][0]).split(",")]
            index_2 = [float(v) for v in str(self.attrs["index_2"][0]).split(",")]
            rows = [[float(v) for v in str(row).split(",")] for row in self.attrs["values"]]
        except (KeyError, TypeError, ValueError) as error:
            raise FlowError(f"{self.kind} ({', '.join(self.args)}): not a table ({error})") from None
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise FlowError(f"{self.kind}: values are not {len(index_1)} by {len(index_2)}")
        return index_1, index_2, rows


def tokens(text: str, source: str) -> list[str | tuple[str]]:
    """Words and strings, each string as a 1-tuple; FlowError at a character no token starts with."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    out: list[str | tuple[str]] = []
    at = 0
    while True:
        m = TOKEN.match(text, at)
        if not m:
            if text[at:].strip():
                line = text.count("\n", 0, at) + 1
                raise FlowError(f"{source}:{line}: cannot read {text[at:at + 20].strip()!r}")
            return out
        quoted, word, mark = m.groups()
        out.append((quoted,) if quoted is not None else word or mark)
        at = m.end()


def parse(text: str, source: str = "liberty") -> Group:
    """The one top group of TEXT (a library); FlowError naming the first thing that does not parse."""
    toks = tokens(text, source)
    at = 0

    def take(expected: str | None = None) -> str | tuple[str]:
        nonlocal at
        tok = peek()
        if expected is not None and tok != expected:
            raise FlowError(f"{source}: token {at}: {tok!r} where {expected!r} belongs")
        at += 1
        return tok

    def peek() -> str | tuple[str]:
        if at >= len(toks):
            raise FlowError(f"{source}: ends inside a group")
        return toks[at]

    def value(tok: str | tuple[str]) -> str:
        return tok[0] if isinstance(tok, tuple) else tok

    def group(kind: str) -> Group:
        take("(")
        args: list[str] = []
        while peek() != ")":
            args.append(value(take()))
            if peek() == ",":
                take(",")
        take(")")
        g = Group(kind, args)
        if peek() == ";":
            take(";")
            return g
        take("{")
        while peek() != "}":
            name = take()
            if not isinstance(name, str) or not re.match(r"[A-Za-z_]", name):
                raise FlowError(f"{source}: token {at - 1}: {name!r} is not a name")
            if peek() == ":":
                take(":")
                g.attrs[name] = value(take())
                take(";")
                continue
            inner = group(name)
            if toks[at - 1] == "}":
                g.groups.append(inner)
            else:
                g.attrs[name] = inner.args                   # a complex attribute: NAME (V, ...);
        take("}")
        return g

    name = take()
    if not isinstance(name, str):
        raise FlowError(f"{source}: starts with a string")
    top = group(name)
    if at != len(toks):
        raise FlowError(f"{source}: text after the top group")
    return top


def read(path: Path) -> Group:
    if not Path(path).is_file():
        raise FlowError(f"{path}: the Liberty file is missing")
    return parse(Path(path).read_text(), str(path))

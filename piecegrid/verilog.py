"""A gate-level (structural) Verilog netlist: modules, their ports and nets, the cell instances.

Small and strict: what place-and-route tools write (OpenROAD's write_verilog, Yosys's write_verilog
-noattr) and nothing else. Accepted: `module name (ports);` or ANSI port lists, `input/output/inout/wire`
declarations with an optional [msb:lsb] range, `assign lhs = rhs;`, and instances with named
connections `.PIN(net)`, `.PIN(bus[3])`, `.PIN(1'b0)`, `.PIN({a, b})` or `.PIN()`. Comments and
`(* attributes *)` are skipped. Anything else (behavioural code, parameters, positional connections)
is refused with `file:line:` and what was found, never guessed around.

Names are kept as the netlist spells them, escaped identifiers without their leading backslash and
trailing blank (`\\ctrl.state[0] ` -> `ctrl.state[0]`), bit selects as `name[3]`.
"""

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .errors import PiecegridError

DIRECTIONS = ("input", "output", "inout")
_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<const>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{};:,.=\#])
  | (?P<other>.)
""", re.S | re.X)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "tri", "supply0", "supply1"}
REFUSED = {"reg", "always", "initial", "parameter", "localparam", "generate", "function", "task", "defparam",
           "specify", "primitive", "begin", "end", "integer", "real", "genvar"}


class VerilogError(PiecegridError):
    """Malformed or unsupported gate-level Verilog, with file and line."""


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    name: str
    cell: str                                   # the module or library cell instantiated
    pins: dict                                  # pin -> net name, constant ("1'b0"), "{a, b}", or None (open)
    line: int


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)             # port names, in order
    directions: dict = field(default_factory=dict)        # port -> input/output/inout
    ranges: dict = field(default_factory=dict)            # net or port -> (msb, lsb)
    nets: set = field(default_factory=set)                # every declared net name (bits expanded)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)           # (lhs, rhs)

    def cell_kinds(self) -> Counter:
        return Counter(i.cell for i in self.instances)


@dataclass
class Netlist:
    modules: dict                                          # name -> Module, in file order
    source: str

    @property
    def top(self) -> Module:
        """The module no other module instantiates (exactly one, else an error)."""
        used = {i.cell for m in self.modules.values() for i in m.instances}
        tops = [m for n, m in self.modules.items() if n not in used]
        if len(tops) != 1:
            raise VerilogError(f"{self.source}: {len(tops)} top modules ({', '.join(m.name for m in tops) or 'none'}); "
                               f"want exactly one")
        return tops[0]

    def cell_kinds(self) -> Counter:
        """Library cells (not modules of this file) -> instance count over every module."""
        out: Counter = Counter()
        for m in self.modules.values():
            for i in m.instances:
                if i.cell not in self.modules:
                    out[i.cell] += 1
        return out


def tokens(text: str, source: str) -> list[Token]:
    out, line, pos = [], 1, 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if text.startswith("/*", pos) and m.lastgroup != "block_comment":
            raise VerilogError(f"{source}:{line}: unterminated /* comment")
        if text.startswith("(*", pos) and m.lastgroup != "attribute":
            raise VerilogError(f"{source}:{line}: unterminated (* attribute")
        kind = m.lastgroup
        if kind not in ("space", "line_comment", "block_comment", "attribute"):
            value = m.group(kind)
            if kind == "escaped":
                kind, value = "ident", value[1:]
            elif kind == "const":
                value = re.sub(r"\s+", "", value)
            out.append(Token(kind, value, line))
        line += m.group(0).count("\n")
        pos = m.end()
    return out


class _Parser:
    def __init__(self, toks: list[Token], source: str):
        self.t, self.i, self.source = toks, 0, source
        self.seen: dict = {}          # module -> instance names so far

    # ------------------------------------------------------------ token helpers
    def peek(self, ahead: int = 0) -> Token | None:
        j = self.i + ahead
        return self.t[j] if j < len(self.t) else None

    def fail(self, what: str, tok: Token | None = None):
        tok = tok or self.peek()
        if tok is None:
            line = self.t[-1].line if self.t else 1
            raise VerilogError(f"{self.source}:{line}: {what}, found the end of the file")
        if tok.kind == "other":
            raise VerilogError(f"{self.source}:{tok.line}: unexpected character {tok.text!r}")
        raise VerilogError(f"{self.source}:{tok.line}: {what}, found '{tok.text}'")

    def next(self) -> Token:
        tok = self.peek()
        if tok is None:
            self.fail("unexpected end")
        self.i += 1
        return tok

    def expect(self, text: str) -> Token:
        tok = self.peek()
        if tok is None or tok.text != text or tok.kind not in ("punct", "ident"):
            self.fail(f"expected '{text}'")
        return self.next()

    def accept(self, text: str) -> bool:
        tok = self.peek()
        if tok is not None and tok.text == text and tok.kind in ("punct", "ident"):
            self.i += 1
            return True
        return False

    def name(self, what: str) -> str:
        tok = self.peek()
        if tok is None or tok.kind != "ident" or tok.text in KEYWORDS or tok.text in REFUSED:
            self.fail(f"expected {what}")
        return self.next().text

    def number(self) -> int:
        tok = self.peek()
        if tok is None or tok.kind != "number":
            self.fail("expected a number")
        return int(self.next().text)

    # ------------------------------------------------------------ grammar
    def netlist(self) -> Netlist:
        modules: dict = {}
        while self.peek() is not None:
            tok = self.peek()
            if tok.text != "module":
                self.fail("expected 'module'")
            m = self.module()
            if m.name in modules:
                raise VerilogError(f"{self.source}: module {m.name} is defined twice")
            modules[m.name] = m
        if not modules:
            raise VerilogError(f"{self.source}: no module")
        return Netlist(modules, self.source)

    def range_(self) -> tuple[int, int] | None:
        if not self.accept("["):
            return None
        msb = self.number()
        self.expect(":")
        lsb = self.number()
        self.expect("]")
        return msb, lsb

    @staticmethod
    def bits(name: str, rng) -> list[str]:
        if rng is None:
            return [name]
        msb, lsb = rng
        step = 1 if lsb >= msb else -1
        return [f"{name}[{b}]" for b in range(msb, lsb + step, step)]

    def declare(self, m: Module, kind: str, name: str, rng, tok: Token) -> None:
        if kind in DIRECTIONS:
            if name in m.directions:
                raise VerilogError(f"{self.source}:{tok.line}: port {name} declared twice")
            m.directions[name] = kind
        if rng is not None:
            if name in m.ranges and m.ranges[name] != rng:
                raise VerilogError(f"{self.source}:{tok.line}: {name} declared with two ranges")
            m.ranges[name] = rng
        m.nets.update(self.bits(name, rng))

    def module(self) -> Module:
        head = self.peek().line
        self.expect("module")
        m = Module(self.name("a module name"))
        if self.peek() is not None and self.peek().text == "#":
            self.fail("module parameters are not supported in a gate-level netlist")
        if self.accept("("):
            if not self.accept(")"):
                self.port_list(m)
        self.expect(";")
        while True:
            tok = self.peek()
            if tok is None:
                self.fail(f"module {m.name}: expected 'endmodule'")
            if tok.text == "endmodule":
                self.next()
                break
            if tok.text in REFUSED:
                self.fail(f"module {m.name}: '{tok.text}' is behavioural Verilog, not a gate-level netlist", tok)
            if tok.text in DIRECTIONS or tok.text in ("wire", "tri", "supply0", "supply1"):
                self.declaration(m)
            elif tok.text == "assign":
                self.assign(m)
            elif tok.kind == "ident" and tok.text not in KEYWORDS:
                self.instance(m)
            else:
                self.fail(f"module {m.name}: expected a declaration, assign or instance")
        undeclared = [p for p in m.ports if p not in m.directions]
        if undeclared:
            raise VerilogError(f"{self.source}:{head}: module {m.name}: port {undeclared[0]} has no "
                               f"input/output declaration")
        return m

    def port_list(self, m: Module) -> None:
        ansi_kind, ansi_rng = None, None
        while True:
            tok = self.peek()
            if tok is not None and tok.text in DIRECTIONS:
                ansi_kind = self.next().text
                self.accept("wire")
                ansi_rng = self.range_()
            name_tok = self.peek()
            name = self.name("a port name")
            m.ports.append(name)
            if ansi_kind is not None:
                self.declare(m, ansi_kind, name, ansi_rng, name_tok)
            if self.accept(")"):
                return
            if not self.accept(","):
                self.fail("expected ',' or ')'")

    def declaration(self, m: Module) -> None:
        kind = self.next().text
        if kind in DIRECTIONS:
            self.accept("wire")
        rng = self.range_()
        while True:
            tok = self.peek()
            name = self.name(f"a {kind} name")
            if kind in DIRECTIONS and name not in m.ports:
                raise VerilogError(f"{self.source}:{tok.line}: {kind} {name} is not in module {m.name}'s port list")
            self.declare(m, kind, name, rng, tok)
            if self.accept(";"):
                return
            if not self.accept(","):
                self.fail("expected ',' or ';'")

    def expr(self) -> str:
        """A connection: net, bit select, constant or {concatenation}, as text."""
        tok = self.peek()
        if tok is None:
            self.fail("expected a net")
        if tok.kind == "const":
            return self.next().text
        if tok.kind == "number":
            self.fail("an unsized number is not a gate-level connection")
        if self.accept("{"):
            parts = [self.expr()]
            while self.accept(","):
                parts.append(self.expr())
            self.expect("}")
            return "{" + ", ".join(parts) + "}"
        name = self.name("a net")
        if self.accept("["):
            bit = self.number()
            if self.accept(":"):
                lsb = self.number()
                self.expect("]")
                return f"{name}[{bit}:{lsb}]"
            self.expect("]")
            return f"{name}[{bit}]"
        return name

    def assign(self, m: Module) -> None:
        self.expect("assign")
        while True:
            lhs = self.expr()
            self.expect("=")
            rhs = self.expr()
            m.assigns.append((lhs, rhs))
            if self.accept(";"):
                return
            if not self.accept(","):
                self.fail("expected ',' or ';'")

    def instance(self, m: Module) -> None:
        cell_tok = self.next()
        if self.peek() is not None and self.peek().text == "#":
            self.fail(f"instance of {cell_tok.text}: parameters are not supported in a gate-level netlist")
        inst_tok = self.peek()
        name = self.name(f"an instance name after {cell_tok.text}")
        if self.peek() is not None and self.peek().text == "[":
            self.fail(f"instance {name}: instance arrays are not supported")
        self.expect("(")
        pins: dict = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    self.fail(f"instance {name} ({cell_tok.text}): expected a named connection '.PIN(net)' "
                              f"(positional connections are not supported)")
                pin_tok = self.peek()
                pin = self.name("a pin name")
                if pin in pins:
                    raise VerilogError(f"{self.source}:{pin_tok.line}: instance {name}: pin {pin} connected twice")
                self.expect("(")
                pins[pin] = None if self.accept(")") else self.expr()
                if pins[pin] is not None:
                    self.expect(")")
                if self.accept(")"):
                    break
                self.expect(",")
        self.expect(";")
        if name in self.seen.setdefault(m.name, set()):
            raise VerilogError(f"{self.source}:{inst_tok.line}: instance {name} defined twice in module {m.name}")
        self.seen[m.name].add(name)
        m.instances.append(Instance(name, cell_tok.text, pins, cell_tok.line))


def parse(text: str, source: str = "<netlist>") -> Netlist:
    return _Parser(tokens(text, source), source).netlist()


def read(path: Path) -> Netlist:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise VerilogError(f"cannot read {path}: {exc.strerror}") from None
    except UnicodeDecodeError:
        raise VerilogError(f"{path}: not a text file") from None
    return parse(text, str(path))

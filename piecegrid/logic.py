"""Logic from the circuit: truth tables (from DC runs), functions, arcs and their side vectors.

An arc is (related_pin -> output, timing_sense, side vector): the side inputs held
at values under which a change of related_pin changes the output. Non-unate pairs
(xnor2 A->Y, fa_1 SUM, mux2i S->Y) show both senses under different side vectors
and get one timing group per sense.
"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import product

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str                                  # related_pin
    out: str
    sense: str                                # POSITIVE or NEGATIVE
    side: tuple[tuple[str, int], ...]         # side inputs and their held values

    @property
    def when(self) -> str:
        return "&".join(p if v else "!" + p for p, v in self.side)

    @property
    def sdf_cond(self) -> str:
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.side)

    @property
    def name(self) -> str:
        vec = self.when or "-"
        return f"{self.cell} {self.pin}->{self.out} {self.sense} [{vec}]"


@dataclass(frozen=True)
class TruthTable:
    inputs: tuple[str, ...]
    outputs: dict                              # output -> tuple of 0/1 per minterm

    def value(self, out: str, assign: dict[str, int]) -> int:
        return self.outputs[out][minterm(self.inputs, assign)]


def minterm(inputs, assign: dict[str, int]) -> int:
    """Index of an assignment; the first input is the most significant bit."""
    idx = 0
    for p in inputs:
        idx = (idx << 1) | int(assign[p])
    return idx


def vectors(inputs) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def arcs(cell: str, table: TruthTable) -> list[Arc]:
    found = []
    for out in table.outputs:
        for pin in table.inputs:
            others = [p for p in table.inputs if p != pin]
            for side in vectors(others):
                lo = table.value(out, {**side, pin: 0})
                hi = table.value(out, {**side, pin: 1})
                if lo == hi:
                    continue
                found.append(Arc(cell, pin, out, POSITIVE if hi else NEGATIVE, tuple(side.items())))
    return found


def function(inputs, bits) -> str:
    """A Liberty function string (sum of prime implicants) for a truth table column."""
    n = len(inputs)
    ones = [i for i, b in enumerate(bits) if b]
    if not ones:
        return "0"
    if len(ones) == len(bits):
        return "1"
    # Quine-McCluskey: an implicant is (value, mask) with mask bits = don't care.
    current = {(m, 0) for m in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        items = sorted(current)
        for i, (v1, m1) in enumerate(items):
            for v2, m2 in items[i + 1:]:
                diff = v1 ^ v2
                if m1 == m2 and diff and diff & (diff - 1) == 0:
                    merged.add((v1 & ~diff, m1 | diff))
                    used.update({(v1, m1), (v2, m2)})
        primes |= current - used
        current = merged

    def covers(imp, m):
        v, mask = imp
        return (m & ~mask) == (v & ~mask)

    chosen, left = [], set(ones)
    while left:  # greedy cover: the implicant covering most uncovered minterms, then the fewest literals
        best = max(sorted(primes), key=lambda im: (sum(covers(im, m) for m in left), bin(im[1]).count("1")))
        chosen.append(best)
        left = {m for m in left if not covers(best, m)}

    terms = []
    for v, mask in sorted(chosen):
        lits = []
        for i, p in enumerate(inputs):
            bit = 1 << (n - 1 - i)
            if mask & bit:
                continue
            lits.append(p if v & bit else "!" + p)
        terms.append("(" + "&".join(lits) + ")" if len(lits) > 1 else lits[0])
    return " | ".join(terms)


def evaluate(expr: str, assign: dict[str, int]) -> int:
    """Evaluate a Liberty function string (!, ', &, *, space, |, +, ^, parentheses)."""
    tokens = _tokens(expr)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        if pos >= len(tokens):
            raise ValueError(f"function '{expr}' ends too early")
        pos += 1
        return tokens[pos - 1]

    def primary():
        tok = take()
        if tok == "!":
            val = 1 - primary()
        elif tok == "(":
            val = expr_or()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in '{expr}'")
        elif tok in ("0", "1"):
            val = int(tok)
        else:
            val = int(assign[tok])
        while peek() == "'":
            take()
            val = 1 - val
        return val

    def factor():  # Liberty: inversion first, then XOR, then AND, then OR
        val = primary()
        while peek() == "^":
            take()
            val ^= primary()
        return val

    def term():
        val = factor()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            val &= factor()
        return val

    def expr_or():
        val = term()
        while peek() in ("|", "+"):
            take()
            val |= term()
        return val

    result = expr_or()
    if pos != len(tokens):
        raise ValueError(f"cannot read function '{expr}'")
    return result


def _tokens(expr: str) -> list[str]:
    out, i = [], 0
    expr = expr.strip().strip('"')
    while i < len(expr):
        c = expr[i]
        if c.isspace():
            i += 1
        elif c in "!&*|+^()'":
            out.append(c)
            i += 1
        else:
            j = i
            while j < len(expr) and (expr[j].isalnum() or expr[j] in "_[]"):
                j += 1
            if j == i:
                raise ValueError(f"unexpected '{c}' in function '{expr}'")
            out.append(expr[i:j])
            i = j
    return out

"""Truth tables, a small Quine-McCluskey minimiser and Liberty function strings.

Conventions
-----------
* A truth table over inputs ``names`` (netlist order) is indexed by the vector
  number ``k`` whose bit for ``names[i]`` is ``(k >> (n-1-i)) & 1`` (the first
  input is the most significant bit), so vectors count up like a printed table.
* An implicant is a string of ``'0'``, ``'1'``, ``'-'`` per input, in input order.
* Liberty strings: product terms joined with ``' | '``, a term with more than one
  literal in parentheses, literals joined with ``'&'``, ``'!'`` for negation.
"""

from __future__ import annotations

import itertools
from typing import Callable, Iterable, Mapping, Sequence

__all__ = [
    "MAX_INPUTS",
    "LogicError",
    "vectors",
    "vector_index",
    "minimise",
    "format_sop",
    "sop",
    "parse",
    "evaluate",
    "truth_table",
    "support",
]

MAX_INPUTS = 6


class LogicError(ValueError):
    pass


# --------------------------------------------------------------------------- vectors


def vectors(names: Sequence[str]) -> list[dict[str, int]]:
    """Every input vector over *names*, in vector-number order."""
    n = len(names)
    if n > MAX_INPUTS:
        raise LogicError(f"{n} inputs: truth tables are limited to {MAX_INPUTS}")
    return [{nm: (k >> (n - 1 - i)) & 1 for i, nm in enumerate(names)} for k in range(1 << n)]


def vector_index(names: Sequence[str], values: Mapping[str, int]) -> int:
    k = 0
    for nm in names:
        v = values[nm]
        if v not in (0, 1):
            raise LogicError(f"input {nm} must be 0 or 1, got {v!r}")
        k = (k << 1) | v
    return k


# --------------------------------------------------------------------------- minimiser


def _combine(a: str, b: str) -> str | None:
    diff = -1
    for i, (x, y) in enumerate(zip(a, b)):
        if x != y:
            if x == "-" or y == "-" or diff >= 0:
                return None
            diff = i
    if diff < 0:
        return None
    return a[:diff] + "-" + a[diff + 1 :]


def _covers(imp: str, m: int, n: int) -> bool:
    for i, c in enumerate(imp):
        if c != "-" and int(c) != (m >> (n - 1 - i)) & 1:
            return False
    return True


def _cost(imp: str) -> int:
    return sum(c != "-" for c in imp)


def _order(imp: str) -> tuple:
    # Term order for output and tie-breaks: by input position, '0' < '1' < '-'.
    return tuple({"0": 0, "1": 1, "-": 2}[c] for c in imp)


def prime_implicants(n: int, terms: Iterable[int]) -> list[str]:
    current = {format(m, f"0{n}b") if n else "" for m in terms}
    primes: set[str] = set()
    while current:
        used: set[str] = set()
        nxt: set[str] = set()
        cur = sorted(current)
        for a, b in itertools.combinations(cur, 2):
            c = _combine(a, b)
            if c is not None:
                nxt.add(c)
                used.add(a)
                used.add(b)
        primes |= current - used
        current = nxt
    return sorted(primes, key=_order)


def minimise(n: int, ones: Iterable[int], dont_cares: Iterable[int] = ()) -> list[str]:
    """Minimum sum-of-products cover of the on-set *ones* (vector numbers over *n*
    inputs), using *dont_cares* freely.

    The cover is exact: fewest terms, then fewest literals.  Among covers of equal
    cost the one whose sorted term list is first in :func:`_order` wins, so the
    result does not depend on the order in which minterms are given."""
    if n > MAX_INPUTS:
        raise LogicError(f"{n} inputs: the minimiser is limited to {MAX_INPUTS}")
    ones = sorted(set(ones))
    dcs = sorted(set(dont_cares) - set(ones))
    for m in ones + dcs:
        if not 0 <= m < (1 << n):
            raise LogicError(f"vector {m} out of range for {n} inputs")
    if not ones:
        return []
    primes = prime_implicants(n, ones + dcs)
    cover_of = {p: frozenset(m for m in ones if _covers(p, m, n)) for p in primes}
    primes = [p for p in primes if cover_of[p]]

    best: list[tuple] = []  # [(cost key, chosen list)]

    def key(chosen: list[str]) -> tuple:
        return (len(chosen), sum(_cost(p) for p in chosen), sorted(_order(p) for p in chosen))

    def search(uncovered: frozenset, chosen: list[str]) -> None:
        if best and len(chosen) > best[0][0][0]:
            return
        if not uncovered:
            k = key(chosen)
            if not best or k < best[0][0]:
                best[:] = [(k, list(chosen))]
            return
        if best and len(chosen) == best[0][0][0]:
            return
        # Branch on the uncovered minterm with fewest candidate primes (lowest number on ties).
        m = min(uncovered, key=lambda x: (sum(1 for p in primes if x in cover_of[p]), x))
        for p in primes:
            if m in cover_of[p]:
                chosen.append(p)
                search(uncovered - cover_of[p], chosen)
                chosen.pop()

    search(frozenset(ones), [])
    return sorted(best[0][1], key=_order)


def format_sop(cover: Sequence[str], names: Sequence[str]) -> str:
    """Liberty string of a cover; ``'0'`` for the empty cover, ``'1'`` for a tautology."""
    if not cover:
        return "0"
    terms = []
    for imp in sorted(cover, key=_order):
        lits = [("!" if c == "0" else "") + nm for c, nm in zip(imp, names) if c != "-"]
        if not lits:
            return "1"
        terms.append(lits[0] if len(lits) == 1 else "(" + "&".join(lits) + ")")
    return " | ".join(terms)


def sop(names: Sequence[str], ones: Iterable[int], dont_cares: Iterable[int] = ()) -> str:
    """Minimised Liberty string of a function given by its on-set."""
    return format_sop(minimise(len(names), ones, dont_cares), names)


# --------------------------------------------------------------------------- parser

# AST: ('const', 0|1) | ('var', name) | ('not', a) | ('and', a, b) | ('or', a, b) | ('xor', a, b)


def _tokens(text: str) -> list[str]:
    out = []
    i = 0
    while i < len(text):
        c = text[i]
        if c.isspace():
            # Whitespace between two operands is an AND in Liberty.
            j = i
            while j < len(text) and text[j].isspace():
                j += 1
            out.append(" ")
            i = j
        elif c in "!'&*|+^()":
            out.append(c)
            i += 1
        elif c.isalnum() or c in "_[].":
            j = i
            while j < len(text) and (text[j].isalnum() or text[j] in "_[]."):
                j += 1
            out.append(text[i:j])
            i = j
        elif c == '"':
            i += 1
        else:
            raise LogicError(f"bad character {c!r} in {text!r}")
    # keep a blank only where it separates two operands
    res = []
    for k, t in enumerate(out):
        if t == " ":
            prev = res[-1] if res else None
            nxt = out[k + 1] if k + 1 < len(out) else None
            if prev is not None and nxt is not None and (prev not in "!&*|+^(") and (nxt not in "'&*|+^)"):
                res.append("&")
            continue
        res.append(t)
    return res


def parse(text: str):
    """Parse a Liberty boolean function (``! ' & * | + ^ ( )``, blank as AND, 0/1)."""
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        t = peek()
        pos += 1
        return t

    def p_or():
        a = p_xor()
        while peek() in ("|", "+"):
            take()
            a = ("or", a, p_xor())
        return a

    def p_xor():
        a = p_and()
        while peek() == "^":
            take()
            a = ("xor", a, p_and())
        return a

    def p_and():
        a = p_unary()
        while peek() in ("&", "*"):
            take()
            a = ("and", a, p_unary())
        return a

    def p_unary():
        t = peek()
        if t == "!":
            take()
            a = ("not", p_unary())
        elif t == "(":
            take()
            a = p_or()
            if take() != ")":
                raise LogicError(f"missing ')' in {text!r}")
        elif t is None or t in "'&*|+^)":
            raise LogicError(f"unexpected {t!r} in {text!r}")
        else:
            take()
            a = ("const", int(t)) if t in ("0", "1") else ("var", t)
        while peek() == "'":
            take()
            a = ("not", a)
        return a

    tree = p_or()
    if pos != len(toks):
        raise LogicError(f"unexpected {toks[pos]!r} in {text!r}")
    return tree


def _eval(tree, values: Mapping[str, int]) -> int:
    op = tree[0]
    if op == "const":
        return tree[1]
    if op == "var":
        try:
            return int(values[tree[1]])
        except KeyError:
            raise LogicError(f"no value for {tree[1]}") from None
    if op == "not":
        return 1 - _eval(tree[1], values)
    a, b = _eval(tree[1], values), _eval(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def evaluate(expr, values: Mapping[str, int]) -> int:
    """Value (0/1) of a Liberty function string (or parsed tree) for *values*."""
    tree = parse(expr) if isinstance(expr, str) else expr
    return _eval(tree, values)


def support(expr) -> set[str]:
    tree = parse(expr) if isinstance(expr, str) else expr
    out: set[str] = set()

    def walk(t):
        if t[0] == "var":
            out.add(t[1])
        elif t[0] != "const":
            for c in t[1:]:
                walk(c)

    walk(tree)
    return out


def truth_table(expr, names: Sequence[str]) -> tuple[int, ...]:
    """Values of *expr* for every vector over *names* (vector-number order)."""
    tree = parse(expr) if isinstance(expr, str) else expr
    return tuple(_eval(tree, v) for v in vectors(names))


def from_function(fn: Callable[..., int], names: Sequence[str]) -> tuple[int, ...]:
    """Truth table of a Python callable taking the inputs as keyword arguments."""
    return tuple(int(fn(**v)) for v in vectors(names))

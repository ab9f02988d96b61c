"""Combinational arcs, senses and side states from a cell's Liberty function."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Arc:
    related: str          # related_pin
    output: str
    out_edge: str         # output edge, rise or fall
    in_edge: str          # related pin's edge
    side: tuple           # other inputs as (pin, 0 or 1)
    sense: str            # timing_sense of the pin pair

    @property
    def key(self) -> str:
        side = "".join(f"{p.lower()}{v}" for p, v in self.side)
        return f"{self.related.lower()}_{self.out_edge}_{side}"


def _python(function: str) -> str:
    """Translate a Liberty function to Python, with ! and a postfix ' as not, & and * as and, | and +
    as or. Xor and the and written as a space are not read."""
    f = function.strip().strip('"')
    f = re.sub(r"([A-Za-z_]\w*)'", r"(!\1)", f)
    f = f.replace("!", " not ").replace("&", " and ").replace("*", " and ").replace("|", " or ").replace("+", " or ")
    if "^" in f:
        raise ValueError(f"xor in {function!r} is not read yet")
    return f


def evaluate(function: str, values: dict) -> int:
    expr = _python(function)
    names = set(re.findall(r"[A-Za-z_]\w*", expr)) - {"not", "and", "or"}
    missing = names - set(values)
    if missing:
        raise ValueError(f"function {function!r} names pins with no value: {sorted(missing)}")
    return int(bool(eval(expr, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))


def arcs(inputs: list, output: str, function: str) -> list:
    """Every related pin, output edge and side state under which the output follows the pin."""
    found = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        senses = set()
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low, high = evaluate(function, side | {pin: 0}), evaluate(function, side | {pin: 1})
            if low != high:
                senses.add("positive_unate" if high > low else "negative_unate")
                states.append((tuple(side.items()), high > low))
        if not states:
            continue
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        for side, positive in states:
            for in_edge in ("rise", "fall"):
                out_edge = in_edge if positive else ("fall" if in_edge == "rise" else "rise")
                found.append(Arc(pin, output, out_edge, in_edge, side, sense))
    if not found:
        raise ValueError(f"no input of {inputs} moves {output} = {function!r}")
    return found

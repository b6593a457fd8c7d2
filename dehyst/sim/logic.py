# ------------------------------------------------------------------------------
# logic.py   Liberty function strings: evaluation, senses, side states
# ------------------------------------------------------------------------------

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")
OPERATORS = {"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ", "^": " != ",
             "(": "(", ")": ")"}


class LogicError(Exception):
    pass


def compile_function(text, pins):
    """Python expression of a Liberty function over the named pins."""
    parts = []
    names = set()
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, symbol = match.groups()
        if name:
            if name not in pins:
                raise LogicError(f"function {text!r} names {name}, which is not an input")
            names.add(name)
            parts.append(f"bool(v[{name!r}])")
        elif symbol in OPERATORS:
            parts.append(OPERATORS[symbol])
        else:
            raise LogicError(f"function {text!r} has an unknown symbol {symbol!r}")
        position = match.end()
    if not names:
        raise LogicError(f"function {text!r} reads no input")
    source = "".join(parts).strip()
    try:
        code = compile(source, "<function>", "eval")
        eval(code, {}, {"v": {pin: False for pin in pins}})
    except SyntaxError:
        raise LogicError(f"function {text!r} is garbled") from None
    return code


class Function:
    """One output's function of the cell's inputs."""

    def __init__(self, text, pins):
        self.text = text
        self.pins = list(pins)
        self.code = compile_function(text, self.pins)

    def __call__(self, values):
        return int(bool(eval(self.code, {}, {"v": values})))

    def states(self, pins=None):
        pins = self.pins if pins is None else pins
        for bits in itertools.product((0, 1), repeat=len(pins)):
            yield dict(zip(pins, bits))

    def side_states(self, pin, fixed=None):
        """States of the other inputs under which pin moves the output, with its sense there."""
        fixed = fixed or {}
        others = [other for other in self.pins if other != pin and other not in fixed]
        found = []
        for state in self.states(others):
            state.update(fixed)
            low = self({**state, pin: 0})
            high = self({**state, pin: 1})
            if low != high:
                found.append((state, "positive_unate" if high else "negative_unate"))
        return found

    def sense(self, pin):
        senses = {sense for _, sense in self.side_states(pin)}
        if not senses:
            raise LogicError(f"output {self.text!r} does not depend on {pin}")
        return senses.pop() if len(senses) == 1 else "non_unate"


def when(state):
    """Liberty when string of a state, '' for none."""
    return "&".join(pin if value else f"!{pin}" for pin, value in sorted(state.items()))

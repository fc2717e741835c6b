"""Read the .param values of an ngspice deck, as the simulator will see them."""
import math
import re
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*(?![\w.])",
                    re.IGNORECASE)
FUNCTIONS = {"floor": math.floor, "ceil": math.ceil, "abs": abs, "min": min, "max": max,
             "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "pi": math.pi}


class DeckError(ValueError):
    pass


def _conditional(expression):
    # ngspice's c ? a : b, right-associative, as Python's (a if c else b)
    if "?" not in expression:
        return expression
    condition, rest = expression.split("?", 1)
    depth = 0
    for index, character in enumerate(rest):
        if character == "?":
            depth += 1
        elif character == ":":
            if depth == 0:
                chosen, other = rest[:index], rest[index + 1:]
                return f"(({_conditional(chosen)}) if ({condition}) else ({_conditional(other)}))"
            depth -= 1
    raise ValueError(f"a ? without its : in {expression}")


def _python(expression):
    def number(match):
        value = float(match.group(1))
        suffix = (match.group(2) or "").lower()
        return repr(value * SUFFIX.get(suffix, 1.0))
    return _conditional(NUMBER.sub(number, expression.strip().strip("{}'")))


def _assignments(text):
    # join continuation lines, keep .param lines only
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", words[1]):
                yield name.lower(), value


def read_params(path):
    """Every .param of the deck as a float; a later definition wins, as in ngspice."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no deck at {path}")
    raw = dict(_assignments(path.read_text()))
    values = {}

    def evaluate(name, stack=()):
        if name in values:
            return values[name]
        if name in stack:
            raise DeckError(f"{path}: parameter {name} refers to itself")
        if name not in raw:
            raise DeckError(f"{path}: no parameter {name}")
        try:
            expression = _python(raw[name])
        except ValueError as error:
            raise DeckError(f"{path}: cannot read {name} = {raw[name]}: {error}") from error
        names = {word for word in re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression)
                 if word not in FUNCTIONS and word not in ("if", "else")}
        scope = {word: evaluate(word.lower(), stack + (name,)) for word in names}
        try:
            values[name] = float(eval(expression, {"__builtins__": {}}, FUNCTIONS | scope))
        except Exception as error:
            raise DeckError(f"{path}: cannot evaluate {name} = {raw[name]}: {error}") from error
        return values[name]

    for name in raw:
        evaluate(name)
    return values

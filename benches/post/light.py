# ==============================================================================
# light.py   photocurrent schedule of a row deck
# ==============================================================================

import ast
import operator
import re

from tables import MeasureError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER   = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(?![\w.])",
                      re.IGNORECASE)
PARAM    = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", re.IGNORECASE)
FUNCTION = re.compile(r"^\s*\.func\s+light\s*\(\s*t\s*\)\s*=\s*(.+?)\s*$", re.IGNORECASE)

OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos,
    ast.Gt: operator.gt, ast.Lt: operator.lt, ast.GtE: operator.ge, ast.LtE: operator.le,
}


def _python(text):
    """A SPICE expression with its number suffixes written out."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if "{" in text or "}" in text:
        raise MeasureError(f"can't read the expression {text!r}")

    def number(match):
        value = float(match.group(1))
        if match.group(2):
            value *= SUFFIXES[match.group(2).lower()]
        return repr(value)

    return NUMBER.sub(number, text)


def evaluate(text, names):
    """Value of a SPICE expression of numbers, names, + - * / and comparisons."""
    source = _python(text)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise MeasureError(f"can't read the expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise MeasureError(f"{node.id} is not defined for {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](walk(node.left), walk(node.comparators[0])))
        raise MeasureError(f"can't read the expression {text!r}")

    return walk(tree)


def read_deck(texts, names=None):
    """Parameters and the light(t) expression of deck texts read in order."""
    names = dict(names or {})
    light = None
    for text in texts:
        for line in text.splitlines():
            match = PARAM.match(line)
            if match:
                names[match.group(1).lower()] = evaluate(match.group(2), names)
                continue
            match = FUNCTION.match(line)
            if match:
                light = match.group(1)
    if light is None:
        raise MeasureError("no .func light(t) in the deck")
    return names, light


def schedule(light, names, stop, grid=10e-9, resolution=1e-12):
    """Steps of light(t) from 0 to stop as (time, amperes), the first at 0."""
    def at(t):
        return evaluate(light, {**names, "t": t})

    steps = [(0.0, at(0.0))]
    count = int(round(stop / grid))
    before = steps[0][1]
    for index in range(1, count + 1):
        t = index * grid
        value = at(t)
        if value != before:
            low, high = t - grid, t
            while high - low > resolution:
                middle = (low + high) / 2
                if at(middle) == before:
                    low = middle
                else:
                    high = middle
            steps.append((high, value))
            before = value
    return steps

#!/usr/bin/env python3
# ============================================================================
# liberty_logic.py   cell functions from Liberty, reset values of a netlist
# ============================================================================

import re
from dataclasses import dataclass, field


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Boolean functions
# ----------------------------------------------------------------------------
# A function is a nested tuple: ("var", name), ("const", 0 or 1), ("not", a),
# ("and", a, b), ("or", a, b), ("xor", a, b). Values are 0, 1 or None (unknown).
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(.))")


def parse_function(text):
    tokens = []
    for match in TOKEN.finditer(text.strip()):
        name, const, symbol = match.groups()
        if name:
            tokens.append(("var", name))
        elif const:
            tokens.append(("const", int(const)))
        elif symbol and not symbol.isspace():
            tokens.append(("op", symbol))
    if not tokens:
        raise LogicError(f"empty function {text!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LogicError(f"incomplete function {text!r}")
        position += 1
        return tokens[position - 1]

    def starts_operand(token):
        return token[0] in ("var", "const") or token in (("op", "("), ("op", "!"))

    def unary():
        token = take()
        if token == ("op", "!"):
            node = ("not", unary())
        elif token == ("op", "("):
            node = disjunction()
            if take() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in {text!r}")
        elif token[0] in ("var", "const"):
            node = token
        else:
            raise LogicError(f"unexpected {token[1]!r} in {text!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def exclusive():
        node = unary()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, unary())
        return node

    def conjunction():
        node = exclusive()
        while peek() in (("op", "*"), ("op", "&")) or starts_operand(peek()):
            if peek()[0] == "op" and peek()[1] in "*&":
                take()
            node = ("and", node, exclusive())
        return node

    def disjunction():
        node = conjunction()
        while peek() in (("op", "+"), ("op", "|")):
            take()
            node = ("or", node, conjunction())
        return node

    tree = disjunction()
    if position != len(tokens):
        raise LogicError(f"trailing {tokens[position][1]!r} in {text!r}")
    return tree


def evaluate(tree, values):
    """Three-valued value of a function, None where it is unknown."""
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "var":
        return values.get(tree[1])
    if kind == "not":
        value = evaluate(tree[1], values)
        return None if value is None else 1 - value
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        if left == 0 or right == 0:
            return 0
        return None if left is None or right is None else 1
    if kind == "or":
        if left == 1 or right == 1:
            return 1
        return None if left is None or right is None else 0
    return None if left is None or right is None else left ^ right


# ----------------------------------------------------------------------------
# Liberty cells
# ----------------------------------------------------------------------------
@dataclass
class Cell:
    name: str
    outputs: dict = field(default_factory=dict)
    states: list = field(default_factory=list)


@dataclass
class State:
    names: tuple
    clear: tuple = None
    preset: tuple = None


LIBERTY_ITEM = re.compile(r"""(\w+)\s*\(([^()]*)\)\s*\{|(\})|(\w+)\s*:\s*("[^"]*"|[^;{}]*?)\s*;""")


def read_cells(text, wanted):
    """Output functions and registers of the wanted cells of a Liberty text."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    cells, stack, cell, pin, state = {}, [], None, None, None
    for match in LIBERTY_ITEM.finditer(text):
        group, argument, close, attribute, value = match.groups()
        if group:
            stack.append(group)
            argument = argument.strip().strip('"')
            if group == "cell" and argument in wanted:
                cell = cells[argument] = Cell(argument)
            elif cell and group == "pin" and len(stack) == 3:
                pin = argument
            elif cell and group in ("ff", "latch") and len(stack) == 3:
                state = State(tuple(name.strip() for name in argument.split(",")))
                cell.states.append(state)
        elif close:
            if not stack:
                raise LogicError("unbalanced braces in the Liberty file")
            ended = stack.pop()
            if ended == "cell":
                cell = None
            elif ended == "pin" and len(stack) == 2:
                pin = None
            elif ended in ("ff", "latch") and len(stack) == 2:
                state = None
        elif cell and len(stack) == 3:
            value = value.strip().strip('"')
            if pin and attribute == "function":
                cell.outputs[pin] = parse_function(value)
            elif state and attribute == "clear":
                state.clear = parse_function(value)
            elif state and attribute == "preset":
                state.preset = parse_function(value)
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise LogicError(f"cells not in the Liberty file: {', '.join(missing)}")
    return cells


def state_in_reset(state, values):
    """Values of a register's state variables while its clear or preset acts."""
    clear = evaluate(state.clear, values) if state.clear else 0
    preset = evaluate(state.preset, values) if state.preset else 0
    if clear == 1 and preset == 0:
        level = 0
    elif preset == 1 and clear == 0:
        level = 1
    else:
        return {name: None for name in state.names}
    result = {state.names[0]: level}
    if len(state.names) > 1:
        result[state.names[1]] = 1 - level
    return result


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def reset_values(module, cells, inputs):
    """Settled value of every net bit of a Yosys JSON module with the given inputs.

    inputs maps a port name to 0, 1 or None. A register takes the value its
    clear or preset forces and is unknown otherwise, so only the state that
    reset alone sets is found.
    """
    values = {bit: None for cell in module["cells"].values() for bits in cell["connections"].values()
              for bit in bits if bit not in ("0", "1")}
    for name, value in inputs.items():
        if name not in module["ports"]:
            raise LogicError(f"no port {name}")
        for bit in module["ports"][name]["bits"]:
            values[bit] = value

    def pin_value(bit):
        return int(bit) if bit in ("0", "1") else values.get(bit)

    for _ in range(4 * len(module["cells"]) + 4):
        changed = False
        for instance, cell in module["cells"].items():
            model = cells.get(cell["type"])
            if model is None:
                raise LogicError(f"{instance}: cell {cell['type']} has no Liberty function")
            local = {pin: pin_value(bits[0]) for pin, bits in cell["connections"].items()
                     if cell["port_directions"].get(pin) == "input"}
            for state in model.states:
                local.update(state_in_reset(state, local))
            for pin, function in model.outputs.items():
                bits = cell["connections"].get(pin)
                if not bits or bits[0] in ("0", "1"):
                    continue
                value = evaluate(function, local)
                if values.get(bits[0]) != value:
                    values[bits[0]] = value
                    changed = True
        if not changed:
            return values
    raise LogicError("the netlist does not settle in reset (a loop that oscillates)")

import itertools
import re

from .project import KitError, short_name

# latch nodes of each flip-flop, as Magic names them in the kit's layout
# The slave node follows the stored variable. The master node holds it while
# the clock is at its capturing level and follows next_state otherwise.
NODES = {
    "sdfrtp_4": {"a_1592_47#": "slave", "a_1245_303#": "master"},
}

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


# Liberty functions

def tokens(text):
    items, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise KitError(f"function '{text}' has '{text[position:].strip()[:1]}' at {position}")
        if match.group(1):
            items.append(("pin", match.group(1)))
        elif match.group(2):
            items.append(("constant", int(match.group(2))))
        else:
            items.append(("operator", match.group(3)))
        position = match.end()
    if not items:
        raise KitError("function is empty")
    return items


def parse(text):
    """A Liberty function as a tree; ! and ' negate, & * and a space AND, | + OR and ^ XOR."""
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def starts_factor():
        kind, value = peek()
        return kind in ("pin", "constant") or value in ("!", "(")

    def expression():
        node = xor()
        while peek()[1] in ("|", "+"):
            take()
            node = ("or", node, xor())
        return node

    def xor():
        node = product()
        while peek()[1] == "^":
            take()
            node = ("xor", node, product())
        return node

    def product():
        node = factor()
        while peek()[1] in ("&", "*") or starts_factor():
            if peek()[1] in ("&", "*"):
                take()
            node = ("and", node, factor())
        return node

    def factor():
        kind, value = peek()
        if kind is None:
            raise KitError(f"function '{text}' ends early")
        if value == "!":
            take()
            node = ("not", factor())
        elif value == "(":
            take()
            node = expression()
            if peek()[1] != ")":
                raise KitError(f"function '{text}' has unbalanced parentheses")
            take()
        elif kind in ("pin", "constant"):
            node = take()
        else:
            raise KitError(f"function '{text}' has '{value}' where a pin belongs")
        while peek()[1] == "'":
            take()
            node = ("not", node)
        return node

    tree = expression()
    if position != len(items):
        raise KitError(f"function '{text}' has '{items[position][1]}' after its end")
    return tree


def names(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(child) for child in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise KitError(f"function names {tree[1]}, which has no level here")
        return int(levels[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def value(text, levels):
    return evaluate(parse(text), levels)


# Stored states

def when_string(pins, levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(pins, levels))


def output(entry):
    """The output pin that shows the stored variable, and whether it shows it inverted."""
    flop = entry["ff"]
    outputs = [pin for pin in entry["pins"] if pin["direction"] == "output"]
    if len(outputs) != 1:
        raise KitError(f"{entry['name']}: {len(outputs)} outputs, a flip-flop muvec solves has one")
    function = outputs[0].get("function", "").replace("(", "").replace(")", "").strip()
    if function not in flop["names"][:2]:
        raise KitError(f"{entry['name']}: output {outputs[0]['name']} is '{function}', "
                       f"not a variable of ff ({', '.join(flop['names'])})")
    return outputs[0]["name"], function == flop["names"][1]


def state_pins(entry):
    """The pins a when string names: the inputs, and the output of a flip-flop."""
    if entry.get("ff") is None:
        return list(entry["inputs"])
    return list(entry["inputs"]) + [output(entry)[0]]


def clock(entry):
    """The clock pin and the level at which the master holds."""
    text = entry["ff"]["attributes"].get("clocked_on", "").strip()
    match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", text)
    if not match or match.group(2) not in entry["inputs"]:
        raise KitError(f"{entry['name']}: clocked_on '{text}' is not an input pin")
    return match.group(2), 0 if match.group(1) else 1


def forced(entry, vector):
    """The stored level that clear or preset forces at this vector, or None."""
    attributes = entry["ff"]["attributes"]
    if "clear" in attributes and value(attributes["clear"], vector):
        return 0
    if "preset" in attributes and value(attributes["preset"], vector):
        return 1
    return None


def latch_levels(entry, vector, stored):
    """The level each latch node of the cell must hold in a stored state."""
    nodes = NODES.get(short_name(entry["name"]))
    if nodes is None:
        raise KitError(f"{entry['name']} has no latch nodes in muvec's table")
    pin, holding = clock(entry)
    master = stored if vector[pin] == holding else value(entry["ff"]["attributes"]["next_state"], vector)
    levels = {"slave": stored, "master": master}
    return {node: levels[role] for node, role in nodes.items()}


def write_vector(entry, vector, stored):
    """Inputs before the capturing edge: clock away from its holding level, no clear or
    preset, next_state at the stored level, and as few pins unlike the target as can be."""
    pin, holding = clock(entry)
    others = [name for name in entry["inputs"] if name != pin]
    best = None
    for levels in itertools.product((0, 1), repeat=len(others)):
        candidate = dict(zip(others, levels))
        candidate[pin] = 1 - holding
        if forced(entry, candidate) is not None:
            continue
        if value(entry["ff"]["attributes"]["next_state"], candidate) != stored:
            continue
        distance = sum(candidate[name] != vector[name] for name in others)
        if best is None or distance < best[0]:
            best = (distance, candidate)
    if best is None:
        raise KitError(f"{entry['name']}: no input vector writes {stored} with clear and preset released")
    return {name: best[1][name] for name in entry["inputs"]}


def stored_levels(entry):
    """Every input vector with the stored variable at 0 and at 1, except where clear or preset decides it."""
    inputs = entry["inputs"]
    pin, inverted = output(entry)
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, levels))
        decided = forced(entry, vector)
        for stored in (0, 1):
            if decided is not None and stored != decided:
                continue
            shown = stored ^ inverted
            states.append({"vector": vector, "when": when_string(inputs + [pin], list(levels) + [shown]),
                           "stored": stored, "output": {pin: shown}})
    return states


def stored_states(entry):
    """The stored states, each with the latch levels it must hold and the vector that writes it."""
    states = stored_levels(entry)
    for state in states:
        state["nodes"] = latch_levels(entry, state["vector"], state["stored"])
        state["write"] = write_vector(entry, state["vector"], state["stored"])
    return states

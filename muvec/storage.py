import itertools
import re

from .project import KitError

# latch node search
# A storing node swings by this share of VDD between the two write runs of a
# pair. A floating node of sdfrtp_4 swung by 0.66 VDD at CLK=0, so half of VDD
# would take it.
SEPARATION = 0.9
# a node within this share of VDD of its rail is at that level, as read back
LEVEL_TOLERANCE = 0.1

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


def shown(entry):
    """Each output that shows the stored variable, with whether it shows it inverted."""
    flop = entry["ff"]
    variables = flop["names"][:2]
    outputs = [pin for pin in entry["pins"] if pin["direction"] == "output"]
    if not outputs:
        raise KitError(f"{entry['name']}: no output, a flip-flop muvec solves shows its variable on one")
    pins = {}
    for pin in outputs:
        function = pin.get("function", "").replace("(", "").replace(")", "").strip()
        if function not in variables:
            raise KitError(f"{entry['name']}: output {pin['name']} is '{function}', "
                           f"not a variable of ff ({', '.join(flop['names'])})")
        if function in [variables[inverted] for inverted in pins.values()]:
            raise KitError(f"{entry['name']}: two outputs show {function}")
        pins[pin["name"]] = function == variables[1]
    return pins


def state_pins(entry):
    """The pins a when string names: the inputs, and the outputs of a flip-flop."""
    if entry.get("ff") is None:
        return list(entry["inputs"])
    return list(entry["inputs"]) + list(shown(entry))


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


def bound_value(tree, names, vector, stored):
    """A function of the inputs and of the flop's own variables, held at the stored level."""
    return evaluate(tree, {**vector, names[0]: stored, names[1]: 1 - stored})


def captured_value(tree, names, vector):
    """The level a capturing edge writes whatever is stored, or None where next_state
    follows the stored level (an enable flop with its enable low)."""
    levels = {bound_value(tree, names, vector, stored) for stored in (0, 1)}
    return levels.pop() if len(levels) == 1 else None


def next_level(entry, vector, stored):
    """next_state at this vector, with the flop's own variables at the stored level."""
    return bound_value(parse(entry["ff"]["attributes"]["next_state"]), entry["ff"]["names"], vector, stored)


def captured(entry, vector):
    return captured_value(parse(entry["ff"]["attributes"]["next_state"]), entry["ff"]["names"], vector)


def latch_levels(entry, latch, vector, stored):
    """The level each latch node must hold in a stored state; latch gives each
    role's node and whether it shows the variable inverted."""
    pin, holding = clock(entry)
    master = stored if vector[pin] == holding else next_level(entry, vector, stored)
    levels = {"slave": stored, "master": master}
    return {found["node"]: levels[role] ^ found["inverted"] for role, nodes in latch.items() for found in nodes}


def write_vector(entry, vector, stored):
    """Inputs before the capturing edge: clock away from its holding level, no clear or
    preset, next_state at the stored level whatever is stored, and as few pins unlike
    the target as can be."""
    pin, holding = clock(entry)
    others = [name for name in entry["inputs"] if name != pin]
    best = None
    for levels in itertools.product((0, 1), repeat=len(others)):
        candidate = dict(zip(others, levels))
        candidate[pin] = 1 - holding
        if forced(entry, candidate) is not None or captured(entry, candidate) != stored:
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
    outputs = shown(entry)
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, levels))
        decided = forced(entry, vector)
        for stored in (0, 1):
            if decided is not None and stored != decided:
                continue
            output = {pin: stored ^ inverted for pin, inverted in outputs.items()}
            states.append({"vector": vector, "when": when_string(inputs + list(output),
                                                                 list(levels) + list(output.values())),
                           "stored": stored, "output": output})
    return states


def stored_states(entry):
    """The stored states, each with the vector that writes it."""
    states = stored_levels(entry)
    for state in states:
        state["write"] = write_vector(entry, state["vector"], state["stored"])
    return states


# Latch nodes

def pairs(states):
    """State numbers by input vector, for the vectors solved at both stored levels."""
    found = {}
    for number, state in enumerate(states):
        key = tuple(sorted(state["vector"].items()))
        found.setdefault(key, {})[state["stored"]] = number
    return [(dict(key), members[0], members[1]) for key, members in found.items() if set(members) == {0, 1}]


def separating(pair_list, ends, nodes, vdd):
    """The nodes that swing by SEPARATION of VDD with one sign in every pair, each with
    whether it falls as the stored level rises."""
    found = {}
    for node in nodes:
        swings = [ends[high][node] - ends[low][node] for _, low, high in pair_list]
        if pair_list and all(abs(swing) >= SEPARATION * vdd for swing in swings):
            signs = {swing > 0 for swing in swings}
            if len(signs) == 1:
                found[node] = not signs.pop()
    return found


def follows(entry, states, ends, node, inverted, vdd):
    """Whether a node sits at next_state in every transparent-clock state where
    next_state does not follow the stored level."""
    pin, holding = clock(entry)
    checked = 0
    for number, state in enumerate(states):
        if state["vector"][pin] == holding or captured(entry, state["vector"]) is None:
            continue
        level = captured(entry, state["vector"]) ^ inverted
        if abs(ends[number][node] - vdd * level) > LEVEL_TOLERANCE * vdd:
            return False
        checked += 1
    return checked > 0


def pick(candidates, role, name):
    """The candidates of IQ's sense where there are any, else those of IQ_N's. Every
    node left follows the one variable, so each is read back."""
    if not candidates:
        raise KitError(f"{name}: no {role} node found by the write runs")
    plain = [node for node, inverted in sorted(candidates.items()) if not inverted]
    return [{"node": node, "inverted": candidates[node]} for node in (plain or sorted(candidates))]


def find_latch(entry, states, ends, vdd):
    """The slave and master nodes, from the final node voltages of the write runs.
    ends holds each state's node voltages by state number."""
    name = entry["name"]
    pin, holding = clock(entry)
    missing = [number for number in range(len(states)) if not ends.get(number)]
    if missing:
        raise KitError(f"{name}: no node voltages of write run {missing[0]}")
    nodes = sorted(set.intersection(*(set(ends[number]) for number in range(len(states)))))
    released = [pair for pair in pairs(states) if forced(entry, pair[0]) is None]
    holds = [pair for pair in released if pair[0][pin] == holding]
    opens = [pair for pair in released if pair[0][pin] != holding]
    if not holds or not opens:
        raise KitError(f"{name}: write runs hold no pair at both clock levels with clear and preset released")

    storing = separating(holds, ends, nodes, vdd)
    if not storing:
        raise KitError(f"{name}: no node separates by {SEPARATION:.0%} of VDD with one sign in every "
                       f"clock-holding pair, so the cell stores nothing muvec can read back")
    slaves = {node: inverted for node, inverted in separating(opens, ends, storing, vdd).items()
              if inverted == storing[node]}
    masters = {node: inverted for node, inverted in storing.items()
               if node not in slaves and follows(entry, states, ends, node, inverted, vdd)}
    return {"slave": pick(slaves, "slave", name), "master": pick(masters, "master", name)}

"""Liberty function strings: parsing, evaluation, the side states that let an input reach an output, and when conditions."""

import itertools
import re


class FunctionError(ValueError):
    pass


_TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])")


def _tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"function {text!r} has an unreadable part at {text[position:]!r}")
        found.append(match[1])
        position = match.end()
    return found


def parse(text):
    """A nested tuple: ('pin', name), ('const', 0 or 1), ('not', x), ('and'|'or'|'xor', a, b)."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        node = exclusive()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, exclusive())
        return node

    def exclusive():
        node = both()
        while peek() == "^":
            take()
            node = ("xor", node, both())
        return node

    def both():
        node = unary()
        while peek() in ("&", "*"):
            take()
            node = ("and", node, unary())
        return node

    def unary():
        if peek() == "!":
            take()
            return ("not", unary())
        node = atom()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def atom():
        token = peek()
        if token is None:
            raise FunctionError(f"function {text!r} ends early")
        take()
        if token == "(":
            node = either()
            if peek() != ")":
                raise FunctionError(f"function {text!r} has an unclosed '('")
            take()
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            return ("pin", token)
        raise FunctionError(f"function {text!r} has {token!r} where a pin belongs")

    tree = either()
    if position != len(tokens):
        raise FunctionError(f"function {text!r} has trailing {' '.join(tokens[position:])!r}")
    return tree


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(child) for child in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise FunctionError(f"no level given for pin {tree[1]}")
        return int(levels[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    a, b = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def side_states(tree, inputs, pin):
    """[(state, sense)] for each level of the other inputs at which pin moves the output.

    state maps every other input to 0 or 1; sense is 'positive' when the output follows the pin and
    'negative' when it opposes it.
    """
    others = [name for name in inputs if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low, high = evaluate(tree, {**state, pin: 0}), evaluate(tree, {**state, pin: 1})
        if low != high:
            found.append((state, "positive" if high else "negative"))
    return found


def timing_sense(senses):
    senses = set(senses)
    if senses == {"positive"}:
        return "positive_unate"
    if senses == {"negative"}:
        return "negative_unate"
    if senses == {"positive", "negative"}:
        return "non_unate"
    raise FunctionError("an arc with no side state has no timing sense")


def when(state):
    """Liberty condition text for a state, in input order: 'A&!B'."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def arcs(tree, inputs, output):
    """{pin: [(state, sense)]} of every input that the output's function reads, in input order."""
    read = pins(tree)
    strangers = sorted(read - set(inputs))
    if strangers:
        raise FunctionError(f"the function of {output} reads {', '.join(strangers)}, "
                            f"which {'is' if len(strangers) == 1 else 'are'} not an input of the cell")
    found = {}
    for pin in inputs:
        if pin not in read:
            continue
        states = side_states(tree, inputs, pin)
        if not states:
            raise FunctionError(f"arc {pin} -> {output} has no side state at which {pin} moves {output}")
        found[pin] = states
    return found


def condition(states):
    """Liberty condition text that holds in exactly these states: 'A0&!A1' or '(A0&!A1) | (!A0&A1)'."""
    if not states:
        raise FunctionError("a condition needs at least one state")
    if len(states) == 1:
        return when(states[0])
    return " | ".join(f"({when(state)})" if len(state) > 1 else when(state) for state in states)


def sense_conditions(states):
    """{sense: (states, condition text)} of an arc's side states, positive first."""
    found = {}
    for sense in ("positive", "negative"):
        members = [state for state, other in states if other == sense]
        if members:
            found[sense] = (members, condition(members))
    unknown = {sense for _, sense in states} - set(found)
    if unknown:
        raise FunctionError(f"side states have senses {', '.join(sorted(unknown))}, not positive or negative")
    return found


def satisfying(tree, inputs):
    """Every state of the inputs, as {pin: level} in input order, in which the condition holds."""
    strangers = sorted(pins(tree) - set(inputs))
    if strangers:
        raise FunctionError(f"the condition names {', '.join(strangers)}, outside {', '.join(inputs) or 'no input'}")
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    return [state for state in states if evaluate(tree, state)]


def parse_when(text, inputs):
    """The tree of a when condition over the cell's inputs; fails on garbled text, on a pin that is
    not an input, and on a condition that no state of the inputs satisfies."""
    try:
        tree = parse(text)
    except FunctionError as error:
        raise FunctionError(f"when condition {text!r} does not parse: {error}") from None
    strangers = sorted(pins(tree) - set(inputs))
    if strangers:
        raise FunctionError(f"when condition {text!r} names {', '.join(strangers)}, "
                            f"not an input of the cell ({', '.join(inputs)})")
    if not satisfying(tree, inputs):
        raise FunctionError(f"when condition {text!r} holds in no state of the inputs {', '.join(inputs)}")
    return tree

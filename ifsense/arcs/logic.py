# Boolean functions of Liberty

import itertools
import operator
import re

TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?|[01](?!\d)|[!'^&*|+()]|(?P<bad>\d+|\S)")
OPERATIONS = {"and": operator.and_, "or": operator.or_, "xor": operator.xor}
LEVELS = (("or", ("|", "+")), ("and", ("&", "*")), ("xor", ("^",)))


class LogicError(Exception):
    pass


class _Parser:
    def __init__(self, text):
        self.text, self.index = text, 0
        self.tokens = [(match.group(), match.start() + 1, match.lastgroup) for match in TOKEN.finditer(text)]
        for symbol, column, bad in self.tokens:
            if bad:
                self.fail(f"unexpected {symbol!r} at column {column}")

    def fail(self, problem):
        raise LogicError(f"function {self.text!r}: {problem}")

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else ""

    def parse(self):
        if not self.tokens:
            self.fail("nothing to parse")
        tree = self.parse_level(0)
        if self.index < len(self.tokens):
            symbol, column, _ = self.tokens[self.index]
            self.fail(f"{symbol!r} at column {column} has no matching '('")
        return tree

    def parse_level(self, depth):
        if depth == len(LEVELS):
            return self.parse_not()
        kind, symbols = LEVELS[depth]
        tree = self.parse_level(depth + 1)
        while True:
            # take an operand that follows directly as a product
            symbol = self.peek()
            if symbol in symbols:
                self.index += 1
            elif kind != "and" or not (symbol in ("!", "(") or symbol[:1].isalnum() or symbol[:1] == "_"):
                return tree
            tree = (kind, tree, self.parse_level(depth + 1))

    def parse_not(self):
        if self.peek() == "!":
            self.index += 1
            return ("not", self.parse_not())
        tree = self.parse_operand()
        while self.peek() == "'":
            self.index += 1
            tree = ("not", tree)
        return tree

    def parse_operand(self):
        if self.index == len(self.tokens):
            self.fail(f"operator {self.tokens[-1][0]!r} at the end has no operand")
        symbol, column, _ = self.tokens[self.index]
        self.index += 1

        # read a bracketed group, a constant or a name
        if symbol == "(":
            tree = self.parse_level(0)
            if self.peek() != ")":
                self.fail(f"'(' at column {column} is never closed")
            self.index += 1
            return tree
        if symbol in ("0", "1"):
            return ("constant", int(symbol))
        if symbol[0].isalpha() or symbol[0] == "_":
            return ("name", symbol)

        # name the misplaced operator
        if self.index == 1:
            self.fail(f"{symbol!r} at column {column} has no left operand")
        self.fail(f"{symbol!r} at column {column} follows {self.tokens[self.index - 2][0]!r}")


def parse(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        text = text[1:-1].strip()
    return _Parser(text).parse()


def _tree(text_or_expression):
    return parse(text_or_expression) if isinstance(text_or_expression, str) else text_or_expression


def _names(tree):
    if tree[0] == "name":
        return {tree[1]}
    return set().union(*(_names(branch) for branch in tree[1:] if isinstance(branch, tuple)))


def _value(tree, levels):
    if tree[0] == "name":
        return levels[tree[1]]
    if tree[0] == "constant":
        return tree[1]
    if tree[0] == "not":
        return 1 - _value(tree[1], levels)
    return OPERATIONS[tree[0]](_value(tree[1], levels), _value(tree[2], levels))


def _renamed(tree, rename):
    if tree[0] == "name":
        return ("name", rename.get(tree[1], tree[1]))
    return tree[:1] + tuple(_renamed(branch, rename) if isinstance(branch, tuple) else branch for branch in tree[1:])


def variables(text_or_expression):
    return tuple(sorted(_names(_tree(text_or_expression))))


def evaluate(text_or_expression, levels):
    tree = _tree(text_or_expression)
    missing = sorted(_names(tree) - set(levels))
    if missing:
        raise LogicError(f"no level given for {', '.join(missing)}")
    return _value(tree, {name: 1 if level else 0 for name, level in levels.items()})


def truth_table(text_or_expression, names):
    tree = _tree(text_or_expression)
    extra = sorted(_names(tree) - set(names))
    if extra:
        raise LogicError(f"{', '.join(extra)} not among the names {', '.join(names)}")
    return tuple(_value(tree, dict(zip(names, row))) for row in itertools.product((0, 1), repeat=len(names)))


def equivalent(first, second, rename=None):
    first, second = _tree(first), _renamed(_tree(second), rename or {})
    names = sorted(_names(first) | _names(second))
    return truth_table(first, names) == truth_table(second, names)


def _order(term):
    # rank fewest literals first, then by position with true before negated before absent
    return (sum(bit is not None for bit in term), tuple(2 if bit is None else 1 - bit for bit in term))


def _primes(ones):
    current, primes = set(ones), set()
    while current:
        merged, used = set(), set()
        for term in current:
            for position, bit in enumerate(term):
                if bit is None:
                    continue
                partner = term[:position] + (1 - bit,) + term[position + 1:]
                if partner in current:
                    merged.add(term[:position] + (None,) + term[position + 1:])
                    used.add(term)
        primes |= current - used
        current = merged
    return sorted(primes, key=_order)


def _cover(primes, ones):
    size = {prime: _order(prime)[0] for prime in primes}
    covered = {prime: {row for row in ones if all(bit in (None, value) for bit, value in zip(prime, row))} for prime in primes}
    best = []

    def dominates(first, second, useful):
        if useful[second] == useful[first]:
            return _order(first) < _order(second)
        return useful[second] < useful[first] and size[first] <= size[second]

    def search(chosen, uncovered, allowed):
        if not uncovered:
            cost = (len(chosen), sum(size[prime] for prime in chosen), sorted(map(_order, chosen)))
            if not best or cost < best[0]:
                best[:] = [cost, chosen]
            return

        # drop primes that another prime, no larger, covers at least as well
        useful = {prime: covered[prime] & uncovered for prime in allowed}
        allowed = [prime for prime in allowed if not any(dominates(other, prime, useful) for other in allowed)]
        reach = {row: [prime for prime in allowed if row in covered[prime]] for row in uncovered}
        if not all(reach.values()):
            return

        # bound by rows that share no prime
        count, literals, seen = len(chosen), sum(size[prime] for prime in chosen), set()
        for row in sorted(uncovered, key=lambda row: (len(reach[row]), row)):
            if seen.isdisjoint(reach[row]):
                seen.update(reach[row])
                count, literals = count + 1, literals + min(size[prime] for prime in reach[row])
        if best and (count, literals) > best[0][:2]:
            return

        # branch on the row with the fewest primes over it
        # A prime is left out of the later branches once tried, because its own branch already saw every cover with it.
        row = min(uncovered, key=lambda row: (len(reach[row]), row))
        tried = set()
        for prime in sorted(reach[row], key=lambda prime: (-len(covered[prime] & uncovered), _order(prime))):
            tried.add(prime)
            search(chosen + [prime], uncovered - covered[prime], [other for other in allowed if other not in tried])

    search([], set(ones), primes)
    return sorted(best[1], key=_order)


def expression(names, ones):
    ones = {tuple(1 if bit else 0 for bit in row) for row in ones}
    if any(len(row) != len(names) for row in ones):
        raise LogicError(f"an assignment does not match the names {', '.join(names)}")
    if not ones:
        return "0"
    if len(ones) == 2 ** len(names):
        return "1"

    # write each product in the order of the names
    terms = _cover(_primes(ones), ones)
    return " | ".join("&".join(name if bit else "!" + name for name, bit in zip(names, term) if bit is not None) for term in terms)


def difference(text_or_expression, name, names):
    if name not in names:
        raise LogicError(f"{name} not among the names {', '.join(names)}")
    others = tuple(other for other in names if other != name)

    # compare the halves of the table with the name first
    table = truth_table(text_or_expression, (name,) + others)
    half = len(table) // 2
    rows = itertools.product((0, 1), repeat=len(others))
    return expression(others, {row for row, low, high in zip(rows, table[:half], table[half:]) if low != high})


def _terms(tree, kind):
    if tree[0] != kind:
        return [tree]
    return _terms(tree[1], kind) + _terms(tree[2], kind)


def _sdf(tree, text, outer=None):
    kind = tree[0]
    if kind == "name":
        return f"{tree[1]} == 1'b1"
    if kind == "not" and tree[1][0] == "name":
        return f"{tree[1][1]} == 1'b0"
    if kind == "not":
        return f"!({_sdf(tree[1], text)})"

    # bracket a sum inside a product only
    # OpenSTA's SDF reader ends the COND of a timing check at its first '(', so the products of a sum go
    # without brackets, which && binding tighter than || allows.
    if kind in ("and", "or"):
        joined = (" && " if kind == "and" else " || ").join(_sdf(term, text, kind) for term in _terms(tree, kind))
        return f"({joined})" if kind == "or" and outer == "and" else joined
    problem = "a constant" if kind == "constant" else "an exclusive or"
    raise LogicError(f"function {text!r}: {problem} has no SDF condition")


def sdf_condition(text_or_expression):
    """The condition in the form of SDF COND and Liberty sdf_cond: "SCD&!D" gives "SCD == 1'b1 && D == 1'b0"."""
    return _sdf(_tree(text_or_expression), str(text_or_expression))

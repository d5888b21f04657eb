# ----------------------------------------------------------------------
# rule_decks.py    read design rules back from the kit's DRC decks
# ----------------------------------------------------------------------
"""Readers for the rule read-back test (tests/test_rules.py).

Two decks of the kit state the design rules:

* Magic's technology file ``sky130A.tech``. Its ``drc`` section gives each
  rule as a statement whose message names the rule in parentheses, e.g.
  ``width allpoly,polyfill 150 "poly width < %d (poly.1a)"``. Some messages
  name an expression of rules, e.g. ``(via.1a + 2 * via.4a)``. Its
  ``cifoutput`` section holds the sizes the GDS writer grows (MASK).
* The KLayout deck ``sky130A_mr.drc``, whose checks end in
  ``.output("name", "message")`` with values in um.

``check_rules`` compares a dict of rule values in nm (areas in nm^2) with
the statements of both decks and returns one Verdict per rule.
"""

import os
import re
from dataclasses import dataclass, field
from fractions import Fraction

MAGIC_TECH = ("libs.tech", "magic", "sky130A.tech")
KLAYOUT_DECK = ("libs.tech", "klayout", "drc", "sky130A_mr.drc")


class DeckError(ValueError):
    """A deck cannot be read: a section, a value or a unit is missing or garbled."""


def kit_paths(environ=None):
    """Return (Magic tech file, KLayout deck) under $PDK_ROOT, or raise TechError."""
    from redpal.tech import kit_file  # raises TechError naming PDK_ROOT at import

    return kit_file(*MAGIC_TECH, environ=environ), kit_file(*KLAYOUT_DECK, environ=environ)


# ----------------------------------------------------------------------
# Rule names and expressions
# ----------------------------------------------------------------------

# Other spellings of the kit's rule names, mapped to the names of redpal.rules
_PREFIX_ALIASES = {
    "psdm": "psd",      # Magic: (licon.9 + psdm.5a)
    "nsdm": "nsd",
    "mcon": "ct",       # Magic: (mcon.1); the kit's rule table says ct.1
    "difftap": "diff/tap",   # KLayout: difftap.3
    "m1": "met1",       # KLayout: m1.2
    "m2": "met2",
    "m3": "met3",
    "m4": "met4",
    "m5": "met5",
}

_NAME = r"[A-Za-z][A-Za-z0-9_/]*\.[A-Za-z0-9_.]*[A-Za-z0-9_]"
_EXPR_TOKEN = re.compile(rf"\s*(?:(\d+)|({_NAME})|([-+*]))")


def canonical(name):
    """Return a kit rule name as redpal.rules spells it."""
    prefix, dot, rest = name.partition(".")
    return _PREFIX_ALIASES.get(prefix, prefix) + dot + rest


def parse_expression(text):
    """Parse 'a.1 + 2 * b.2 - c.3' into ({name: coefficient}, constant), or None."""
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = _EXPR_TOKEN.match(text, position)
        if not match:
            return None
        number, name, operator = match.groups()
        tokens.append(("num", int(number)) if number else
                      ("name", canonical(name)) if name else ("op", operator))
        position = match.end()
    if not tokens:
        return None

    coefficients, constant, sign, index = {}, 0, 1, 0
    while True:
        factor, name = 1, None
        while True:                       # term := factor ('*' factor)*
            if index >= len(tokens) or tokens[index][0] == "op":
                return None
            kind, item = tokens[index]
            if kind == "num":
                factor *= item
            elif name is None:
                name = item
            else:
                return None               # a product of two rules is not linear
            index += 1
            if index < len(tokens) and tokens[index] == ("op", "*"):
                index += 1
                continue
            break
        if name is None:
            constant += sign * factor
        else:
            coefficients[name] = coefficients.get(name, 0) + sign * factor
        if index == len(tokens):
            return coefficients, constant
        kind, item = tokens[index]
        if kind != "op" or item == "*":
            return None
        sign = 1 if item == "+" else -1
        index += 1


# ----------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------


@dataclass
class Statement:
    """One rule statement of a deck, its value in nm (or nm^2)."""

    deck: str                 # "magic" or "klayout"
    path: str
    line: int                 # first line of the statement
    text: str                 # the statement as written, continuations joined
    label: str                # the message's rule text, or the KLayout check name
    value: Fraction = None    # None: the statement names the rule but states no size
    area: bool = False
    expression: tuple = None  # ({name: coefficient}, constant), or None if not linear
    names: tuple = ()         # canonical rule names the statement mentions
    thick_oxide: bool = False  # an MV/HV statement, never a match for a low-voltage rule
    special: bool = False     # a standard-cell, SRAM-core or SONOS variant, never a match
    core_only: bool = False   # a KLayout check restricted to the SRAM core
    note: str = ""

    def where(self):
        return f"{os.path.basename(self.path)}:{self.line}"

    def show(self):
        value = "no size" if self.value is None else f"{_fmt(self.value)}{' nm^2' if self.area else ' nm'}"
        note = f" [{self.note}]" if self.note else ""
        return f"{self.where()} ({value}, '{self.label}'){note}: {self.text}"


def _fmt(number):
    number = Fraction(number)
    return str(number.numerator) if number.denominator == 1 else f"{float(number):g}"


# ----------------------------------------------------------------------
# Magic technology file
# ----------------------------------------------------------------------

_SECTION_END = re.compile(r"^\s*end\s*$")


def _section(lines, name):
    """Return [(line number, text)] of a top-level section, or None."""
    start = None
    for index, text in enumerate(lines):
        if start is None:
            if re.fullmatch(rf"{name}\s*", text):
                start = index
        elif _SECTION_END.match(text) and not text.startswith((" ", "\t")):
            return [(number + 1, lines[number]) for number in range(start + 1, index)]
    if start is not None:
        raise DeckError(f"section '{name}' has no closing 'end'")
    return None


def _statements(section):
    """Join continuation lines; yield (first line number, text) without comments."""
    buffer, first = "", None
    for number, text in section:
        stripped = text.strip()
        if not buffer and (not stripped or stripped.startswith("#")):
            continue
        if first is None:
            first = number
        if stripped.endswith("\\"):
            buffer += " " + stripped[:-1]
            continue
        buffer += " " + stripped
        yield first, " ".join(buffer.split())
        buffer, first = "", None
    if buffer:
        yield first, " ".join(buffer.split())


_TOKEN = re.compile(r'"[^"]*"|\S+')

# Position of the size among a statement's arguments (before the message)
_VALUE_AT = {
    "width": 1, "cifwidth": 1, "notch": 1,
    "spacing": 2, "cifspacing": 2, "surround": 2, "overhang": 2, "extend": 2,
    "edge4way": 2, "edge": 2,
    "widespacing": 3,            # layers wide-width layers distance
    "area": 1,                   # layers area width: the area is the rule
}
# Statements that carry a rule name but no size of that rule
_NO_VALUE = {"cifmaxwidth", "maxwidth", "angles", "rect_only", "exact_overlap", "off_grid",
             "cifarea"}
_SETTINGS = {"style", "scalefactor", "cifstyle", "variants"}
_THICK_OXIDE_WORD = re.compile(r"\b(MV|HV|LDNFET|LDPFET)\b|thick oxide", re.IGNORECASE)
# Variants of a rule for special devices, e.g. "Diffusion contact to standard cell gate
# < %d (licon.11)" at 50 where the rule for the other gates is 55
_SPECIAL_WORD = re.compile(r"\b(standard cell|SRAM|core|SONOS)\b", re.IGNORECASE)
_RULE_TEXT = re.compile(r"\(([^()]*)\)[^()]*$")


def _types(argument):
    """Return the layer types of a layer-list argument such as '~(*ndiff,*psd)/a'."""
    argument = argument.lstrip("~")
    argument = argument[1:].split(")")[0] if argument.startswith("(") else argument.split("/")[0]
    return [item.strip("*") for item in argument.split(",") if item.strip("*")]


def _is_thick_oxide(layer_arguments, message):
    if _THICK_OXIDE_WORD.search(message):
        return True
    for argument in layer_arguments:
        types = _types(argument)
        if types and all(t.lower().startswith(("mv", "hv")) for t in types):
            return True
    return False


def units(lines):
    """Return nm per DRC unit, from the cifoutput and drc scale factors."""
    cif = _section(lines, "cifoutput")
    if cif is None:
        raise DeckError("no cifoutput section: cannot tell the size of Magic's internal unit")
    for number, text in cif:
        words = text.split()
        if words[:1] == ["scalefactor"]:
            try:
                scale = Fraction(words[1])
            except (IndexError, ValueError):
                raise DeckError(f"line {number}: unreadable cifoutput scalefactor: {text.strip()}") from None
            unit = {"nanometers": 1, "angstroms": Fraction(1, 10)}.get(
                words[2] if len(words) > 2 else "", 10)   # default: centimicrons
            nm_per_internal = scale * unit
            break
    else:
        raise DeckError("cifoutput section has no scalefactor")
    drc = _section(lines, "drc")
    drc_scale = Fraction(1)
    for number, text in drc or ():
        words = text.split()
        if words[:1] == ["scalefactor"]:
            try:
                drc_scale = Fraction(words[1])
            except (IndexError, ValueError):
                raise DeckError(f"line {number}: unreadable drc scalefactor: {text.strip()}") from None
            break
    # DRC sizes are internal units / drc scalefactor; cifoutput sizes are in the unit
    return nm_per_internal / drc_scale, Fraction(unit)


def read_magic_drc(text, path="<text>"):
    """Return the rule statements of a Magic technology file's drc section."""
    lines = text.split("\n")
    drc = _section(lines, "drc")
    if drc is None:
        raise DeckError(f"{path}: no 'drc' section")
    nm_per_unit, _ = units(lines)

    statements, contact_offset = [], {}
    for number, joined in _statements(drc):
        tokens = _TOKEN.findall(joined)
        keyword = tokens[0]
        if keyword in _SETTINGS:
            continue
        messages = [index for index, token in enumerate(tokens) if token.startswith('"')]
        message = tokens[messages[-1]][1:-1] if messages else ""
        arguments = tokens[1:messages[-1]] if messages else tokens[1:]
        found = _RULE_TEXT.search(message)
        if keyword not in _VALUE_AT and keyword not in _NO_VALUE:
            raise DeckError(f"{path}:{number}: unknown drc statement '{keyword}': {joined}")
        if not found:
            continue
        label = found.group(1).strip()
        expression = parse_expression(label)
        names = tuple(sorted({canonical(name) for name in re.findall(_NAME, label)}))
        value, area = None, keyword == "area"
        layer_arguments = arguments
        if keyword in _VALUE_AT:
            at = _VALUE_AT[keyword]
            if len(arguments) <= at or not re.fullmatch(r"\d+", arguments[at]):
                got = arguments[at] if len(arguments) > at else "nothing"
                raise DeckError(f"{path}:{number}: '{keyword}' needs a whole number as argument "
                                f"{at + 1}, found {got}: {joined}")
            value = int(arguments[at]) * (nm_per_unit ** 2 if area else nm_per_unit)
            layer_arguments = [a for a in arguments[:at] if not re.fullmatch(r"\d+", a)]
        statement = Statement("magic", path, number, joined, label, value, area, expression,
                              names, _is_thick_oxide(layer_arguments, message),
                              bool(_SPECIAL_WORD.search(message)))

        # A contact type is drawn with its enclosure: 'v2' is via2.1a + 2 * via2.4 wide.
        if keyword == "width" and expression and len(arguments) > 0 and "," not in arguments[0]:
            coefficients, constant = expression
            doubled = [n for n, c in coefficients.items() if c == 2]
            if constant == 0 and len(coefficients) == 2 and len(doubled) == 1 \
                    and all(c in (1, 2) for c in coefficients.values()):
                contact_offset[arguments[0].split("/")[0]] = doubled[0]
        statements.append(statement)

    # A surround of a contact type measures from the drawn contact, so a message that
    # names one rule, e.g. (met3.4) on v2, states met3.4 - via2.4.
    for statement in statements:
        if not statement.text.startswith("surround ") or not statement.expression:
            continue
        coefficients, constant = statement.expression
        contact = _TOKEN.findall(statement.text)[1]
        offset = contact_offset.get(contact.split("/")[0]) if "," not in contact else None
        if offset and constant == 0 and len(coefficients) == 1 \
                and list(coefficients.values()) == [1] and offset not in coefficients:
            (name,) = coefficients
            statement.expression = ({name: 1, offset: -1}, 0)
            statement.names = tuple(sorted({name, offset}))
            statement.note = f"on contact type {contact.split('/')[0]}: read as {name} - {offset}"
    return statements


def read_magic_mask(text, path="<text>"):
    """Return {MASK key: [Statement]} from the first cifoutput style (the GDS writer)."""
    lines = text.split("\n")
    cif = _section(lines, "cifoutput")
    if cif is None:
        raise DeckError(f"{path}: no 'cifoutput' section")
    _, nm_per_cif = units(lines)

    # The first style only: the one Magic writes GDS with
    style, layers, current = None, {}, None
    for number, joined in _statements(cif):
        words = joined.split()
        if words[0] == "style":
            if style is not None:
                break
            style = words[1]
            continue
        if words[0] in ("layer", "templayer"):
            current = (words[0], tuple(words[1:]))
            layers.setdefault(current, [])
            continue
        if current is not None:
            layers[current].append((number, words))

    def operation(layer, name, keyword, key):
        if layer not in layers:
            raise DeckError(f"{path}: cifoutput style {style} has no '{' '.join((layer[0],) + layer[1])}'")
        for number, words in layers[layer]:
            if words[0] == keyword:
                if len(words) < 2 or not re.fullmatch(r"\d+", words[1]):
                    raise DeckError(f"{path}:{number}: unreadable '{keyword}' size: {' '.join(words)}")
                return Statement("magic", path, number, " ".join(words), f"{key}: {name} {keyword}",
                                 int(words[1]) * nm_per_cif)
        raise DeckError(f"{path}: '{' '.join((layer[0],) + layer[1])}' has no '{keyword}'")

    return {
        "npc.enclosure": [operation(("layer", ("NPC", "pc")), "layer NPC pc", "grow", "npc.enclosure")],
        "implant.bridge": [
            operation(("templayer", ("extendNSDM", "baseNSDM")), "templayer extendNSDM", "bridge",
                      "implant.bridge"),
            operation(("templayer", ("extendPSDM", "basePSDM")), "templayer extendPSDM", "bridge",
                      "implant.bridge"),
        ],
    }


# ----------------------------------------------------------------------
# KLayout deck
# ----------------------------------------------------------------------

_OUTPUT = re.compile(r"""\.output\(\s*(["'])(?P<name>.+?)\1\s*(?:,\s*(["'])(?P<message>.*?)\3)?\s*\)""")
_MESSAGE_VALUE = re.compile(r":\s*(-?\d*\.?\d+)\s*um(²|\^2|2)?\s*$")
_UM = r"-?\d*\.?\d+"
_CORE = re.compile(r"\bin(side)?\s+area\w*\s*:\s*(ce|core)\b", re.IGNORECASE)
# Checks whose first numeric argument (at the given position) is the rule's size
_CALL_VALUE_AT = {"width": 0, "space": 0, "notch": 0, "isolated": 0,
                  "separation": 1, "enclosing": 1, "enclosed": 1, "overlap": 1}


def _split_arguments(text):
    parts, depth, current = [], 0, ""
    for char in text:
        if char == "," and depth == 0:
            parts.append(current.strip())
            current = ""
            continue
        depth += char in "([{"
        depth -= char in ")]}"
        current += char
    parts.append(current.strip())
    return parts


def _call_before(head):
    """Return (method, arguments) of the call that ends 'head', or (None, None)."""
    head = head.rstrip()
    if not head.endswith(")"):
        return None, None
    depth = 0
    for index in range(len(head) - 1, -1, -1):
        depth += head[index] == ")"
        depth -= head[index] == "("
        if depth == 0:
            method = re.search(r"\.([A-Za-z_]\w*)\s*$", head[:index])
            return (method.group(1) if method else None), head[index + 1:-1]
    return None, None


def _number(text, where):
    text = text.strip()
    if not re.fullmatch(_UM, text):
        raise DeckError(f"{where}: not a number in um: '{text}'")
    return Fraction(text)


def read_klayout_deck(text, path="<text>"):
    """Return the checks of a KLayout deck that give a size, in nm (nm^2 for areas)."""
    statements = []
    lines = text.split("\n")
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("#") or ".output(" not in stripped:
            continue
        found = _OUTPUT.search(stripped)
        if not found:
            raise DeckError(f"{path}:{number}: unreadable .output(...): {stripped}")
        where = f"{path}:{number}"
        raw, message = found.group("name"), found.group("message") or ""
        head = stripped[:found.start()]

        call_value, area = None, False
        method, arguments = _call_before(head)
        if method in _CALL_VALUE_AT:
            parts = _split_arguments(arguments)
            at = _CALL_VALUE_AT[method]
            if len(parts) <= at:
                raise DeckError(f"{where}: {method}(...) has no size argument: {stripped}")
            call_value = _number(parts[at], where)
        elif method == "with_area":
            parts = _split_arguments(arguments)
            upper = parts[-1].split("..")[-1] if len(parts) == 1 else parts[-1]
            call_value, area = _number(upper, where), True
        elif method == "drc":
            condition = re.fullmatch(r"\s*(width|length|space|notch)\s*(<=|<|>=|>|==)\s*(\S+)\s*",
                                     arguments)
            if condition:
                call_value = _number(condition.group(3), where)

        message_value, message_area = None, False
        said = _MESSAGE_VALUE.search(message)
        if said:
            message_value, message_area = Fraction(said.group(1)), bool(said.group(2))

        note, value = "", call_value
        if call_value is None:
            value, area = message_value, message_area
        elif message_value is not None and message_value != call_value:
            note = f"message says {_fmt(message_value)} um, the check uses {_fmt(call_value)} um"
        if value is not None:
            value = value * (1000 ** 2 if area else 1000)

        name = re.sub(r"^\d+_", "", raw)          # 791_m1.4 states m1.4
        base, _, suffix = name.partition("_")     # ct.1_a is a part of ct.1
        statements.append(Statement(
            "klayout", path, number, stripped, raw, value, area,
            ({canonical(base): 1}, 0), (canonical(base),),
            core_only=bool(_CORE.search(message)),
            note="; ".join(n for n in (note, f"part '{suffix}' of {base}" if suffix else "") if n)))
    if not statements:
        raise DeckError(f"{path}: no .output(...) checks")
    return statements


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------


def implied(statement, rule, rules):
    """Return the value of 'rule' that the statement implies, given the other rules.

    None when the statement states no size, or names a rule missing from 'rules'.
    """
    if statement.value is None or statement.expression is None:
        return None
    coefficients, constant = statement.expression
    if not coefficients.get(rule):
        return None
    rest = Fraction(constant)
    for name, coefficient in coefficients.items():
        if name == rule:
            continue
        if name not in rules:
            return None
        rest += coefficient * rules[name]
    return (statement.value - rest) / coefficients[rule]


def is_composite(statement):
    return statement.expression is not None and len(statement.expression[0]) > 1


@dataclass
class Verdict:
    rule: str
    ours: int
    magic_matched: list = field(default_factory=list)      # [(Statement, implied)]
    magic_mismatched: list = field(default_factory=list)
    klayout_matched: list = field(default_factory=list)
    klayout_mismatched: list = field(default_factory=list)
    thick_oxide_only: list = field(default_factory=list)   # MV/HV statements, not matches
    special_only: list = field(default_factory=list)       # special-device statements, not matches
    unresolved: list = field(default_factory=list)         # named, but no size to compare
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures

    def report(self):
        lines = [f"{self.rule}: ours {_fmt(self.ours)} -> {'ok' if self.ok else 'FAIL'}"]
        lines += [f"  FAIL: {failure}" for failure in self.failures]
        for title, items in (("matched in Magic", self.magic_matched),
                             ("matched in KLayout", self.klayout_matched),
                             ("DIFFERENT in Magic", self.magic_mismatched),
                             ("DIFFERENT in KLayout", self.klayout_mismatched)):
            for statement, value in items:
                lines.append(f"  {title}: kit {_fmt(value)} <- {statement.show()}")
        for statement in self.thick_oxide_only:
            lines.append(f"  MV/HV line, not compared: {statement.show()}")
        for statement in self.special_only:
            lines.append(f"  special-device line, not compared: {statement.show()}")
        for statement in self.unresolved:
            lines.append(f"  named without a comparable size: {statement.show()}")
        return "\n".join(lines)


def check_rules(rules, magic, klayout):
    """Compare {rule: nm} with the statements of both decks; return {rule: Verdict}."""
    verdicts = {}
    for rule, ours in rules.items():
        verdict = Verdict(rule, ours)
        for statement in magic:
            if rule not in statement.names:
                continue
            value = implied(statement, rule, rules)
            if statement.thick_oxide:
                verdict.thick_oxide_only.append(statement)
            elif statement.special:
                verdict.special_only.append(statement)
            elif value is None:
                verdict.unresolved.append(statement)
            elif value == ours:
                verdict.magic_matched.append((statement, value))
            else:
                verdict.magic_mismatched.append((statement, value))
        for statement in klayout:
            if rule not in statement.names:
                continue
            value = implied(statement, rule, rules)
            if value is None or statement.core_only:
                verdict.unresolved.append(statement)
            elif value == ours:
                verdict.klayout_matched.append((statement, value))
            else:
                verdict.klayout_mismatched.append((statement, value))
        verdicts[rule] = verdict

    # A composite line confirms a rule only once every other rule it names is
    # confirmed; otherwise two wrong values could cancel out.
    confirmed = {rule for rule, v in verdicts.items()
                 if v.klayout_matched or any(not is_composite(s) for s, _ in v.magic_matched)}
    grown = True
    while grown:
        grown = False
        for rule, verdict in verdicts.items():
            if rule in confirmed:
                continue
            for statement, _ in verdict.magic_matched:
                others = set(statement.expression[0]) - {rule}
                if others <= confirmed:
                    confirmed.add(rule)
                    grown = True
                    break

    for rule, verdict in verdicts.items():
        ours = _fmt(verdict.ours)
        if verdict.magic_mismatched and not verdict.magic_matched:
            for statement, value in verdict.magic_mismatched:
                verdict.failures.append(
                    f"{rule} is {ours} in redpal.rules but {_fmt(value)} in the Magic deck, "
                    f"{statement.where()}: {statement.text}")
        for statement, value in verdict.klayout_mismatched:
            verdict.failures.append(
                f"{rule} is {ours} in redpal.rules but {_fmt(value)} in the KLayout deck, "
                f"{statement.where()}: {statement.text}")
        if not verdict.magic_matched and not verdict.klayout_matched and not verdict.failures:
            if verdict.thick_oxide_only:
                why = "named only by MV/HV (thick oxide) lines"
            elif verdict.special_only:
                why = "named only by standard-cell, SRAM or SONOS lines"
            elif verdict.unresolved:
                why = "named only by lines without a comparable size"
            else:
                why = "found in neither file"
            verdict.failures.append(f"{rule} ({ours}) {why}")
        elif rule not in confirmed and not verdict.failures:
            verdict.failures.append(
                f"{rule} ({ours}) matches only composite lines whose other rules are not confirmed")
    return verdicts

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKENS = re.compile(r'''
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<open_comment>/\*)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
  | (?P<open_string>")
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?![/*]))+)
  | (?P<mark>[(){}:;,])
''', re.VERBOSE | re.DOTALL)
NUMBERS = re.compile(r"[\s,]+")
OUTER = {"cell": "library", "library": "file"}


class LibertyError(Exception):
    pass


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Attribute:
    name: str
    values: list
    line: int


@dataclass
class Group:
    kind: str
    names: list
    path: Path
    line: int
    parent: "Group | None" = None
    simple: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def where(self, line=None):
        return f"{self.path}:{line or self.line}"

    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def get(self, name, default=None):
        found = self.simple.get(name)
        return found.values[0] if found else default

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def attribute(self, name):
        """The one complex attribute of that name, or None."""
        found = [attribute for attribute in self.complex if attribute.name == name]
        if len(found) > 1:
            raise LibertyError(f"{self.where(found[1].line)}: {self.title()} states {name} twice, first at line {found[0].line}")
        return found[0] if found else None

    def library(self):
        group = self
        while group.parent:
            group = group.parent
        return group


@dataclass
class Table:
    variables: list
    indices: list
    values: list
    group: Group


# TOKENS

def tokens(path, text):
    line, position = 1, 0
    while position < len(text):
        found = TOKENS.match(text, position)
        if not found:
            raise LibertyError(f"{path}:{line}: can't read '{text[position:position + 20].splitlines()[0]}'")
        kind, value = found.lastgroup, found.group()
        if kind == "open_comment":
            raise LibertyError(f"{path}:{line}: the comment opened here is not closed")
        if kind == "open_string":
            raise LibertyError(f"{path}:{line}: the string opened here is not closed on its line")
        if kind == "string":
            yield Token(kind, re.sub(r"\\[ \t\r]*\n", "", value[1:-1]).replace('\\"', '"'), line)
        elif kind in ("word", "mark"):
            yield Token(kind, value, line)
        line += value.count("\n")
        position = found.end()
    yield Token("end", "the end of the file", line)


# GROUPS

class Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = list(tokens(path, text))
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token.kind != "end":
            self.position += 1
        return token

    def fail(self, token, message):
        raise LibertyError(f"{self.path}:{token.line}: {message}")

    def expect(self, mark, what):
        token = self.take()
        if token.kind != "mark" or token.text != mark:
            self.fail(token, f"{what} has '{token.text}' where '{mark}' belongs")
        return token

    def arguments(self, name):
        self.expect("(", name)
        found = []
        while True:
            token = self.take()
            if token.kind == "mark" and token.text == ")":
                return found
            if token.kind not in ("word", "string"):
                self.fail(token, f"{name} has '{token.text}' among its arguments")
            found.append(token.text)
            if self.peek().kind == "mark" and self.peek().text == ",":
                self.take()

    def statement(self, parent):
        start = self.take()
        if start.kind != "word":
            self.fail(start, f"{parent.title()} has '{start.text}' where an attribute or group belongs")
        following = self.peek()
        if following.kind == "mark" and following.text == ":":
            self.take()
            value = self.take()
            if value.kind not in ("word", "string"):
                self.fail(value, f"the attribute {start.text} has '{value.text}' where its value belongs")
            end = self.peek()
            if end.kind != "mark" or end.text != ";":
                self.fail(start, f"the attribute {start.text} has no ';'")
            self.take()
            if start.text in parent.simple:
                self.fail(start, f"{parent.title()} states {start.text} twice, first at line {parent.simple[start.text].line}")
            parent.simple[start.text] = Attribute(start.text, [value.text], start.line)
            return
        if not (following.kind == "mark" and following.text == "("):
            self.fail(start, f"{start.text} is followed by '{following.text}', where ':' or '(' belongs")
        names = self.arguments(start.text)
        end = self.take()
        if end.kind == "mark" and end.text == ";":
            parent.complex.append(Attribute(start.text, names, start.line))
        elif end.kind == "mark" and end.text == "{":
            group = Group(start.text, names, self.path, start.line, parent)

            # A cell inside a cell is most often a cell whose '}' was left out, which we name rather than the library.
            if start.text in OUTER and parent.kind != OUTER[start.text]:
                self.fail(start, f"{group.title()} stands inside {parent.title()} opened at line {parent.line}, "
                                 f"where a {start.text} stands in {'a library' if start.text == 'cell' else 'the file'}")
            self.body(group)
            parent.groups.append(group)
        else:
            self.fail(start, f"the attribute {start.text} has no ';'")

    def body(self, group):
        while True:
            token = self.peek()
            if token.kind == "end":
                self.fail(token, f"{group.title()} opened at line {group.line} has no closing '}}'")
            if token.kind == "mark" and token.text == "}":
                self.take()
                return
            self.statement(group)

    def library(self):
        top = Group("file", [], self.path, 1)
        while self.peek().kind != "end":
            token = self.peek()
            if token.kind == "mark" and token.text == "}":
                self.fail(token, "this '}' closes no group")
            self.statement(top)
        libraries = len(top.children("library"))
        others = len(top.simple) + len(top.complex) + len(top.groups) - libraries
        if libraries != 1 or others:
            raise LibertyError(f"{self.path} holds {libraries} library groups and {others} other statements, "
                               "where a Liberty file holds one library group alone")
        library = top.groups[0]
        library.parent = None
        return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return Parser(path, path.read_text()).library()


# CELLS, PINS AND TIMING

def cells(library):
    found = {}
    for group in library.children("cell"):
        if len(group.names) != 1:
            raise LibertyError(f"{group.where()}: a cell group has {len(group.names)} names")
        name = group.names[0]
        if name in found:
            raise LibertyError(f"{group.where()}: the cell {name} is already defined at line {found[name].line}")
        found[name] = group
    return found


def cell(library, name):
    found = cells(library).get(name)
    if found is None:
        raise LibertyError(f"{library.path}: the library {', '.join(library.names)} has no cell {name}")
    return found


def pins(group):
    """{name: pin group} of a cell, one entry for each name of a group such as pin (A, B)."""
    found = {}
    for pin in group.children("pin"):
        for name in pin.names:
            if name in found:
                raise LibertyError(f"{pin.where()}: {group.title()} already has the pin {name} at line {found[name].line}")
            found[name] = pin
    return found


def timings(pin):
    return pin.children("timing")


def related_pins(timing):
    text = timing.get("related_pin")
    if not text or not text.split():
        raise LibertyError(f"{timing.where()}: the timing group has no related_pin")
    return text.split()


# TABLES

def floats(attribute, path):
    found = []
    for value in attribute.values:
        for word in NUMBERS.split(value.strip()):
            if not word:
                continue
            try:
                found.append(float(word))
            except ValueError:
                raise LibertyError(f"{path}:{attribute.line}: {attribute.name} holds '{word}', which is not a number") from None
    return found


def templates(library):
    return {group.names[0]: group for kind in ("lu_table_template", "power_lut_template")
            for group in library.children(kind) if len(group.names) == 1}


def table(group):
    """The table of a group such as cell_rise: its variables and indices, from the template where the group gives none,
    and its values as rows along index_1 of entries along index_2."""
    if len(group.names) != 1:
        raise LibertyError(f"{group.where()}: {group.kind} names {len(group.names)} templates where a table names one")
    name = group.names[0]
    values = group.attribute("values")
    if values is None:
        raise LibertyError(f"{group.where()}: {group.kind} has no values")
    rows = [floats(Attribute("values", [row], values.line), group.path) for row in values.values]
    if name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{group.where(values.line)}: the scalar {group.kind} holds {sum(map(len, rows))} values")
        return Table([], [], rows, group)

    pattern = templates(group.library()).get(name)
    if pattern is None:
        raise LibertyError(f"{group.where()}: {group.kind} names the template {name}, which the library does not define")
    variables, indices = [], []
    for axis in (1, 2, 3):
        variable = pattern.get(f"variable_{axis}")
        index = group.attribute(f"index_{axis}") or pattern.attribute(f"index_{axis}")
        if variable is None and index is None:
            break
        if variable is None or index is None:
            missing = "no variable" if variable is None else "no index"
            raise LibertyError(f"{group.where()}: axis {axis} of {group.kind} has {missing} in the group or its template {name}")
        variables.append(variable)
        indices.append(floats(index, group.path))
    if len(variables) == 3:
        raise LibertyError(f"{group.where()}: {group.kind} has three axes, where we read tables of one or two")

    shape = ([1, 1] + [len(index) for index in indices])[-2:]
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{group.where(values.line)}: the values of {group.kind} come in rows of "
                           f"{', '.join(str(len(row)) for row in rows)}, where its indices make {shape[0]} rows of {shape[1]}")
    return Table(variables, indices, rows, group)

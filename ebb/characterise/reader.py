import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name} has {len(found)} {kind} groups" + f" named {name}" * (name is not None))
        return found[0]

    def number(self, key):
        try:
            return float(self.attributes[key])
        except (KeyError, ValueError):
            raise LibertyError(f"{self.kind} {self.name} has no number {key}") from None

    def table(self):
        """(index_1, index_2, values) of a table group; a table of one index has index_2 None."""
        def numbers(text):
            return np.array([float(word) for word in text.replace('"', " ").replace(",", " ").split()])
        try:
            first = numbers(self.attributes["index_1"])
            if "index_2" not in self.attributes:
                values = numbers(self.attributes["values"])
                if values.shape != first.shape:
                    raise ValueError
                return first, None, values
            second = numbers(self.attributes["index_2"])
            values = numbers(self.attributes["values"]).reshape(len(first), len(second))
        except (KeyError, ValueError):
            raise LibertyError(f"{self.kind} table has no readable index_1, index_2 and values") from None
        return first, second, values


def tokens(text):
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise LibertyError(f"cannot read Liberty near {text[at:at + 40]!r}")
            return
        at = match.end()
        if match[1] or match[2]:
            continue
        word = match[3] or match[4] or match[5]
        if word:
            yield word


def parse(text):
    """The top group of a Liberty text. Complex attributes keep their arguments as one string."""
    stream = list(tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(stream):
            raise LibertyError("Liberty ends inside a group")
        position += 1
        return stream[position - 1]

    def arguments():
        words = []
        while (word := take()) != ")":
            if word != ",":
                words.append(word.strip('"'))
        return words

    def group(kind, names):
        found = Group(kind, names)
        while (word := take()) != "}":
            following = take()
            if following == ":":
                value = take()
                while (end := take()) != ";":
                    value += " " + end
                found.attributes[word] = value.strip('"')
            elif following == "(":
                words = arguments()
                after = take()
                if after == "{":
                    found.groups.append(group(word, words))
                elif after == ";":
                    found.attributes[word] = ", ".join(words)
                else:
                    raise LibertyError(f"unexpected {after!r} after {word}(...)")
            else:
                raise LibertyError(f"unexpected {following!r} after {word}")
        return found

    kind = take()
    if take() != "(":
        raise LibertyError("Liberty must start with library (NAME) {")
    names = arguments()
    if take() != "{":
        raise LibertyError("Liberty must start with library (NAME) {")
    top = group(kind, names)
    if position != len(stream):
        raise LibertyError("text follows the library group")
    return top


def read(path):
    try:
        return parse(Path(path).read_text())
    except FileNotFoundError:
        raise LibertyError(f"no Liberty file {path}") from None


def at(group, slew, load=None):
    """A table's value at (slew, load), bilinear within the index, in the file's units; a table of one index takes no load."""
    slews, loads, values = group.table()
    if (loads is None) != (load is None):
        raise LibertyError(f"{group.kind} has {1 if loads is None else 2} indexes")
    if loads is None:
        if not slews[0] <= slew <= slews[-1]:
            raise LibertyError(f"{slew} lies outside the table")
        return float(np.interp(slew, slews, values))
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise LibertyError(f"({slew}, {load}) lies outside the table")
    across = np.array([np.interp(load, loads, line) for line in values])
    return float(np.interp(slew, slews, across))

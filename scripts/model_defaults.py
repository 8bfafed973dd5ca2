import math
import re
import sys
from pathlib import Path

CARD = re.compile(r"^\.model[ \t]+\S+[ \t]+disloc\b(.*)$", re.M)
PARAMETER = r"(?m)^(\s*parameter real {name} = )([^ ;]+)(.*)$"


class DefaultsError(Exception):
    pass


def read_card(text):
    """name: value of every parameter on the one disloc .model line of text."""
    cards = CARD.findall(text)
    if len(cards) != 1:
        raise DefaultsError(f"expected one .model line of disloc, found {len(cards)}")
    values = {}
    for word in cards[0].split():
        name, equals, number = word.partition("=")
        try:
            value = float(number)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value):
            raise DefaultsError(f"cannot read '{word}' as name=number")
        if name in values:
            raise DefaultsError(f"{name} is given twice")
        values[name] = value
    if not values:
        raise DefaultsError("the .model line of disloc has no parameters")
    return values


def replaced(found, value):
    """The parameter line of found with value as its default and its comment where it was."""
    line = f"{found[1]}{value:.6g}{found[3]}"
    comment = found[0].find("//")
    if comment < 0:
        return line
    code, text = line[:line.find("//")].rstrip(), line[line.find("//"):]
    return f"{code}{' ' * max(1, comment - len(code))}{text}"


def write_defaults(source, values):
    """source with the default of each named parameter replaced by its value."""
    for name, value in values.items():
        pattern = PARAMETER.format(name=re.escape(name))
        if len(re.findall(pattern, source)) != 1:
            raise DefaultsError(f"the model has no single parameter {name}")
        source = re.sub(pattern, lambda found: replaced(found, value), source)
    return source


def main(card, model):
    card, model = Path(card), Path(model)
    for path in (card, model):
        if not path.is_file():
            raise DefaultsError(f"{path} does not exist")
    model.write_text(write_defaults(model.read_text(), read_card(card.read_text())))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 scripts/model_defaults.py CARD MODEL", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except DefaultsError as error:
        print(f"model_defaults: {error}", file=sys.stderr)
        sys.exit(1)

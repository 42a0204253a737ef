"""Prints the pin table of a macro's LEF as Markdown, for the datasheet."""

import argparse
import sys
from pathlib import Path


class LefFormatError(Exception):
    pass


class Pin:
    def __init__(self, name):
        self.name = name
        self.direction = None
        self.use = None
        self.shapes = []


class Macro:
    def __init__(self, name):
        self.name = name
        self.origin = (0.0, 0.0)
        self.size = None
        self.pins = []
        self.obstructions = []


class Tokens:
    """LEF words with their line numbers, comments dropped."""

    def __init__(self, text, source):
        self.source = source
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            self.words += [(word, number) for word in line.split("#")[0].split()]
        self.index = 0

    def fail(self, message):
        line = self.words[min(self.index, len(self.words) - 1)][1] if self.words else 0
        raise LefFormatError(f"{self.source}:{line}: {message}")

    def next(self):
        if self.index >= len(self.words):
            self.fail("the file ends inside a statement")
        word = self.words[self.index][0]
        self.index += 1
        return word

    def expect(self, word):
        found = self.next()
        if found != word:
            self.index -= 1
            self.fail(f"expected {word}, found {found}")

    def number(self):
        word = self.next()
        try:
            return float(word)
        except ValueError:
            self.index -= 1
            self.fail(f"expected a number, found {word}")

    def skip_statement(self):
        while self.next() != ";":
            pass

    def at_end(self):
        return self.index >= len(self.words)


def read_geometry(tokens):
    """LAYER and RECT statements up to END; other shapes are refused."""
    shapes = []
    layer = None
    while True:
        word = tokens.next()
        if word == "END":
            return shapes
        if word == "LAYER":
            layer = tokens.next()
            tokens.skip_statement()
        elif word == "RECT":
            if layer is None:
                tokens.fail("RECT before any LAYER")
            x1, y1, x2, y2 = (tokens.number() for _ in range(4))
            tokens.expect(";")
            shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        elif word in ("POLYGON", "PATH", "VIA"):
            tokens.fail(f"{word} is not read here, only RECT")
        else:
            tokens.skip_statement()


def read_pin(tokens, name):
    pin = Pin(name)
    while True:
        word = tokens.next()
        if word == "END":
            tokens.expect(name)
            return pin
        if word == "DIRECTION":
            pin.direction = tokens.next()
            tokens.skip_statement()
        elif word == "USE":
            pin.use = tokens.next()
            tokens.expect(";")
        elif word == "PORT":
            pin.shapes += read_geometry(tokens)
        else:
            tokens.skip_statement()


def read_macro(tokens, name):
    macro = Macro(name)
    while True:
        word = tokens.next()
        if word == "END":
            tokens.expect(name)
            break
        if word == "SIZE":
            width = tokens.number()
            tokens.expect("BY")
            macro.size = (width, tokens.number())
            tokens.expect(";")
        elif word == "ORIGIN":
            macro.origin = (tokens.number(), tokens.number())
            tokens.expect(";")
        elif word == "PIN":
            macro.pins.append(read_pin(tokens, tokens.next()))
        elif word == "OBS":
            macro.obstructions += read_geometry(tokens)
        else:
            tokens.skip_statement()

    if macro.size is None:
        tokens.fail(f"macro {name} has no SIZE")
    if not macro.pins:
        tokens.fail(f"macro {name} has no PIN")
    for pin in macro.pins:
        if pin.direction is None or pin.use is None or not pin.shapes:
            tokens.fail(f"pin {pin.name} of {name} lacks a DIRECTION, a USE or a shape")
    return macro


def read_lef(path):
    """Every MACRO of a LEF file, by name."""
    tokens = Tokens(Path(path).read_text(), path)
    macros = {}
    while not tokens.at_end():
        word = tokens.next()
        if word == "MACRO":
            name = tokens.next()
            macros[name] = read_macro(tokens, name)
        elif word == "END":
            if tokens.next() == "LIBRARY":
                break
        else:
            tokens.skip_statement()
    if not macros:
        raise LefFormatError(f"{path}: no MACRO")
    return macros


def sides(macro, box):
    left, bottom, right, top = (value + macro.origin[index % 2] for index, value in enumerate(box))
    width, height = macro.size
    touching = [name for name, on in (("left", abs(left) < 1e-6), ("right", abs(right - width) < 1e-6),
                                      ("bottom", abs(bottom) < 1e-6), ("top", abs(top - height) < 1e-6)) if on]
    centre = ((left + right) / 2, (bottom + top) / 2)
    return " and ".join(touching) or "inside", centre


def table(macro, source):
    width, height = macro.size
    lines = [
        f"<!-- Generated by layout/pin_table.py from {source}; edit the layout, not this table -->",
        "",
        f"The macro {macro.name} is {width:.3f} um wide and {height:.3f} um high.",
        "",
        "| port | direction | use | layer | side | centre (um) |",
        "|---|---|---|---|---|---|",
    ]
    for pin in macro.pins:
        for layer, box in pin.shapes:
            side, (x, y) = sides(macro, box)
            lines.append(f"| {pin.name} | {pin.direction} | {pin.use} | {layer} | {side} | {x:.3f}, {y:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a macro's pins from its LEF as a Markdown table.")
    parser.add_argument("lef", help="LEF file to read")
    parser.add_argument("--macro", help="macro to print (default: the only one)")
    args = parser.parse_args(argv)
    try:
        macros = read_lef(args.lef)
        if args.macro:
            if args.macro not in macros:
                raise LefFormatError(f"{args.lef}: no macro {args.macro}")
            macro = macros[args.macro]
        elif len(macros) == 1:
            macro = next(iter(macros.values()))
        else:
            raise LefFormatError(f"{args.lef}: {len(macros)} macros, name one with --macro")
    except (OSError, LefFormatError) as error:
        print(f"pin_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(macro, args.lef))
    return 0


if __name__ == "__main__":
    sys.exit(main())

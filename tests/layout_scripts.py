"""Loads a block's layout script as a module, with the shared kit beside it."""

import importlib.util
import sys
from pathlib import Path

import klayout.db as db

FOLDER = Path(__file__).parents[1] / "layout"
# after the project root, so that layout/tousar.py never shadows the tousar package
sys.path.append(str(FOLDER))


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn(module, folder):
    """The layout that a script's build writes into FOLDER, read back."""
    path = folder / f"{module.__name__.removesuffix('_layout')}.gds"
    module.build(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout

"""Block runs of the model: decks built on sign-off's header and netlist, run in ngspice."""

import os
import re
import subprocess

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SIM_ARGS = re.compile(r'sim_args=\["([^"]+)"\]')
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SpiceError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that sign-off gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run under sign-off: {', '.join(missing)} unset")
    header, netlist, folder = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SpiceError(f"missing file {path}")
    return header, netlist, folder


def corner_value(name):
    """A number that sign-off sets for the corner, such as SIGNOFF_VREF."""
    text = os.environ.get(name)
    if text is None:
        raise SpiceError(f"not run under sign-off: {name} unset")
    try:
        return float(text)
    except ValueError:
        raise SpiceError(f"{name} reads {text!r}") from None


def inline(path, root):
    """Deck text with its own .include lines read in, paths from the project's root."""
    lines = []
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    for line in text.replace("$ROOT", root).splitlines():
        match = INCLUDE.match(line)
        if match:
            included = match.group(1).strip('"')
            if not os.path.isabs(included):
                included = os.path.join(root, included)
            lines.extend(inline(included, root).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, header, netlist, root, parameters=None, sources=()):
    """The deck's title, then the corner's header and cells, then the deck's body.

    PARAMETERS become .param lines and SOURCES are netlist lines that the
    caller writes, such as stimuli that change from frame to frame.
    """
    title, _, body = inline(deck, root).partition("\n")
    lines = [title, f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        lines.append(f".param {name} = {value}")
    lines.extend(sources)
    lines.append(body)
    return "\n".join(lines) + "\n"


def local_cosim(text, folder):
    """Deck text with each co-simulation's model file linked into the run folder.

    ngspice lowercases the path in sim_args, so a project under a folder with
    capitals would load no logic. Each file is linked as cosimN.vvp beside the
    deck and named by that relative path instead.
    """
    def link(match):
        target = match.group(1)
        if not os.path.isfile(target):
            raise SpiceError(f"missing co-simulation model {target}")
        name = f"cosim{link.count}.vvp"
        link.count += 1
        local = os.path.join(folder, name)
        if os.path.lexists(local):
            os.remove(local)
        os.symlink(os.path.abspath(target), local)
        return f'sim_args=["./{name}"]'
    link.count = 0
    return SIM_ARGS.sub(link, text)


def run(deck, name, parameters=None, root=None, sources=()):
    """Simulate one block deck in the run folder and return its log."""
    header, netlist, folder = environment()
    root = root or os.getcwd()
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(local_cosim(compose(deck, header, netlist, root, parameters, sources), folder))
    result = subprocess.run(["ngspice", "-b", path, "-o", log], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = open(log).read() if os.path.exists(log) else ""
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    if re.search(r"^\s*error\b", text, flags=re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"{name}: the run reported an error, see {log}")
    return text


def figures(text):
    """Every 'name = number' line of a log, the last of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def print_figures(figures):
    """One 'name = value' line a figure, as a command bench prints them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def figure(found, name, source):
    try:
        value = found[name]
    except KeyError:
        raise SpiceError(f"{source} printed no {name}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SpiceError(f"{source} printed {name} = {value}")
    return value


def kit_parameter(header, name):
    """Nominal value of a kit parameter from the model files that the header includes.

    A parameter written as an expression is read by its leading number, which is
    its nominal value in the kit's files.
    """
    pattern = re.compile(rf"\b{re.escape(name)}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.IGNORECASE)
    try:
        text = open(header).read()
    except OSError as error:
        raise SpiceError(f"cannot read {header}: {error}") from error
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        try:
            included = open(match.group(1).strip('"')).read()
        except OSError:
            continue
        found = pattern.search(included)
        if found:
            return float(found.group(1))
    raise SpiceError(f"no parameter {name} in the kit files of {header}")

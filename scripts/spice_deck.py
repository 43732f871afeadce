"""Runs the project's ngspice decks from a command bench, on the netlist that signoff hands it.

A deck's own .include lines are followed from its folder. The cells in the sign-off netlist are
included first, and ngspice ignores a later .subckt of the same name (it warns "redefinition of
.subckt ..., ignored"), so the drawn leaves stay extracted while the levels above come from design/.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such command|unable to open|^undefined parameter|too (few|many) parameters",
                     re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def corner_header(header_text, mismatch=False):
    """The sign-off header, with the kit's mismatch sections in place of the corner's when asked."""
    if not mismatch:
        return header_text
    return re.sub(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)$", r"\1_mismatch",
                  header_text, flags=re.MULTILINE)


def body(deck):
    """The deck without its title line, with every .include given a whole path."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()[1:]
    out = []
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = Path(match[1].strip("'\""))
            if not path.is_absolute():
                path = (deck.parent / path).resolve()
            line = f".include {path}"
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def compose(deck, header, netlist, params=None, mismatch=False, seed=None):
    text = corner_header(Path(header).read_text(), mismatch)
    if seed is not None:
        text = re.sub(r"\.option seed=\d+", f".option seed={seed}", text)
    lines = [f"* {Path(deck).stem}", text, f".include {netlist}"]
    text = body(deck)
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^(\.param\b.*?\b{name}\s*=\s*)(\S+)", rf"\g<1>{value}", text,
                              count=1, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{deck}: no .param {name} to set")
    lines.append(text)
    return "\n".join(lines) + "\n"


def start(deck_text, folder, name):
    """Starts ngspice on a deck in folder/name.sp, single-threaded, and returns the process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder,
                            stdout=log, stderr=subprocess.STDOUT, text=True)


def finish(process, folder, name, minutes):
    try:
        process.wait(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes")
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    found = FAILURE.search(text)
    if process.returncode != 0 or found:
        what = found[0].strip() if found else f"exit code {process.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({what}); see {Path(folder) / (name + '.log')}")
    return figures(text)


def run(deck_text, folder, name, minutes=30):
    return finish(start(deck_text, folder, name), folder, name, minutes)


def figures(text):
    """Every 'name = number' line of a log; the last one of a name wins."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def environment_files():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])

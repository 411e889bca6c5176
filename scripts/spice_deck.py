#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spice_deck.py  decks for the command benches, and their ngspice runs
# ------------------------------------------------------------------------------
"""A command bench builds its own decks: the corner's header and the bench's
cells from signoff, the kit cells that the deck instantiates, and the
project's files read in with $ROOT replaced, because ngspice expands no
variable in an include path."""

import os
import re
import subprocess
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)
FAILURE = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small"
                     r"|^Undefined parameter|Unable to open input file|no such command", re.M)


class DeckError(Exception):
    pass


def inline(path, root, parents=()):
    """The file with $ROOT replaced and the project's own includes read in."""
    path, root = Path(path), Path(root)
    if path in parents:
        raise DeckError(f"{path} includes itself")
    if not path.is_file():
        raise DeckError(f"no file {path}")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        if match and Path(match[1]).is_relative_to(root):
            lines.append(inline(match[1], root, (*parents, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def kit_cells(text, library):
    """The subcircuits of the kit's cells that the text instantiates."""
    wanted = set(KIT_CELL.findall("\n".join(line for line in text.splitlines()
                                            if line.strip()[:1].lower() == "x" or line.startswith("+"))))
    if not wanted:
        return ""
    found, keep, lines = set(), False, []
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1] in wanted
            found.add(words[1]) if keep else None
        if keep:
            lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    missing = wanted - found
    if missing:
        raise DeckError(f"the kit has no cell {sorted(missing)[0]}")
    return "\n".join(lines)


def compose(deck, root, header, netlist, pdk_root=None):
    """A whole deck: title, header, cells, kit cells and the deck's body."""
    body = inline(deck, root).splitlines()
    title, body = body[0], "\n".join(body[1:])
    library = Path(pdk_root or os.environ["PDK_ROOT"], KIT_LIBRARY)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                      kit_cells(body, library), body, ".end", ""])


def failures(log):
    """The lines of an ngspice log that void its results."""
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def run(text, folder, name, minutes=20):
    """Run a deck in batch mode in its folder and give its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failures(log)
    if done.returncode != 0 or bad:
        raise DeckError(f"{name}: ngspice failed ({bad[0] if bad else f'exit {done.returncode}'})")
    return log

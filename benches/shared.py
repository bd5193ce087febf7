"""One ngspice run shared by the benches that need the same deck at the same corner.

The gain, model and conv benches fit the same MDAC sweep (benches/sweep.py) at each corner. The
first bench to reach it runs it; the others wait on a lock and read its output. A run is named by
a key over everything it simulates: the deck's text, the text of every project file it includes,
the corner's header, and of the cells' netlist only the subcircuits the deck reaches (the conv
bench's netlist also holds the sequencer, which the sweep does not instantiate). Kit files are
named by their paths inside the header's text. A run that fails leaves no result, and the next
bench runs the deck itself.
"""
import fcntl
import hashlib
import os
import re
import shutil
import time
from pathlib import Path

from benches import sim

CACHE = "build/shared"
_INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+['\"]?([^'\"\s]+)", re.I)


def logical_lines(text):
    """Lines with ngspice's '+' continuations joined, comments and blank lines dropped."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckts(text):
    """{name: (block lines, names it instantiates)} of the .subckt blocks in a netlist text, and
    the names instantiated outside any block."""
    blocks, top, name, body = {}, set(), None, []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name, body = words[1].lower(), [line]
        elif head == ".ends" and name is not None:
            body.append(line)
            blocks[name] = (body, {n for n in (instance_of(b) for b in body[1:]) if n})
            name = None
        elif name is not None:
            body.append(line)
        elif instance_of(line):
            top.add(instance_of(line))
    if name is not None:
        raise sim.SimError(f".subckt {name} has no .ends")
    return blocks, top


def instance_of(line):
    """The subcircuit an X line instantiates (its last word that is no parameter), else None."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    names = [w for w in words[1:] if "=" not in w]
    return names[-1].lower() if names else None


def reached(blocks, roots):
    """Names of the blocks reached from roots through their instances."""
    seen, todo = set(), [r for r in roots if r in blocks]
    while todo:
        name = todo.pop()
        if name not in seen:
            seen.add(name)
            todo += [n for n in blocks[name][1] if n in blocks and n not in seen]
    return seen


def key(deck, netlist, header):
    """Hex key of a written deck: its text with the header's and netlist's paths taken out, the
    header's text, every other included file's text, and the netlist's reached subcircuits."""
    deck = Path(deck)
    text = deck.read_text()
    parts = [text.replace(str(header), "$HEADER").replace(str(netlist), "$NETLIST"),
             Path(header).read_text()]
    roots = set()
    for line in text.splitlines():
        m = _INCLUDE.match(line)
        if not m:
            continue
        path = (deck.parent / m.group(1)).resolve()
        if path in (Path(header).resolve(), Path(netlist).resolve()):
            continue
        if not path.exists():
            raise sim.SimError(f"{deck.name} includes {m.group(1)}, which does not exist")
        included = path.read_text()
        parts.append(included)
        blocks, top = subckts(included)
        roots |= top | {n for _, inst in blocks.values() for n in inst}
    blocks, top = subckts(text)
    roots |= top | {n for _, inst in blocks.values() for n in inst}
    cells, _ = subckts(Path(netlist).read_text())
    for name in sorted(reached(cells, roots)):
        parts.append("\n".join(cells[name][0]))
    digest = hashlib.sha256()
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:20]


def run(deck, outputs, stop=None):
    """sim.run(deck) unless a bench has run the same deck; either way the outputs (file names in
    the deck's folder) are there afterwards. Returns where the run was made."""
    deck = Path(deck)
    name = f"{deck.stem}-{key(deck, sim.env('SIGNOFF_NETLIST'), sim.env('SIGNOFF_HEADER'))}"
    store = sim.ROOT / CACHE / name
    store.parent.mkdir(parents=True, exist_ok=True)
    with open(store.parent / f"{name}.lock", "w") as lock:
        while True:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
                break
            except BlockingIOError:
                if stop is not None and stop.is_set():
                    raise sim.SimError(f"{deck.name} was stopped: a sibling run failed")
                time.sleep(1.0)
        done = store / "made_in"
        if done.exists():
            for out in outputs:
                place(store / out, deck.parent / out)
            made = done.read_text().strip()
            (deck.parent / f"{deck.stem}.shared").write_text(
                f"{deck.name}: the same run (key {name}) was made in {made}; its output is read here\n")
            return made
        sim.run(deck, stop=stop)
        if store.exists():
            shutil.rmtree(store)
        store.mkdir()
        for out in outputs:
            if not (deck.parent / out).exists():
                raise sim.SimError(f"{deck.name} did not write {out}")
            place(deck.parent / out, store / out)
        done.write_text(str(deck.parent) + "\n")
        return str(deck.parent)


def place(src, dst):
    """dst as a hard link to src, or a copy where the link can't be made."""
    if dst.exists():
        dst.unlink()
    try:
        os.link(src, dst)
    except OSError:
        shutil.copyfile(src, dst)

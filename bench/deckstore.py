"""Store of ngspice results, keyed by what a deck simulates

The model bench and the loop bench both measure the oscillator's tuning table
at the corner's own temperature, the edge deck of the core and a few block
decks, from the same netlists. When CANLUME_DECK_STORE names a folder (make
signoff gives each sign-off a fresh one), a deck whose key is already there
takes the stored log and output files in place of a second run.

The key is the deck's text with every included file replaced by the digest of
its own key, down through nested includes, its comment lines left out, plus
the start-up file ngspice reads. A file of the kit is keyed by its path and
section alone, since one run reads one kit. Two decks with the same key are the
same circuit, sources, options and commands, so ngspice gives them the same
log and files; a deck that differs in anything it reads runs again.

A second bench that asks for a deck while the first still runs it waits on the
deck's lock, which the operating system frees when that run ends or its
process dies, so the wait ends with the run.
"""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

INCLUDE = re.compile(r"""(?i)^\s*\.(include|inc|lib)\s+("[^"]+"|'[^']+'|\S+)(\s+\S+)?""")


def folder():
    """The store of this sign-off, or None when none is named."""
    name = os.environ.get("CANLUME_DECK_STORE")
    return Path(name) if name else None


def _file_key(path, seen, kit):
    """Digest of one included file, with its comments left out and its own includes keyed in turn."""
    path = Path(path).resolve()
    if kit and path.is_relative_to(kit):
        return f"kit:{path.relative_to(kit)}"
    if path in seen:
        return seen[path]
    if not path.is_file():
        raise SystemExit(f"deckstore: {path} is included but does not exist")
    digest = hashlib.sha256()
    for line in path.read_text().split("\n"):
        if line.lstrip().startswith("*") or not line.strip():
            continue
        digest.update(_line_key(line, path.parent, seen, kit).encode() + b"\n")
    seen[path] = digest.hexdigest()
    return seen[path]


def _line_key(line, base, seen, kit):
    """A line as it enters the key: an include becomes the digest of the file it names."""
    found = INCLUDE.match(line)
    if not found:
        return line
    name = found.group(2).strip("\"'")
    section = (found.group(3) or "").strip()
    target = Path(name) if Path(name).is_absolute() else base / name
    return f".{found.group(1).lower()} {_file_key(target, seen, kit)} {section}"


def key(deck, start):
    """Key of a deck run from its folder, with start the text of the start-up file ngspice reads."""
    deck = Path(deck)
    pdk = os.environ.get("PDK_ROOT")
    kit = Path(pdk).resolve() if pdk else None
    seen = {}
    digest = hashlib.sha256(b"canlume deck store 1\n" + start.encode() + b"\n")
    lines = deck.read_text().split("\n")
    # The title line is part of what ngspice prints, so it stays in the key
    digest.update(lines[0].encode() + b"\n")
    for line in lines[1:]:
        if line.lstrip().startswith("*") or not line.strip():
            continue
        digest.update(_line_key(line, deck.parent, seen, kit).encode() + b"\n")
    return digest.hexdigest()


def _outputs(place, before):
    """Files that a run wrote or changed in its folder, against the listing taken before it."""
    found = []
    for entry in sorted(place.iterdir()):
        if entry.is_file() and before.get(entry.name) != _stamp(entry):
            found.append(entry)
    return found


def _stamp(entry):
    state = entry.stat()
    return state.st_size, state.st_mtime_ns


def listing(place):
    return {entry.name: _stamp(entry) for entry in place.iterdir() if entry.is_file()}


def run(deck, log_path, start, simulate):
    """The log of a deck, from the store or from simulate(), which runs ngspice and fails on any error.

    With no store named, simulate() runs every time.
    """
    store = folder()
    if store is None:
        return simulate()
    store.mkdir(parents=True, exist_ok=True)
    deck = Path(deck)
    name = key(deck, start)
    entry = store / name
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "log.txt").is_file():
            text = (entry / "log.txt").read_text()
            for stored in sorted((entry / "files").iterdir()):
                shutil.copyfile(stored, deck.parent / stored.name)
            log_path.write_text(text)
            return text
        before = listing(deck.parent)
        text = simulate()
        keep = store / f"{name}.partial"
        shutil.rmtree(keep, ignore_errors=True)
        (keep / "files").mkdir(parents=True)
        for written in _outputs(deck.parent, before):
            if written not in (deck, log_path):
                shutil.copyfile(written, keep / "files" / written.name)
        (keep / "log.txt").write_text(text)
        (keep / "deck.txt").write_text(f"first run: {deck}\n")
        os.rename(keep, entry)
        return text

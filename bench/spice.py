"""Running ngspice decks from the command benches, under signoff."""

import os
import re
import subprocess
from pathlib import Path

from measure.data import MeasureError

ROOT = Path.cwd()

# lines of an ngspice log that void its results
FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|could not find|unable to open|undefined parameter|can't find")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: this command runs under signoff")
    return value


def absolute_includes(text):
    """Deck text with its project-relative .include paths made absolute, so it runs from any folder."""
    return re.sub(r"(?im)^(\.include\s+)(?![/$\"'])(\S+)", lambda match: f"{match[1]}{ROOT / match[2]}", text)


def simulate(folder, name, title, body):
    """Write and run one ngspice deck in its own folder; fail on any error in its log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.spice", folder / f"{name}.log"
    deck.write_text(f"{title}\n{absolute_includes(body)}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or not text:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    if found := FAILED.search(text):
        raise MeasureError(f"{name}: ngspice reported '{found[0].strip()}'; see {log}")
    return folder

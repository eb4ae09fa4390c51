"""Count ngspice's fall-backs to gmin stepping, source stepping and a transient operating point in
a bench's log, by the sections that the deck marks around its analyses.

Every analysis that the deck runs starts again from the zero state, so its first point may need
gmin stepping. A fresh section holds one such analysis, and its first gmin stepping is allowed.
A walk section holds one DC sweep whose first point repeats a named fresh section from the same
state, so the walk's log must begin with that section's events, and every event after them is a
point of the walk that Newton did not reach from the last one.
"""

import os
import re
import sys
from pathlib import Path

MARK = re.compile(r"^fallback section: (\S+)(?: (\S+))?(?: after (\S+))?\s*$")
EVENT = re.compile(r"^(?:Note: )?(starting (?:dynamic |true |spice3 )?gmin stepping|"
                   r"starting (?:\w+ )?source stepping|transient op started)", re.I)
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.I)
KINDS = ("fresh", "walk", "end")


class LogError(Exception):
    """The log does not show where the analyses ran."""


class Section:
    def __init__(self, kind, name, reference):
        self.kind, self.name, self.reference = kind, name, reference
        self.events, self.analyses = [], 0


def sections(lines):
    """The marked sections of a log, each with its events and number of analyses."""
    found, current = [], None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        mark = MARK.match(line)
        if mark:
            kind, name, reference = mark.groups()
            if kind not in KINDS:
                raise LogError(f"line {number}: unknown section kind {kind}")
            if kind == "end":
                if current is None:
                    raise LogError(f"line {number}: end with no section open")
                found.append(current)
                current = None
                continue
            if current is not None:
                raise LogError(f"line {number}: section {name} opens inside {current.name}")
            if name is None or (kind == "walk") != (reference is not None):
                raise LogError(f"line {number}: a section needs a name, and a walk the fresh section it repeats")
            current = Section(kind, name, reference)
            continue
        event = EVENT.match(line)
        analysis = ANALYSIS.match(line)
        if not (event or analysis):
            continue
        if current is None:
            raise LogError(f"line {number}: {line[:60]!r} outside any marked section")
        if event:
            current.events.append(event[1].lower())
        else:
            current.analyses += 1
    if current is not None:
        raise LogError(f"section {current.name} never ended; the run stopped inside it")
    return found


def count(found):
    """Fall-backs by section name."""
    fresh = {}
    counts = {}
    for section in found:
        if section.name in counts:
            raise LogError(f"section {section.name} appears twice")
        if section.analyses != 1:
            raise LogError(f"section {section.name} holds {section.analyses} analyses, not one")
        if section.kind == "fresh":
            fresh[section.name] = section.events
            allowed = 1 if section.events and "gmin" in section.events[0] else 0
            counts[section.name] = len(section.events) - allowed
        else:
            start = fresh.get(section.reference)
            if start is None:
                raise LogError(f"walk {section.name} repeats {section.reference}, which ran before it nowhere")
            if section.events[:len(start)] != start:
                raise LogError(f"walk {section.name} does not begin as {section.reference} did "
                               f"({section.events[:len(start)]} against {start})")
            counts[section.name] = len(section.events) - len(start)
    if not counts:
        raise LogError("no marked section in the log")
    return counts


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        counts = count(sections(log.read_text(errors="replace").splitlines()))
    except (OSError, LogError) as error:
        print(f"fallbacks: {error}", file=sys.stderr)
        return 1
    total = sum(counts.values())
    for name, value in counts.items():
        print(f"fallbacks {name}: {value}", file=sys.stderr)
    # The count is the figure of the rows trim_fallbacks and trim_fallbacks_mismatch, which
    # allow none. A point reached by gmin stepping is still a converged DC solution, so the
    # run's other figures stand beside the count rather than being withheld.
    print(f"fallbacks = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

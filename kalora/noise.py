"""Noise bench: output noise at code 512 on the schematic array, with the trim string's share."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .blocks import schematic_includes
from .search import FALLBACK
from .session import ERROR, VALUE

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/noise.sp"
ARRAY = ROOT / "spice/kalora_array.spice"
CELL = "kalora_array_schematic"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


class NoiseError(Exception):
    """The deck can't be written, or ngspice failed."""


def absolute_includes(text, folder):
    return INCLUDE.sub(lambda match: f".include {(folder / match[1]).resolve()}", text)


def schematic_array():
    """The array's schematic under a name of its own, beside the extracted kalora_array."""
    text, count = re.subn(r"^(\.(?:subckt|ends))\s+kalora_array\b", rf"\1 {CELL}", ARRAY.read_text(),
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 2:
        raise NoiseError(f"{ARRAY.name} holds {count} .subckt and .ends lines of kalora_array, not 2")
    return absolute_includes(text, ARRAY.parent)


def deck_text(header, netlist):
    title, _, body = DECK.read_text().partition("\n")
    includes = [f".include {path}" for path in schematic_includes(netlist)]
    return "\n".join([title, f".include {header}", *includes, schematic_array(),
                      absolute_includes(body, DECK.parent)])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        deck = folder / "noise.sp"
        deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        printed = run.stdout + run.stderr
        (folder / "noise.log").write_text(printed)
        errors = [line for line in printed.splitlines() if ERROR.search(line) or FALLBACK.search(line)]
        if run.returncode != 0 or errors:
            raise NoiseError(errors[0].strip() if errors else f"ngspice exited with {run.returncode}")
    except (NoiseError, OSError) as failure:
        print(f"noise: {failure}; see noise.log", file=sys.stderr)
        return 1
    for line in printed.splitlines():
        if VALUE.match(line) and not line.lstrip().startswith(("v(", "i(")):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())

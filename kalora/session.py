"""An interactive ngspice session over a pipe, for searches that keep one mismatch sample."""

import math
import re
import subprocess
from pathlib import Path

MARKER = "@@kalora-done@@"
# A failed meas keeps its old value, so its "failed!" line counts as an error too.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|\bfailed!", re.I)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# vectors a print command names; a long print line is more than ngspice reads at once
PRINT_CHUNK = 60


class SpiceError(Exception):
    """ngspice reported an error, or stopped."""


def read_printed(printed, names):
    """Values that ngspice printed as `name = value`, by name; a missing, garbled or infinite one fails."""
    found = {}
    for line in printed:
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise SpiceError(f"ngspice printed no value for {name}")
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"ngspice printed {text!r} for {name}") from None
        if not math.isfinite(value):
            raise SpiceError(f"ngspice printed {text} for {name}")
        values[name] = value
    return values


def print_values(spice, names, chunk=PRINT_CHUNK):
    """Values of many vectors of a one-point plot, printed a chunk at a time, by name."""
    printed = []
    for start in range(0, len(names), chunk):
        printed += spice.command("print " + " ".join(names[start:start + chunk]))
    return read_printed(printed, names)


class Session:
    def __init__(self, deck, folder, log="session.log"):
        self.folder = Path(folder)
        self.log = open(self.folder / log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo started")

    def command(self, text):
        """Run control lines and return what ngspice printed. Any error raises SpiceError."""
        self.process.stdin.write(text.rstrip("\n") + f"\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARKER:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise SpiceError(f"ngspice stopped; see {self.log.name}")
        self.log.flush()
        errors = [line for line in lines if ERROR.search(line)]
        if errors:
            raise SpiceError(f"ngspice: {errors[0].strip()[:200]}; see {self.log.name}")
        return lines

    def value(self, expression):
        """A scalar, printed by ngspice."""
        for line in self.command(f"print {expression}"):
            match = VALUE.match(line)
            if match:
                try:
                    return float(match[2])
                except ValueError:
                    break
        raise SpiceError(f"ngspice printed no value for {expression}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

"""An interactive ngspice session over a pipe, for searches that keep one mismatch sample."""

import re
import subprocess
from pathlib import Path

MARKER = "@@kalora-done@@"
# A failed meas keeps its old value, so its "failed!" line counts as an error too.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|\bfailed!", re.I)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    """ngspice reported an error, or stopped."""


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

"""ngspice runs of the model: batch decks, and one interactive process for the margin transients."""

import os
import re
import select
import subprocess
import time

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DONE = "__model_done__"
FATAL = re.compile(r"(?im)^\s*(error\b|.*\bfailed!?\s*$|.*timestep too small|.*singular matrix)")


class SimulationError(RuntimeError):
    pass


def value(text, name):
    """The one value printed as 'name = number'; anything else raises SimulationError."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
    if len(found) != 1:
        raise SimulationError(f"{name}: printed {len(found)} times")
    return float(found[0])


def run_batch(deck, log, timeout_s):
    """Run a deck with its own .control section; raise on a crash or an error in its log."""
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: no result after {timeout_s} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or FATAL.search(text):
        raise SimulationError(f"{deck}: ngspice failed, see {log}")
    return text


class Session:
    """One ngspice process, fed commands through a pipe, that keeps its circuit between runs."""

    def __init__(self, deck, log, timeout_s):
        self.log = open(log, "w")
        self.timeout_s = timeout_s
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.pending = b""
        self.runs = 0
        self.command(["set num_threads=1"])

    def command(self, lines):
        """Send lines, wait for them to finish, and return what ngspice printed."""
        if self.process.poll() is not None:
            raise SimulationError("ngspice has exited")
        self.process.stdin.write("".join(line + "\n" for line in lines + [f"echo {DONE}"]).encode())
        self.process.stdin.flush()
        text = self.read_until_done()
        self.log.write(text)
        if FATAL.search(text):
            self.log.flush()
            raise SimulationError(f"ngspice reported an error: {FATAL.search(text).group(0).strip()}")
        return text

    def read_until_done(self):
        deadline = time.monotonic() + self.timeout_s
        marker = f"\n{DONE}\n".encode()
        while marker not in b"\n" + self.pending:
            left = deadline - time.monotonic()
            if left <= 0 or not select.select([self.process.stdout], [], [], left)[0]:
                self.log.write(self.pending.decode(errors="replace"))
                raise SimulationError(f"ngspice gave no answer within {self.timeout_s} s")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.log.write(self.pending.decode(errors="replace"))
                raise SimulationError("ngspice ended in the middle of a command")
            self.pending += chunk
        text, self.pending = (b"\n" + self.pending).split(marker, 1)
        return text.decode(errors="replace")

    def measure(self, lines, names):
        """Run a simulation and read each named measurement."""
        self.runs += 1
        text = self.command(lines + ["destroy all"])
        return {name: value(text, name) for name in names}

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

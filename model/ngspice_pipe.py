import re
import subprocess

MARKER = "@@outskew-done"

# ngspice reports most faults as plain text and carries on, so these lines stop the run
FAULTS = re.compile(r"(?i)(\berror\b|no such command|not available|timestep too small|singular matrix"
                    r"|aborted|can't find|cannot find|could not find|unknown subckt|fatal)")


class SimulationError(Exception):
    pass


class Ngspice:
    """One ngspice process in pipe mode, driven a command at a time.

    The deck is parsed once. A transient paused by 'stop' keeps its state, and sources altered
    while it is paused take effect when it resumes, so a search never pays for a second parse
    or operating point.
    """

    def __init__(self, deck, folder, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, text, allowed=None):
        self.log.write(f">>> {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice has stopped before '{text}'")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SimulationError(f"ngspice ended during '{text}': {''.join(lines[-5:]).strip()}")
            if line.strip() == MARKER:
                break
            lines.append(line)
            self.log.write(line)
        self.log.flush()
        for line in lines:
            if re.match(r"^ngspice \d+ ->", line):
                continue
            if allowed is not None and allowed.search(line):
                continue
            if FAULTS.search(line):
                raise SimulationError(f"ngspice, on '{text}': {line.strip()}")
        return lines

    def values(self, expressions):
        """Scalars of nutmeg expressions, in order."""
        lines = self.command("print " + " ".join(expressions))
        found = []
        for line in lines:
            match = re.match(r"^(\S.*?) = (\S+)\s*$", line)
            if match:
                try:
                    found.append(float(match.group(2)))
                except ValueError:
                    raise SimulationError(f"ngspice printed '{line.strip()}', which is not a number")
        if len(found) != len(expressions):
            raise SimulationError(f"asked for {len(expressions)} values, ngspice printed {len(found)}")
        return found

    def measure(self, name, statement):
        """Value of one measure, or None where ngspice reports it as failed (no such crossing)."""
        failed = re.compile(rf"(?i)(measure\s+{re.escape(name)}\b.*out of interval|{re.escape(statement)}\s+failed!)")
        lines = self.command(f"meas tran {name} {statement}", allowed=failed)
        found = None
        for line in lines:
            match = re.match(rf"^{re.escape(name)}\s+=\s+(\S+)\s*$", line.strip())
            if match:
                try:
                    found = float(match.group(1))
                except ValueError:
                    raise SimulationError(f"ngspice printed '{line.strip()}', which is not a number")
        if found is None and not any(failed.search(line) for line in lines):
            raise SimulationError(f"measure {name} printed neither a value nor a failure")
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

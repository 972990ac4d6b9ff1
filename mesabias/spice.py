import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# lines by which ngspice reports a run it did not complete; a singular matrix alone is a warning after which
# ngspice steps gmin, and a run that it cannot recover ends in "simulation(s) aborted"
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|simulation interrupted|timestep too small"
                     r"|iteration limit reached|could not be found|no simulations run|\bfailed!", re.I | re.M)
# one line for every analysis of a batch run that completed
DATA_ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)\s*$", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NAME = re.compile(r"^[\w.-]+$")


class SpiceError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise SpiceError(f"{where}: unparsed number {text!r}") from error
    if not math.isfinite(value):
        raise SpiceError(f"{where}: {text} is not a finite number")
    return value


def values(log, names, where):
    """The numbers that a run printed as NAME = VALUE, each of the given names exactly once."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise SpiceError(f"{where}: {name} is printed twice")
            found[name] = number(match.group(2), where)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: the run printed no {', '.join(missing)}")
    return found


def rows(log, tag, width, count, where):
    """The fields after TAG on every line that starts with it, as numbers; exactly count lines of width fields."""
    table = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise SpiceError(f"{where}: unparsed line {line.strip()!r}")
        table.append([number(field, where) for field in fields[1:]])
    if len(table) != count:
        raise SpiceError(f"{where}: {len(table)} lines of {tag}, expected {count}")
    return table


def completed(log, counts, where):
    """The analyses of a batch run must have completed in order with counts points each."""
    found = [int(count) for count in DATA_ROWS.findall(log)]
    if found != list(counts):
        raise SpiceError(f"{where}: the analyses returned {found} points, expected {list(counts)}")


class Runner:
    """Runs ngspice decks in batch mode, each in a folder of its own under root, on jobs workers at once."""

    def __init__(self, root, init, jobs=None, seed=1):
        self.root = Path(root)
        self.init = init
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.seed = seed
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")

    def folder(self, name):
        if not NAME.match(name):
            raise SpiceError(f"run name {name!r} is not a plain file name")
        return self.root / name

    def run(self, name, deck, seed=None):
        """Run one deck and return its log, or raise SpiceError naming the run folder."""
        folder = self.folder(name)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # one thread, and a fixed seed for every random draw of the deck
        (folder / ".spiceinit").write_text(self.init + "set num_threads=1\n")
        title, _, body = deck.partition("\n")
        seeded = f"{title}\n.option seed={self.seed if seed is None else seed}\n{body}"
        (folder / "deck.sp").write_text(seeded)
        env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if done.returncode != 0:
            raise SpiceError(f"{folder}: ngspice exited with {done.returncode}\n{tail(log)}")
        failure = FAILURE.search(log)
        if failure:
            raise SpiceError(f"{folder}: ngspice reported {failure.group(0).strip()!r}\n{tail(log)}")
        return log

    def map(self, jobs):
        """Run (name, deck) pairs on the workers and return their logs in the same order."""
        jobs = list(jobs)
        names = [name for name, _ in jobs]
        if len(set(names)) != len(names):
            raise SpiceError("two runs share a folder name")
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def tail(log, lines=20):
    return "\n".join(log.splitlines()[-lines:])


# lines by which ngspice rejects a command typed to it
# the last also rejects an operating point that ngspice reached only by its transient fallback, which on the
# extracted reference gave 426 nA with the start-up gate 0.58 V below vdd, no solution of the cell
REJECTED = re.compile(r"no such command|fatal error|not available or has zero length|transient op started", re.I)
SENTINEL = "@@mesabias"


class Session:
    """One ngspice process in pipe mode, so that a die keeps the mismatch drawn when its deck was loaded.

    At most limit analyses may be run; the count and the DC points returned are kept for the benchmark.
    """

    def __init__(self, folder, init, deck, limit):
        self.folder = Path(folder)
        self.limit = limit
        self.analyses = 0
        self.points = 0
        self.turn = 0
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(init + "set num_threads=1\n")
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "run.log", "w")
        env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo loaded")

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.process.wait()
        self.log.close()

    def command(self, text):
        """Send one command and return what ngspice printed for it; any error or rejection raises."""
        self.turn += 1
        mark = f"{SENTINEL}{self.turn}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SpiceError(f"{self.folder}: ngspice stopped before {text!r}: {error}") from error
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SpiceError(f"{self.folder}: ngspice ended during {text!r}\n{tail(''.join(lines))}")
        output = "".join(lines)
        failure = FAILURE.search(output) or REJECTED.search(output)
        if failure:
            self.log.flush()
            raise SpiceError(f"{self.folder}: ngspice reported {failure.group(0).strip()!r} for {text!r}\n"
                             f"{tail(output)}")
        return output

    def analysis(self, text, vectors):
        """Run one analysis and return the named vectors, each a list of equal length."""
        if self.analyses >= self.limit:
            raise SpiceError(f"{self.folder}: more than {self.limit} analyses")
        self.analyses += 1
        self.command(text)
        found = {}
        for index, vector in enumerate(vectors):
            self.command(f"let probe{index} = {vector}")
            output = self.command(f'echo "@vector {index} $&probe{index}"')
            fields = [line.strip().strip('"').split() for line in output.splitlines()]
            picked = [fields[2:] for fields in fields if fields[:2] == ["@vector", str(index)]]
            if len(picked) != 1 or not picked[0]:
                raise SpiceError(f"{self.folder}: unparsed output for {vector} after {text!r}")
            found[vector] = [number(field, self.folder) for field in picked[0]]
        # every analysis leaves a plot of all nodes, and with hundreds kept each command slowed to a second
        self.command("destroy all")
        lengths = {len(values) for values in found.values()}
        if len(lengths) != 1:
            raise SpiceError(f"{self.folder}: vectors of unequal length after {text!r}")
        self.points += lengths.pop()
        return found

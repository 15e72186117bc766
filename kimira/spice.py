"""ngspice runs against the kit's models"""

import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
RESULT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
PLACEHOLDER = re.compile(r"@[A-Z_]+@")
# A 'stop when' ends the ring decks with 'simulation interrupted', so an early
# stop is caught by the measures that it leaves missing, not by its message
FATAL_LINES = ("Error on line", "could not find a valid modelname", "unknown subckt",
               "Timestep too small", "fatal error")


def fatal(line):
    """Whether an ngspice line means the run did not do what its deck asked.

    A measure that finds no crossing prints an error too, and its name is then missing or
    reported as failed, so only the other errors stop a run here: a failed alter, for one,
    leaves the last waveform in place and says so on a line of its own.
    """
    text = line.strip()
    if text.startswith("Error") and not text.startswith("Error: measure"):
        return True
    return any(marker in line for marker in FATAL_LINES)


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(value) / "sky130A"
    if not path.is_dir():
        raise RuntimeError(f"PDK_ROOT={value} holds no sky130A")
    return path


def model_library():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"model library {path} does not exist")
    return path


def run_ngspice(deck, run_dir, name):
    """Run one deck in batch mode in its own folder and return its output."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = run_dir / f"{name}.log"

    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} with exit code {result.returncode}, see {log_path}")
    for line in result.stdout.splitlines():
        if fatal(line):
            raise RuntimeError(f"ngspice failed on {name}: {line.strip()} (see {log_path})")
    return result.stdout


def parse_value(text, name, source):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{source}: measurement {name} is garbled ({text!r})")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{source}: measurement {name} is not finite ({text!r})")
    return value


def read_measures(text, names, source):
    """Pick the named results out of ngspice output; every name must be there once."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        value = parse_value(match.group(2), name, source)

        # Accept a .meas line that ngspice repeats at exit, but never a changed value
        if name in found and found[name] != value:
            raise ValueError(f"{source}: measurement {name} reported as {found[name]} and {value}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{source}: missing measurement {', '.join(missing)}")
    return found


def fill_deck(template, fields):
    """Return a deck template with its @NAME@ fields filled in; none may be left."""
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if PLACEHOLDER.search(text):
        raise RuntimeError(f"{template} holds a placeholder that was not filled in")
    return text


def require_numbers(values, names, source):
    """Fail unless every named measurement is there and finite."""
    for key in names:
        if key not in values:
            raise ValueError(f"{source}: missing measurement {key}")
        if not isinstance(values[key], (int, float)) or not math.isfinite(values[key]):
            raise ValueError(f"{source}: measurement {key} is not a number ({values[key]!r})")


def supply(environ):
    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise ValueError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is not a number ({text!r})") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"SIGNOFF_VDD is not a positive voltage ({text!r})")
    return value


def post_main(title, figures, environ=None):
    """Read a bench's run.log in SIGNOFF_DIR and print its figures as signoff wants them."""
    environ = os.environ if environ is None else environ
    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log} does not exist")
        vdd = supply(environ)
        print(f"{title}: reading {log} at {vdd:g} V", flush=True)
        results = figures(log.read_text(), vdd, str(log))
    except (OSError, ValueError) as error:
        print(f"{title} failed: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


FAILED_MEASURE = re.compile(r"^\s*meas\s+\S+\s+([A-Za-z_]\w*)\s.*failed!\s*$")


class Session:
    """One interactive ngspice process that loads the models once and takes commands in rounds.

    ngspice writes to a pipe in blocks, so stdbuf makes it flush each line, and every
    batch of commands ends with an echo of a marker that the reader waits for.
    """

    def __init__(self, deck, run_dir, name, spiceinit=""):
        for tool in ("ngspice", "stdbuf"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.name = name
        (self.run_dir / f"{name}.sp").write_text(deck)
        (self.run_dir / ".spiceinit").write_text(spiceinit)
        self.log_path = self.run_dir / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.count = 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", f"{name}.sp"], cwd=self.run_dir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command(["set num_threads=1"])

    def command(self, lines):
        """Send commands and return what ngspice printed for them."""
        self.count += 1
        marker = f"@@{self.name}_{self.count}@@"
        failures = []

        # Write from a thread of its own, since a batch larger than the pipe would block while
        # ngspice waits for its own output to be read
        def send():
            try:
                self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError) as error:
                failures.append(error)

        writer = threading.Thread(target=send, daemon=True)
        writer.start()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            if fatal(line):
                self.close()
                raise RuntimeError(f"ngspice failed on {self.name}: {line.strip()} (see {self.log_path})")
            output.append(line)
        else:
            self.close()
            raise RuntimeError(f"ngspice ended during batch {self.count} of {self.name}, see {self.log_path}")
        writer.join()
        if failures:
            raise RuntimeError(f"ngspice stopped taking batch {self.count} of {self.name}: {failures[0]}")
        return "".join(output)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.communicate()
        self.log.close()


def read_outcomes(text, names, source, optional=()):
    """Values of the named measures, with None for each optional one that ngspice reports as failed."""
    failed = {match.group(1) for match in map(FAILED_MEASURE.match, text.splitlines()) if match}
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            value = parse_value(match.group(2), name, source)
            if name in found and found[name] != value:
                raise ValueError(f"{source}: measurement {name} reported as {found[name]} and {value}")
            found[name] = value
    for name in names:
        if name in found and name in failed:
            raise ValueError(f"{source}: measurement {name} both failed and gave a value")
        if name not in found:
            if name not in failed:
                raise ValueError(f"{source}: missing measurement {name}")
            if name not in optional:
                raise ValueError(f"{source}: measurement {name} failed")
            found[name] = None
    return found

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from wilt import tech


class SimulationError(RuntimeError):
    pass


# RUN

def kit_environment():
    # The shell's PDK points the kit's .spiceinit at another kit's models.
    return dict(os.environ, PDK_ROOT=str(tech.PDK_ROOT), PDK=tech.KIT, OMP_NUM_THREADS="1")


def deck_folder(folder, name, text):
    """The folder with the deck written in it, beside the kit's .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    shutil.copyfile(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def run_deck(deck, folder, name="bench.sp"):
    """Run one deck in batch mode in its own folder, beside the kit's .spiceinit."""
    folder = deck_folder(folder, name, deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=kit_environment(),
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with status {result.returncode} in {folder}"
                              f"{first_error(output)}")
    return output


def first_error(output):
    for line in output.splitlines():
        lowered = line.lower()
        if "error" in lowered or "warning" in lowered or "too small" in lowered:
            return f": {line.strip()}"
    return ""


# SESSION
# One ngspice process in pipe mode holds one circuit, so that the kit's model
# library is read once for a whole table or search and not once a run.

SOURCE = re.compile(r"^(v\w+)\s+\S+\s+\S+\s+pwl\((.*)\)\s*$", flags=re.IGNORECASE)
CAPACITOR = re.compile(r"^(c\w+)\s+\S+\s+\S+\s+(\S+)\s*$", flags=re.IGNORECASE)


def deck_parts(deck):
    """The circuit lines of a deck, its control commands, and the alters that set its sources.

    A deck is its circuit, then one .control block, then .end. PWL sources and
    capacitors are what a later deck of the same circuit may change.
    """
    lines = deck.splitlines()
    try:
        opening = lines.index(".control")
        closing = lines.index(".endc", opening)
    except ValueError:
        raise SimulationError("deck has no .control block") from None
    circuit, alters, shape = lines[:opening], [], []
    for line in circuit[1:]:
        source, capacitor = SOURCE.match(line), CAPACITOR.match(line)
        if source:
            numbers = source.group(2).split()
            alters.append(f"alter @{source.group(1)}[pwl] = [ {' '.join(numbers)} ]")
            shape.append(line[:source.start(2)])
        elif capacitor:
            alters.append(f"alter @{capacitor.group(1)}[capacitance] = {capacitor.group(2)}")
            shape.append(line[:capacitor.start(2)])
        else:
            shape.append(line)
    return circuit + [".end", ""], alters, lines[opening + 1:closing], shape


class Session:
    """A circuit loaded once into ngspice -p and run by decks that differ in sources and loads.

    Each run sets every PWL source and capacitor of its deck, runs its control
    commands and destroys its vectors, so no run reads another's settings.
    Each batch of commands ends with the echo of a marker, and its output is
    read up to that marker; stdbuf keeps ngspice's output line-buffered on
    the pipe, without which the marker waits in ngspice's buffer.
    """

    def __init__(self, deck, folder, name="circuit.sp"):
        circuit, _, _, self.shape = deck_parts(deck)
        self.folder = deck_folder(folder, name, "\n".join(circuit))
        self.log = open(self.folder / "ngspice.log", "w")
        self.batches = 0
        self.runs = 0
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=self.folder,
                                            env=kit_environment(), stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError as error:
            self.log.close()
            raise SimulationError(f"{error.filename} is not on PATH") from None
        try:
            output = self.send(["set num_threads=1", f"source {name}"])
        except SimulationError:
            self.close()
            raise
        problems = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
        if problems:
            self.close()
            raise SimulationError(f"ngspice could not load {self.folder / name}: {problems[0].strip()}")

    def run(self, deck):
        """Output of one deck on the loaded circuit."""
        _, alters, commands, shape = deck_parts(deck)
        if shape != self.shape:
            changed = next(line for line, loaded in zip(shape + [""], self.shape + [""]) if line != loaded)
            raise SimulationError(f"deck differs from the circuit in {self.folder} beyond its sources "
                                  f"and loads, at {changed!r}")
        self.runs += 1
        return self.send(alters + commands + ["destroy all"])

    def send(self, commands):
        self.batches += 1
        marker = f"@@end {self.batches}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SimulationError(f"ngspice in {self.folder} has stopped") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return "".join(lines)
            lines.append(line)
        status = self.process.wait()
        raise SimulationError(f"ngspice in {self.folder} stopped with status {status}"
                              f"{first_error(''.join(lines))}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


class Runs:
    """The decks of one job, run in one session that its first deck loads."""

    def __init__(self, folder):
        self.folder = folder
        self.session = None

    def __call__(self, deck):
        if self.session is None:
            self.session = Session(deck, self.folder)
        return self.session.run(deck)

    @property
    def count(self):
        return self.session.runs if self.session else 0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.session:
            self.session.close()


# PARSING

def parse_values(output, names):
    """Each name printed once as 'name = number', or an error naming it."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)(.*?)\s*$", output, flags=re.MULTILINE)
        if not found:
            raise SimulationError(f"ngspice printed no value for {name}{first_error(output)}")
        if len(found) > 1:
            raise SimulationError(f"ngspice printed {len(found)} values for {name}, expected one")
        text, rest = found[0]
        # .meas lines go on with 'targ= ... trig= ...' or 'from= ... to= ...'
        if rest and not re.match(r"\s+(targ|from|at)=", rest):
            text += rest
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"garbled value for {name}: {(text + rest).strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"garbled value for {name}: {text!r}")
        values[name] = value
    return values


def parse_times(output, names):
    """(trig, targ) times of each trig-targ measure, printed once."""
    times = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*\S+\s+targ=\s*(\S+)\s+trig=\s*(\S+)\s*$", output,
                           flags=re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"ngspice printed {len(found)} trig and targ times for {name}, "
                                  f"expected one")
        try:
            targ, trig = (float(text) for text in found[0])
        except ValueError:
            raise SimulationError(f"garbled times for {name}: {' '.join(found[0])!r}") from None
        times[name] = (trig, targ)
    return times

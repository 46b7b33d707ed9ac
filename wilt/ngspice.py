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


def run_deck(deck, folder, name="bench.sp"):
    """Run one deck in batch mode in its own folder, beside the kit's .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    shutil.copyfile(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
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

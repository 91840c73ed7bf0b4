"""Batch ngspice runs: one folder and one thread per deck, and the figures they print."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

# the kit's spinit settings, one thread per run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# the same with ngspice's model parameter check left on
SPICEINIT_CHECKED = "set ngbehavior=hsa\nset num_threads=1\n"
# a parameter that the model check refuses, such as "Fatal: Dsub = -0.0586198 is negative."
MODEL_FAULT = re.compile(r"^Fatal: (\w+ = \S+ is (?:negative|not positive)[^\n]*?)\.?$", re.MULTILINE)

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small|no such vector|"
    r"not available or has zero length|unable to open|undefined parameter|could not find a valid modelname",
    re.IGNORECASE,
)

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


class SpiceError(RuntimeError):
    pass


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def read_number(name, raw):
    if not NUMBER.fullmatch(raw):
        raise SpiceError(f"ngspice printed {name} = {raw!r}, which is not a number")
    value = float(raw)
    if not math.isfinite(value):
        raise SpiceError(f"ngspice printed {name} = {raw!r}")
    return value


def figures(text, names, after=None):
    """{name: value} for every name, each printed exactly once; any ngspice error fails.

    With after, only the lines after that marker line count, because measure
    results are echoed once when measured and again when printed.
    """
    if errors := log_errors(text):
        raise SpiceError(f"ngspice reported {len(errors)} errors, first: {errors[0]}")
    if after is not None:
        lines = text.splitlines()
        marks = [k for k, line in enumerate(lines) if line.strip() == after]
        if len(marks) != 1:
            raise SpiceError(f"ngspice printed the marker {after!r} {len(marks)} times, not once")
        text = "\n".join(lines[marks[0] + 1:])
    wanted = set(names)
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match or match[1] not in wanted:
            continue
        if match[1] in values:
            raise SpiceError(f"ngspice printed {match[1]} twice")
        values[match[1]] = read_number(match[1], match[2])
    if missing := [name for name in names if name not in values]:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise SpiceError(f"ngspice output lacks {shown}")
    return values


def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice is not on PATH")
    return found


def model_faults(text):
    """The parameters that ngspice's model check refused, each once, in the order first printed."""
    return list(dict.fromkeys(MODEL_FAULT.findall(text)))


def run_deck(text, folder, name, model_check=False):
    """Run one deck in its own folder and return what ngspice printed."""
    program = ngspice()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT_CHECKED if model_check else SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.out").write_text(done.stdout)
    if done.returncode != 0:
        tail = " | ".join(done.stdout.strip().splitlines()[-3:])
        raise SpiceError(f"ngspice stopped with exit code {done.returncode} on {folder / name}.sp: {tail}")
    return done.stdout

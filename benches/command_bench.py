"""Shared steps of the command benches"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "adc_top.spice"
HARNESS = ROOT / "benches" / "harness.spice"

SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILURES = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"unable to open", re.IGNORECASE),
    re.compile(r"is not available", re.IGNORECASE),
    re.compile(r"already run and can not be reused", re.IGNORECASE),
)

RAMP_SELECTS = (0, 1, 2, 3)
COSIM_PROGRAM = re.compile(r'(?i)\bsim_args\s*=\s*\[\s*"([^"]+)"')


class BenchError(Exception):
    pass


def environment():
    """Run folder, header and netlist that signoff hands to a command bench"""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def ramp_select():
    """Ramp select of the row's point, from SIGNOFF_RSEL; 0 where no row sets it"""
    text = os.environ.get("SIGNOFF_RSEL", "").strip()
    if not text:
        return 0
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_RSEL = '{text}' is not a number") from None
    if value not in RAMP_SELECTS:
        raise BenchError(f"SIGNOFF_RSEL = '{text}' is not one of {', '.join(map(str, RAMP_SELECTS))}")
    return int(value)


def staged_control(path):
    """Compiled control that a netlist reaches through its includes

    ngspice hangs or runs on with a dead control when a d_cosim program is
    missing, so every include and program is checked before any run. Returns
    the programs found.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such include, so the compiled control is missing (run make rtl)")
    programs = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            included = Path(words[1].strip("\"'"))
            programs += staged_control(included if included.is_absolute() else path.parent / included)
        for program in COSIM_PROGRAM.findall(line):
            if not Path(program).is_file():
                raise BenchError(f"{path}: the compiled control {program} is missing (run make rtl)")
            programs.append(Path(program))
    return programs


def kit_cells():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"{path}: no kit cell netlist")
    return path


def compose(title, body_path, header, netlist, parameters, drop=()):
    """A deck of the bench's body behind the corner's header, cells and top level

    Lines of the harness that start with a name in drop are left out, so a body
    can replace a source. No device instance is added or moved, so a sample's
    mismatch draws are the same in every deck composed here. The ramp select
    comes from SIGNOFF_RSEL unless parameters name it.
    """
    parameters = {"rsel": ramp_select()} | dict(parameters)
    staged_control(TOP)
    top = TOP.read_text().replace("$ROOT", str(ROOT))

    # Resolve the top level's own includes, because the deck runs in another folder
    top = "\n".join(f".include {TOP.parent / line.split()[1]}" if line.lower().startswith(".include ") else line
                    for line in top.splitlines())

    # Leave out the harness's defaults of the parameters given here
    # ngspice can lose track of a parameter that is defined twice.
    defaults = tuple(f".param{name.lower()}=" for name in parameters)
    harness = "\n".join(line for line in HARNESS.read_text().splitlines()
                        if not any(line.lower().startswith(name + " ") for name in drop)
                        and not line.lower().replace(" ", "").startswith(defaults))
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {kit_cells()}",
             "* the decks of the project run with this tolerance",
             ".option reltol=1e-4",
             top,
             harness]
    lines += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    body = body_path.read_text().splitlines()[1:] if isinstance(body_path, Path) else body_path.splitlines()
    lines += [line for line in body if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name, deck_text):
    """Write a deck into its folder, run it there and return its output

    Any ngspice error, a missing vector, an unopened file or a reused d_cosim
    instance fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            raise BenchError(f"ngspice: {line.strip()}, see {folder / 'run.log'}")
    return output


def print_figures(bench, results):
    """Print each (name, value) as a figure line; 1 if any value is not finite, else 0"""
    for name, value in results:
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in results:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0

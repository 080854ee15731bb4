"""Run ngspice in batch mode on the IHP SG13G2 models and read back `name = number` lines."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|undefined parameter|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


def models_dir():
    return pdk_root() / KIT / "libs.tech/ngspice/models"


CONFIG = Path(__file__).resolve().parents[1] / "signoff/gigrail.toml"


def config_options(path=CONFIG):
    """The simulator options of the models configuration ([spice] options), which its runs carry."""
    try:
        with open(path, "rb") as handle:
            options = tomllib.load(handle).get("spice", {}).get("options", "")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if not isinstance(options, str):
        raise SimulationError(f"{path}: [spice] options is not a string")
    return options


def corner_header(process, temp, res="typ", cap="typ", mismatch=False, seed=1, options=""):
    """Model sections, seed, options and temperature for one corner, in the form signoff writes them."""
    tail = "_mismatch" if mismatch else ""
    models = models_dir()
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {models}/cornerRES.lib res_{res}{tail}",
        f".lib {models}/cornerCAP.lib cap_{cap}{tail}",
        f".option seed={seed}" + (f" {options}" if options else ""),
        f".temp {temp}",
    ]) + "\n"


def write_init(folder, extra=()):
    """A .spiceinit in folder that loads the kit's OSDI models and any extra compiled models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk_root() / KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("no OSDI models in the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in [*osdi, *extra]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def init_dir(work):
    """A folder holding a .spiceinit that loads the kit's OSDI models; signoff's own when it set one."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and Path(given, ".spiceinit").is_file():
        return Path(given)
    return write_init(Path(work) / "spiceinit")


def run(deck, work, name="run", timeout=600, init=None):
    """Write the deck into work/, run it, and return the log. Any ngspice error raises.

    init is a folder with the .spiceinit to use, in place of the kit's (init_dir).
    """
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init or init_dir(work)), PDK=KIT)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=work, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran over {timeout} s") from error
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    bad = FAILURE.search(log)
    if done.returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit {done.returncode}"
        raise SimulationError(f"{path}: {where}")
    return log


def figures(log):
    """Every `name = number` line of a log; a line with that shape but no number raises."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise SimulationError(f"unreadable figure: {line.strip()}") from error
    return found

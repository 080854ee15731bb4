#!/usr/bin/env python3
"""Command bench `model`: fit at the corner, then the load step on the model and on the transistors."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import decks  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

SOURCE = ROOT / "model/gigrail.va"
LOADSTEP = ROOT / "benches/loadstep.sp"
MACRO = re.compile(r"^\.subckt gigrail .*?^\.ends gigrail\s*$", re.M | re.S | re.I)
PORTS = "ref sense out ib pd t4 t3 t2 t1 t0 vdd vss"
TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)", re.M | re.I)

# The undershoot is over within about a microsecond of the 0 to 5 mA edge (3 to 4 us), and the
# release at 19 us adds nothing to it, so the record stops 6 us after the edge, past the 5 us
# settling limit. The run takes its time steps as the whole bench does, so the figure is the same.
STEP_END = "7u"


class BenchError(RuntimeError):
    pass


def compile_model(work):
    """Compile model/gigrail.va with OpenVAF into work; the OSDI file is never kept in the project."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    target = work / "gigrail.osdi"
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not installed")
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def model_macro(params):
    """The macro's subcircuit with the fitted model in place of its transistors."""
    values = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return "\n".join([
        f".subckt gigrail {PORTS}",
        f"Nmodel {PORTS} gigrail_fitted",
        ".ends gigrail",
        f".model gigrail_fitted gigrail_va {values}",
    ]) + "\n"


def macro_ports(subcircuit):
    """The port list of a .subckt line and its continuation lines, in lower case."""
    lines = subcircuit.splitlines()
    statement = [lines[0]]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        statement.append(line[1:])
    return " ".join(" ".join(statement).split()[2:]).lower()


def swap_macro(deck, params):
    """The deck with the macro's subcircuit swapped for the fitted model."""
    found = MACRO.findall(deck)
    if len(found) != 1:
        raise BenchError(f"found the macro's subcircuit {len(found)} times in the deck, expected once")

    # the model's ports are wired by position, so a macro with other ports would be miswired
    ports = macro_ports(found[0])
    if ports != PORTS:
        raise BenchError(f"the macro's ports are '{ports}', the model's '{PORTS}'")
    return MACRO.sub(lambda _: model_macro(params).rstrip("\n"), deck)


def step_only(deck):
    """The load step deck with its record cut off after the step, before the release."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise BenchError(f"found {len(found)} tran lines in the load step deck, expected one")
    return TRAN.sub(lambda match: match.group(1) + STEP_END, deck)


def model_deck(path, header, params, values=None):
    """A bench deck on the model."""
    return swap_macro(decks.bench_deck(path, header, "", values or {}), params)


def run_model(deck, work, osdi, name):
    """Run a deck on the model, with a .spiceinit that loads it."""
    init = ngspice.write_init(Path(work).resolve() / "spiceinit_model", [Path(osdi).resolve()])
    return ngspice.run(deck, work, name, init=init)


def undershoot(folder):
    """Undershoot in mV on the load step, as the loadstep bench reads it, from a record that may end
    before the release."""
    time, vout, iload = measure.signals(folder, "loadstep.txt", "time", ["vout", "iload"])
    if not iload.max() - iload.min() > 1e-3 * np.max(np.abs(iload)):
        raise BenchError("the load never steps")
    rise, end, rise_time, _ = measure.pulse_edges(time, iload, "iload", open_end=True)
    start = measure.edge_start(iload, rise, iload.min())

    # the output must have come back and be steady at the end, or the trough may lie beyond it
    measure.settle_time(time, vout, rise, end, rise_time, time[end], "load step")
    return (vout[start] - vout[start:end + 1].min()) * 1e3


def error_percent(model, transistors):
    if transistors <= 0:
        raise BenchError(f"the transistors' undershoot is {transistors:.4g} mV, not a positive number")
    return abs(model - transistors) / transistors * 100


def main():
    try:
        header, netlist, work, vdd, vdig, temp = fit.environment()
        work = Path(work)
        params, extra = fit.fit_corner(header, netlist, work / "fit", vdd, vdig, temp)
        osdi = compile_model(work / "model")

        header_text = Path(header).read_text()
        run_model(step_only(model_deck(LOADSTEP, header_text, params)), work / "model", osdi, "loadstep")
        on_model = undershoot(work / "model")

        cells = Path(netlist).read_text()
        deck = step_only(decks.bench_deck(LOADSTEP, header_text, cells, {}))
        ngspice.run(deck, work / "transistors", "loadstep")
        on_transistors = undershoot(work / "transistors")
    except (fit.FitError, BenchError, ngspice.SimulationError, measure.MeasureError,
            decks.DeckError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"pass device fit: {extra['pass_fit_rms'] * 100:.2f} % rms in current; amplifier source limit "
          f"{extra['i_source'] * 1e6:.2f} uA; gate held at {extra['v_gate_bleed']:.4f} V")
    print(f"capacitor leaf on the gate {extra['c_g_comp'] * 1e15:.1f} fF; pass device on out beyond its "
          f"gate {extra['c_o_pass'] * 1e15:.1f} fF")
    print("\n".join(fit.printed(params)))
    print(f"undershoot_model = {on_model:.6g}")
    print(f"undershoot_transistors = {on_transistors:.6g}")
    print(f"undershoot_error = {error_percent(on_model, on_transistors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots from the sign-off run that `signoff run signoff/gigrail.toml` leaves in build/."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/gigrail/spec"
OUT = ROOT / "doc"
SIZE = (6.4, 3.6)


def folder(bench, case):
    path = RUNS / bench / case
    if not path.is_dir():
        raise measure.MeasureError(f"{path}: no run; run signoff run signoff/gigrail.toml first")
    return path


def loop_plot():
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for case, label in (("tt_iload_0", "0 mA"), ("tt_iload_0.0005", "0.5 mA"), ("tt_iload_0.005", "5 mA")):
        freq, *signals = measure.loop_signals(folder("loop", case))
        gain = measure.loop_gain(*signals)
        gain_axis.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        phase_axis.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.axhline(-180, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend()
    gain_axis.set_title("Loop gain, tt, extracted core")
    figure.tight_layout()
    figure.savefig(OUT / "loop_gain.png", dpi=80)


def loadstep_plot():
    figure, (load_axis, out_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                                 gridspec_kw={"height_ratios": [1, 2]})
    for corner in ("tt", "ss_hot"):
        time, vout, iload = measure.signals(folder("loadstep", corner), "loadstep.txt", "time",
                                            ["vout", "iload"])
        out_axis.plot(time * 1e6, vout * 1e3, label=corner)
    load_axis.plot(time * 1e6, iload * 1e3)
    load_axis.set_ylabel("load (mA)")
    out_axis.set_ylabel("out (mV)")
    out_axis.set_xlabel("time (us)")
    out_axis.legend()
    load_axis.set_title("Load step 0 to 5 mA, 1 us edges, extracted core")
    figure.tight_layout()
    figure.savefig(OUT / "load_step.png", dpi=80)


def startup_plot():
    figure, axis = plt.subplots(figsize=SIZE)
    for case, label in (("tt_ib_delay_0", "tt, Ib with vdd"), ("tt_ib_delay_1e-05", "tt, Ib 10 us late"),
                        ("ss_hot_code_31_ib_delay_0", "ss_hot, code 11111, Ib with vdd")):
        time, vout, vdd = measure.signals(folder("startup", case), "startup.txt", "time", ["vout", "vdd"])
        axis.plot(time * 1e6, vout * 1e3, label=f"out, {label}")
    axis.axhline(660, color="red", linewidth=0.6, linestyle="--", label="peak limit")
    axis.plot(time * 1e6, vdd * 1e3, color="grey", linewidth=0.8, label="vdd, ss_hot")
    axis.set_xlim(0, 40)
    axis.set_ylim(0, 1300)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (mV)")
    axis.set_title("Start-up, vdd ramped in 10 us, extracted core")
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "startup.png", dpi=80)


def main():
    loop_plot()
    loadstep_plot()
    startup_plot()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

"""Datasheet plots from the sign-off run that `signoff run signoff/gigrail.toml` leaves in build/,
and from the model's long records that `make records` leaves in build/records."""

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
RECORDS = ROOT / "build/records"
CORNERS = ("tt", "ss_cold", "ss_hot", "fs_hot", "ff_hot")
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
    gain_axis.set_title("Loop gain, tt, extracted leaves")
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
    load_axis.set_title("Load step 0 to 5 mA, 1 us edges, extracted leaves")
    figure.tight_layout()
    figure.savefig(OUT / "load_step.png", dpi=80)


def startup_plot():
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey=True)
    for axis, (case, title) in zip(axes, (("tt_ib_delay_0", "tt, Ib with vdd"),
                                          ("ff_hot_code_31_ib_delay_0", "ff_hot, code 11111, Ib with vdd"))):
        time, vout, vdd, gate = measure.signals(folder("startup", case), "startup.txt", "time",
                                                ["vout", "vdd", "gate"])
        axis.plot(time * 1e6, vdd * 1e3, color="grey", linewidth=0.8, label="vdd")
        axis.plot(time * 1e6, gate * 1e3, label="gate")
        axis.plot(time * 1e6, vout * 1e3, label="out")
        axis.axhline(660, color="red", linewidth=0.6, linestyle="--", label="peak limit")
        axis.set_xlim(0, 30)
        axis.set_xlabel("time (us)")
        axis.set_title(title)
    axes[0].set_ylim(0, 1300)
    axes[0].set_ylabel("voltage (mV)")
    axes[0].legend(fontsize=8)
    figure.suptitle("Start-up, extracted leaves")
    figure.tight_layout()
    figure.savefig(OUT / "startup.png", dpi=80)


def clamp_plot():
    """The gate against vdd while the clamp holds it, on the 1 and 10 us ramps with Ib late."""
    figure, axes = plt.subplots(2, 2, figsize=(9.6, 6.0))
    for row, corner in enumerate(("tt", "ss_hot")):
        for column, (case, ramp) in enumerate(((f"{corner}_ib_delay_1e-05_ramp_1e-06", 1e-6),
                                               (f"{corner}_ib_delay_1e-05", 1e-5))):
            axis = axes[row][column]
            time, vout, vdd, gate = measure.signals(folder("startup", case), "startup.txt", "time",
                                                    ["vout", "vdd", "gate"])
            axis.plot(time * 1e6, vdd * 1e3, color="grey", linewidth=0.8, label="vdd")
            axis.plot(time * 1e6, gate * 1e3, label="gate")
            axis.plot(time * 1e6, (vdd - gate) * 1e3, label="vdd - gate")
            axis.plot(time * 1e6, vout * 1e3, label="out")
            axis.axhline(100, color="red", linewidth=0.6, linestyle=":", label="100 mV")
            axis.set_xlim(0, 1.3 + ramp * 1e6)
            axis.set_title(f"{corner}, vdd ramped in {ramp * 1e6:g} us")
            axis.set_xlabel("time (us)")
            axis.set_ylabel("voltage (mV)")
    axes[0][0].legend(fontsize=8)
    figure.suptitle("Start clamp before Ib arrives, extracted leaves")
    figure.tight_layout()
    figure.savefig(OUT / "clamp.png", dpi=80)


def wakeup_plot():
    figure, (pd_axis, out_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                               gridspec_kw={"height_ratios": [1, 3]})
    for case, label in (("tt_iload_0", "tt, 0 mA"), ("tt_iload_0.005", "tt, 5 mA"),
                        ("ss_hot_iload_0", "ss_hot, 0 mA"), ("ss_hot_iload_0.005", "ss_hot, 5 mA")):
        time, vout, pd = measure.signals(folder("wakeup", case), "wakeup.txt", "time", ["vout", "pd"])
        edge = time[np.argmax(pd < 0.5 * pd.max())]
        out_axis.plot((time - edge) * 1e6, vout * 1e3, label=label)
        if case == "tt_iload_0":
            pd_axis.plot((time - edge) * 1e6, pd, color="grey")
    out_axis.axhline(660, color="red", linewidth=0.6, linestyle="--", label="peak limit")
    out_axis.axvline(5, color="red", linewidth=0.6, linestyle=":", label="time limit")
    out_axis.set_xlim(-1, 8)
    pd_axis.set_ylabel("pd (V)")
    out_axis.set_ylabel("out (mV)")
    out_axis.set_xlabel("time from pd falling (us)")
    out_axis.legend(fontsize=8)
    pd_axis.set_title("Wake-up from power-down, extracted leaves")
    figure.tight_layout()
    figure.savefig(OUT / "wakeup.png", dpi=80)


def record(corner, name):
    path = RECORDS / corner / name
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no record; run make records first")
    try:
        return np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from error


def model_step_plot():
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_hot"):
        for side, style in (("transistors", "-"), ("model", "--")):
            time, vout, _ = measure.signals(folder("model", corner) / side, "loadstep.txt", "time",
                                            ["vout", "iload"])
            axis.plot(time * 1e6, vout * 1e3, style, label=f"{corner}, {side}")
    axis.set_xlim(2, 8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out (mV)")
    axis.set_title("Load step 0 to 5 mA: fitted model against the extracted leaves")
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "model_step.png", dpi=80)


def dropout_plot():
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_cold", "fs_hot"):
        vin, vout, _ = measure.sweep(folder("dropout", corner), "dropout.txt", ["vout", "gate"])
        axis.plot(vin * 1e3, vout * 1e3, label=corner)
    axis.set_xlabel("vdd (mV)")
    axis.set_ylabel("out (mV)")
    axis.set_title("Output against input at 5 mA, extracted leaves")
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "dropout.png", dpi=80)


def psrr_plot():
    figure, (psrr_axis, zout_axis) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for load in ("0mA", "0.5mA", "5mA"):
        curve = record("tt", f"frequency_{load}.csv")
        psrr_axis.semilogx(curve[:, 0], curve[:, 1], label=load.replace("mA", " mA"))
        zout_axis.loglog(curve[:, 0], curve[:, 2], label=load.replace("mA", " mA"))
    psrr_axis.set_ylabel("PSRR (dB)")
    zout_axis.set_ylabel("Zout (ohm)")
    zout_axis.set_xlabel("frequency (Hz)")
    psrr_axis.legend()
    psrr_axis.set_title("Supply rejection and output impedance, tt, fitted model")
    figure.tight_layout()
    figure.savefig(OUT / "psrr.png", dpi=80)


def trim_plot():
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = record(corner, "trim.csv")
        axis.plot(table[:, 0], (table[:, 1] + table[:, 2]) / 2 * 1e3, marker=".", label=corner)
    axis.axhspan(590, 610, color="grey", alpha=0.15, label="trimmed window")
    axis.set_xlabel("trim code")
    axis.set_ylabel("out (mV), mean of 0 and 5 mA")
    axis.set_title("Trim transfer, fitted model")
    axis.legend(ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "trim.png", dpi=80)


def main():
    loop_plot()
    loadstep_plot()
    startup_plot()
    clamp_plot()
    wakeup_plot()
    model_step_plot()
    dropout_plot()
    psrr_plot()
    trim_plot()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

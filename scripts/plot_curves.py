#!/usr/bin/env python3
"""Plot the datasheet's main curves into doc/plots/ from the benches on the extracted leaves."""
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rx_pad.toml"
SIM = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "plots"
WORK = ROOT / "build" / "plots"
LEAVES = ("diode_up", "diode_down", "rc_detector", "clamp_driver", "rail_clamp")
DPI = 90
LIMIT_STYLE = {"color": "red", "linestyle": ":", "linewidth": 1.0}

# One run of a bench at one corner: its folder, the start-up file and the figures signoff printed.
Run = namedtuple("Run", "bench corner folder startup figures")


# RUNS THROUGH SIGNOFF
def simulate(bench, corners, temp=None, deck=True):
    """Run one bench at the given corners through signoff and return {corner: Run}.

    A command bench (deck=False) leaves its own decks and start-up file in the run folder and no run.sp.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0"]
    if temp is not None:
        command += ["--at", f"temp={temp}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # A row missed (nd_2kv at ss_hot stands in signoff/pending) exits 1 with every figure printed: the
    # curves are still drawn. Anything else that fails stops the plots.
    missed = re.findall(r"^row \S+, missed: .*$", result.stdout, flags=re.MULTILINE)
    if result.returncode != 0 and not (result.returncode == 1 and missed and "Not a sign-off" in result.stdout):
        raise SystemExit(f"plot_curves: {' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    for line in missed:
        print(f"plot_curves: {bench}: {line}")
    figures = printed_figures(bench, result.stdout)
    base = SIM / f"rx_pad.sim.{bench}"
    runs = {}
    for corner in corners:
        if corner not in figures:
            raise SystemExit(f"plot_curves: signoff printed no figures of {bench} at {corner}")
        folder = run_folder(base / "spec" / bench, corner, temp, deck)
        check_extracted(folder)
        startup = base / "spice" / ".spiceinit" if deck else folder / ".spiceinit"
        runs[corner] = Run(bench, corner, folder, startup, figures[corner])
    return runs


def printed_figures(bench, output):
    """Return {corner: {figure: value}} from signoff's lines "BENCH CORNER[ AT]: name=value, ..."."""
    figures = {}
    for line in output.splitlines():
        match = re.match(rf"^{bench} (\S+)[^:]*: (\w+=\S+(?:, \w+=\S+)*)$", line)
        if match:
            pairs = (pair.split("=") for pair in match.group(2).split(", "))
            figures[match.group(1)] = {name: float(value) for name, value in pairs}
    return figures


def run_folder(spec, corner, temp, deck=True):
    """The run folder of one corner: CORNER, or CORNER_temp_VALUE under --at temp=VALUE."""
    if temp is None:
        folder = spec / corner
    else:
        found = sorted(spec.glob(f"{corner}_temp_*"))
        if len(found) != 1:
            raise SystemExit(f"plot_curves: expected one run folder {corner}_temp_* in {spec}, found {len(found)}")
        folder = found[0]
    if deck and not (folder / "run.sp").is_file():
        raise SystemExit(f"plot_curves: {folder} holds no run.sp")
    return folder


def check_extracted(folder):
    """Every leaf of the run must come from its extraction, as the plot titles say."""
    text = (folder / "cells.spice").read_text()
    for leaf in LEAVES:
        if f"* {leaf}, extracted by the project" not in text:
            raise SystemExit(f"plot_curves: {leaf} in {folder / 'cells.spice'} is not the extracted netlist")


# RERUNS OF A SIGNOFF DECK
def rerun(run, name, control, save=None, drop=("meas",), deck_name="run.sp"):
    """Start one of the run's decks again in build/plots/NAME with a .control block of its own.

    save replaces the deck's .save lines; drop names the dot cards to remove (the measures, and the
    analysis where the control block runs its own). Returns the work folder.
    """
    work = WORK / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(run.startup, work / ".spiceinit")
    shutil.copy(run.folder / "cells.spice", work / "cells.spice")
    deck = (run.folder / deck_name).read_text()
    if re.search(r"^\.control", deck, flags=re.MULTILINE | re.IGNORECASE):
        raise SystemExit(f"plot_curves: {run.folder / deck_name} has a .control block already")
    for card in drop:
        deck = re.sub(rf"^\.{card} .*\n", "", deck, flags=re.MULTILINE)
    if save is not None:
        deck = re.sub(r"^\.save .*\n", "", deck, flags=re.MULTILINE)
        control = f".save {save}\n{control}"
    deck, count = re.subn(r"^\.end\s*$", lambda _: f"{control}\n.end\n", deck, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"plot_curves: {run.folder / deck_name} has no single .end line")
    (work / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise SystemExit(f"plot_curves: ngspice failed in {work}, see run.log")
    return work


def load(path, columns):
    """Read a wrdata file written with wr_singlescale: the scale, then one column per vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or len(data) < 2:
        raise SystemExit(f"plot_curves: {path} has {data.shape[1]} columns and {len(data)} rows, expected {columns}")
    return data.T


def agree(what, ours, signoff, tolerance):
    """The rerun must reproduce the figure that signoff printed, within a relative tolerance."""
    if abs(ours - signoff) > tolerance * abs(signoff):
        raise SystemExit(f"plot_curves: {what} is {ours:.5g} in the rerun but {signoff:.5g} in signoff's run")


def title(bench, corner, words=""):
    return f"{bench}{', ' + words if words else ''}, {corner} (extracted)"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=DPI)
    plt.close(figure)
    return name


# 2 KV ZAPS AT SS_HOT
def zap_waveform(run, rail):
    """PAD, the floating rail and the clamp gate over the whole zap, time in ns."""
    control = (".control\nset wr_singlescale\nrun\n"
               f"wrdata wave.dat v(PAD) v({rail}) v(xdut.GATE)\n.endc")
    work = rerun(run, f"{run.bench}_{run.corner}", control, save=f"v(PAD) v({rail}) v(xdut.GATE)")
    time, pad, rail_v, gate = load(work / "wave.dat", 4)
    agree(f"{run.bench} pad_peak_v", np.max(np.abs(pad)), run.figures["pad_peak_v"], 1e-3)
    return time * 1e9, pad, rail_v, gate


def plot_zaps(corner="ss_hot"):
    # hbm_nd grounds VDD, so its clamp gate at 0 V stands at the VDD rail.
    zaps = (("hbm_ps", "VDD", "+2 kV", 4.0, "clamp GATE"), ("hbm_nd", "VSS", "-2 kV", -4.0, "clamp GATE (VDD is ground)"))
    figure, axes = plt.subplots(2, 2, figsize=(9, 6))
    for column, (bench, rail, zap, limit, gate_label) in enumerate(zaps):
        run = simulate(bench, [corner])[corner]
        time, pad, rail_v, gate = zap_waveform(run, rail)
        for row, (stop, scale, unit) in enumerate(((40.0, 1.0, "ns"), (1500.0, 1e-3, "us"))):
            axis = axes[row][column]
            shown = time <= stop
            axis.plot(time[shown] * scale, pad[shown], label="PAD")
            axis.plot(time[shown] * scale, rail_v[shown], label=f"{rail} (floating)")
            axis.plot(time[shown] * scale, gate[shown], label=gate_label, linewidth=0.8)
            axis.axhline(limit, label=f"limit {limit:+.1f} V", **LIMIT_STYLE)
            axis.axhline(0, color="black", linewidth=0.4)
            axis.set_xlim(0, stop * scale)
            axis.set_ylim(min(-0.5, limit * 1.15), max(0.5, limit * 1.15))
            axis.set_xlabel(f"time ({unit})")
            axis.set_ylabel("V to ground")
            axis.grid(True, linewidth=0.3)
        peak = run.figures["pad_peak_v"]
        axes[0][column].set_title(title(bench, corner, f"{zap}, first 40 ns"), fontsize=10)
        axes[1][column].set_title(title(bench, corner, f"{zap}, 1.5 us; peak {peak:.3g} V"), fontsize=10)
        axes[0][column].legend(fontsize=7, loc="lower right" if limit > 0 else "upper right")
    return save(figure, f"zaps_{corner}.png")


# CLAMP ON-TIME AT TT
def plot_on_time(corner="tt"):
    run = simulate("on_time", [corner])[corner]
    time, _, rail, current = load(run.folder / "on_time.dat", 6)[[0, 1, 3, 5]]
    on_time = run.figures["on_time_ns"]
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(time * 1e6, rail, label="VDD", color="C0")
    axis.set_xlim(0, time[-1] * 1e6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VDD (V)", color="C0")
    axis.set_ylim(0, 1.4)
    axis.grid(True, linewidth=0.3)
    current_axis = axis.twinx()
    current_axis.plot(time * 1e6, current * 1e3, label="source current", color="C1")
    current_axis.set_ylabel("source current (mA)", color="C1")
    current_axis.set_ylim(0, 1.15 * current.max() * 1e3)
    start = 12.5e-3  # the step's midpoint in us, from which on_time.py counts
    current_axis.annotate("", xy=(start + on_time * 1e-3, current.max() * 500), xytext=(start, current.max() * 500),
                          arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.8})
    current_axis.text(start + on_time * 0.5e-3, current.max() * 530, f"on-time {on_time:.0f} ns (half peak)",
                      ha="center", fontsize=8)
    axis.set_title(title("on_time", corner, "0 to 1.2 V in 5 ns through 10 ohm"), fontsize=10)
    figure.legend(fontsize=8, loc="center right", bbox_to_anchor=(0.88, 0.45))
    return save(figure, f"on_time_{corner}.png")


# PAD CAPACITANCE AGAINST PAD VOLTAGE
def pad_cap_sweep(run, biases):
    """C from the imaginary part of the pad current at 100 MHz, as benches/measure/pad_cap.inc does."""
    lines = [".control", "set wr_singlescale"]
    for bias in biases:
        lines += [f"alter vpad dc = {bias:.3f}", "ac lin 1 100e6 100e6",
                  "let cpad_ff = -imag(v(sense))/(2*pi*100e6)*1e15", f"echo {bias:.3f} $&cpad_ff >> caps.dat"]
    lines.append(".endc")
    work = rerun(run, f"pad_cap_{run.corner}", "\n".join(lines), drop=("meas", "ac"))
    bias, cpad = load(work / "caps.dat", 2)
    agree(f"pad_cap cpad_ff at {run.corner}", np.interp(0.6, bias, cpad), run.figures["cpad_ff"], 2e-3)
    return bias, cpad


def plot_pad_cap(corners=("tt", "ss_hot")):
    biases = np.round(np.arange(0, 1.2001, 0.05), 3)
    runs = simulate("pad_cap", list(corners))
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in corners:
        bias, cpad = pad_cap_sweep(runs[corner], biases)
        line, = axis.plot(bias, cpad, marker=".", label=corner)
        axis.plot([0.6], [runs[corner].figures["cpad_ff"]], marker="o", fillstyle="none", color=line.get_color(),
                  linestyle="none")
    axis.plot([], [], marker="o", fillstyle="none", color="gray", linestyle="none", label="bench figure at 0.6 V")
    axis.axhline(120, label="limit 120 fF", **LIMIT_STYLE)
    axis.set_xlim(0, 1.2)
    axis.set_ylim(110, 122)
    axis.set_xlabel("pad DC voltage (V)")
    axis.set_ylabel("pad capacitance at 100 MHz (fF)")
    axis.set_title(title("pad_cap", ", ".join(corners), "bias swept"), fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    return save(figure, "pad_cap_vs_v.png")


# BANDWIDTH AT TT
def plot_bandwidth(corner="tt"):
    run = simulate("bandwidth", [corner])[corner]
    work = rerun(run, f"bandwidth_{corner}", ".control\nset wr_singlescale\nrun\nlet gain_db = vdb(PAD)\n"
                 "wrdata gain.dat gain_db\n.endc")
    frequency, gain = load(work / "gain.dat", 2)
    falls = np.nonzero((gain[:-1] > -3) & (gain[1:] <= -3))[0]
    if not len(falls):
        raise SystemExit("plot_curves: the bandwidth rerun never falls through -3 dB")
    index = falls[0]
    f3db = np.interp(-3, [gain[index + 1], gain[index]], [frequency[index + 1], frequency[index]])
    agree("bandwidth f3db_ghz", f3db / 1e9, run.figures["f3db_ghz"], 1e-3)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogx(frequency, gain, label="v(PAD) / source")
    axis.axhline(-3, color="gray", linestyle="--", linewidth=0.8)
    axis.plot([f3db], [-3], marker="o", color="red", linestyle="none", label=f"-3 dB at {f3db / 1e9:.2f} GHz")
    axis.axvline(12e9, label="limit 12 GHz (min)", **LIMIT_STYLE)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-20, 1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transfer (dB)")
    axis.set_title(title("bandwidth", corner, "50 ohm source, 100 fF load"), fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    return save(figure, f"bandwidth_{corner}.png")


# PAD LEAKAGE AT 105 C
def plot_leakage(corners=("tt", "ss_cold", "ss_hot", "ff_hot"), temp=105):
    runs = simulate("leakage", list(corners), temp=temp)
    figure, axis = plt.subplots(figsize=(6, 3.8))
    styles = ("-", "--", ":", "-.")
    for corner, style in zip(corners, styles):
        run = runs[corner]
        work = rerun(run, f"leakage_{corner}_{temp}c", ".control\nset wr_singlescale\nrun\n"
                     "wrdata leak.dat v(PAD) i(vpad)\n.endc", save="v(PAD) i(vpad)")
        _, pad, source_current = load(work / "leak.dat", 3)
        agree(f"leakage ipad_na at {corner}", np.max(np.abs(source_current)) * 1e9, run.figures["ipad_na"], 1e-3)
        axis.plot(pad, -source_current * 1e9, linestyle=style, linewidth=1.4,
                  label=f"{corner} process and supply, {temp} C")
    axis.axhline(50, label="limit 50 nA (magnitude)", **LIMIT_STYLE)
    axis.axhline(-50, **LIMIT_STYLE)
    axis.axhline(0, color="black", linewidth=0.4)
    axis.set_yscale("symlog", linthresh=1)
    axis.set_xlim(0, 1.2)
    axis.set_ylim(-100, 100)
    axis.set_xlabel("pad voltage (V)")
    axis.set_ylabel("current into PAD (nA)")
    axis.set_title(title("leakage", ", ".join(corners), f"{temp} C"), fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    return save(figure, f"leakage_{temp}c.png")


# 4 KV ZAPS ON THE MODEL
def model_zap(run, name, rail):
    """One of the model bench's 4 kV decks again, with PAD, the floating rail and GATE written out."""
    control = (".control\nset wr_singlescale\nrun\n"
               f"wrdata wave.dat v(PAD) v({rail}) v(xdut.GATE)\n.endc")
    work = rerun(run, f"model_{name}_{run.corner}", control, save=f"v(PAD) v({rail}) v(xdut.GATE)",
                 deck_name=f"{name}.sp")
    time, pad, rail_v, gate = load(work / "wave.dat", 4)
    return time * 1e9, pad, rail_v, gate


def plot_model_4kv(corner="ss_hot"):
    run = simulate("model", [corner], deck=False)[corner]
    zaps = (("hbm_ps_model_4000", "VDD", "+4 kV", "ps_4kv_v", 5.0), ("hbm_nd_model_4000", "VSS", "-4 kV", "nd_4kv_v", -5.0))
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for axis, (name, rail, zap, figure_name, limit) in zip(axes, zaps):
        time, pad, rail_v, gate = model_zap(run, name, rail)
        agree(f"model {figure_name}", np.max(np.abs(pad)), run.figures[figure_name], 1e-3)
        shown = time <= 100.0
        axis.plot(time[shown], pad[shown], label="PAD")
        axis.plot(time[shown], rail_v[shown], label=f"{rail} (floating)")
        axis.plot(time[shown], gate[shown], label="clamp GATE", linewidth=0.8)
        axis.axhline(limit, label=f"stretch limit {limit:+.1f} V", **LIMIT_STYLE)
        axis.axhline(5.3 if limit > 0 else -5.3, color="black", linestyle="--", linewidth=0.8,
                     label="lowest hv NMOS breakdown")
        axis.axhline(0, color="black", linewidth=0.4)
        axis.set_xlim(0, 100)
        axis.set_ylim(min(-0.5, limit * 1.35), max(0.5, limit * 1.35))
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("V to ground")
        axis.grid(True, linewidth=0.3)
        axis.set_title(f"model, {zap}, {corner}; peak {run.figures[figure_name]:.3g} V", fontsize=10)
        axis.legend(fontsize=7, loc="lower right" if limit > 0 else "upper right")
    return save(figure, f"model_4kv_{corner}.png")


# CHECK OF THE PICTURES
def check_pictures(names):
    """Each PNG written must exist, open as an image and be small."""
    for name in names:
        path = OUT / name
        if not path.is_file():
            raise SystemExit(f"plot_curves: {path} was not written")
        height, width = matplotlib.image.imread(path).shape[:2]
        size = path.stat().st_size
        if width < 300 or height < 200 or size > 300_000:
            raise SystemExit(f"plot_curves: {path} is {width} x {height} px and {size} bytes")
        print(f"{path.relative_to(ROOT)}: {width} x {height} px, {size // 1000} kB")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)
    names = [plot_zaps(), plot_on_time(), plot_pad_cap(), plot_bandwidth(), plot_leakage(), plot_model_4kv()]
    check_pictures(names)
    return 0


if __name__ == "__main__":
    sys.exit(main())

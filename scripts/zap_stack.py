#!/usr/bin/env python3
"""The 2 kV PS and ND stacks at ss_hot node by node, and their peaks with the junction excess scaled."""
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rx_pad.toml"
WORK = ROOT / "build" / "zap_stack"
SCALES = (0.8, 1.0, 1.2)
DEFAULT = re.compile(r"^\.param junction_excess=1\s*$", re.MULTILINE)
PEAK = re.compile(r"^pad_peak_v\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

# Stack terms as (label, upper node, lower node) along the zap's path, rail pin first. The nodes are
# those of benches/hbm_ps.sp and benches/hbm_nd.sp, with the grounded rail as 0.
STACKS = {
    "hbm_ps": [
        ("pad strap, landing to diode_up", "PAD", "xdut.PAD_UP"),
        ("diode_up R_sp", "xdut.PAD_UP", "xdut.DRAIN_UP"),
        ("junction, ideal and high injection", "xdut.DRAIN_UP", "xdut.xup_hc.j"),
        ("junction, flooded base", "xdut.xup_hc.j", "VDD"),
        ("VDD bus", "VDD", "xdut.VDD_C"),
        ("driver supply tap", "xdut.VDD_C", "xdut.VDD_T"),
        ("clamp contacts, vias and stripes, VDD side", "xdut.VDD_T", "xdut.VDD_K"),
        ("rail_clamp VDS", "xdut.VDD_K", "xdut.VSS_K"),
        ("clamp contacts, vias and stripes, VSS side", "xdut.VSS_K", "xdut.VSS_C"),
        ("VSS bus", "xdut.VSS_C", "0"),
    ],
    "hbm_nd": [
        ("VDD bus", "0", "xdut.VDD_C"),
        ("driver supply tap", "xdut.VDD_C", "xdut.VDD_T"),
        ("clamp contacts, vias and stripes, VDD side", "xdut.VDD_T", "xdut.VDD_K"),
        ("rail_clamp VDS", "xdut.VDD_K", "xdut.VSS_K"),
        ("clamp contacts, vias and stripes, VSS side", "xdut.VSS_K", "xdut.VSS_C"),
        ("VSS bus", "xdut.VSS_C", "VSS"),
        ("junction, ideal and high injection", "VSS", "xdut.xdn_hc.j"),
        ("junction, flooded base", "xdut.xdn_hc.j", "xdut.DRAIN_DOWN"),
        ("diode_down R_sp", "xdut.DRAIN_DOWN", "xdut.PAD_DOWN"),
        ("pad strap, landing to diode_down", "xdut.PAD_DOWN", "PAD"),
    ],
}


def signoff_run(bench, corner):
    """One bench at one corner through signoff: (pad_peak_v it printed, run folder, start-up file)."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    match = re.search(rf"^{bench} {corner}: .*pad_peak_v=([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    if match is None:
        raise SystemExit(f"zap_stack: {' '.join(command)} printed no pad_peak_v:\n{result.stdout}{result.stderr}")
    base = ROOT / "build" / "signoff" / f"rx_pad.sim.{bench}"
    return float(match.group(1)), base / "spec" / bench / corner, base / "spice" / ".spiceinit"


def rerun(name, folder, startup, edit):
    """The signoff deck again in build/zap_stack/NAME after edit(deck); returns the work folder and output."""
    work = WORK / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(startup, work / ".spiceinit")
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    (work / "run.sp").write_text(edit((folder / "run.sp").read_text()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^error|timestep too small", output, re.MULTILINE | re.IGNORECASE):
        raise SystemExit(f"zap_stack: ngspice failed in {work}, see run.log")
    return work, output


def only_once(pattern, replacement, deck, what):
    deck, count = re.subn(pattern, replacement, deck, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"zap_stack: the deck holds {count} {what}, not 1")
    return deck


def stack_at_peak(bench, corner, printed, folder, startup):
    """Each term of the stack at the pad's peak, in volts, with the peak's time and current."""
    nodes = sorted({node for _, upper, lower in STACKS[bench] for node in (upper, lower) if node != "0"})
    vectors = " ".join(f"v({node})" for node in nodes) + " i(lhbm)"

    def edit(deck):
        deck = re.sub(r"^\.(meas|save) .*\n", "", deck, flags=re.MULTILINE)
        deck = only_once(r"^\.tran 20p 1\.5u 0 20p uic\s*$", ".tran 20p 40n 0 20p uic", deck, ".tran lines")
        control = f".save {vectors}\n.control\nset wr_singlescale\nrun\nwrdata stack.dat {vectors}\n.endc\n"
        return only_once(r"^\.end\s*$", control + ".end", deck, ".end lines")

    work, _ = rerun(f"{bench}_{corner}_stack", folder, startup, edit)
    data = np.loadtxt(work / "stack.dat", ndmin=2)
    if data.shape[1] != len(nodes) + 2 or len(data) < 10:
        raise SystemExit(f"zap_stack: {work / 'stack.dat'} has {data.shape[1]} columns, expected {len(nodes) + 2}")
    volts = {node: data[:, k + 1] for k, node in enumerate(nodes)}
    volts["0"] = np.zeros(len(data))
    peak = int(np.argmax(np.abs(volts["PAD"])))
    if abs(abs(volts["PAD"][peak]) - printed) > 2e-3 * printed:
        raise SystemExit(f"zap_stack: the {bench} rerun peaks at {abs(volts['PAD'][peak]):.4f} V, signoff {printed:.4f} V")
    terms = [(label, float(volts[upper][peak] - volts[lower][peak])) for label, upper, lower in STACKS[bench]]
    return terms, float(data[peak, 0]), float(abs(data[peak, -1]))


def print_stack(bench, corner, terms, time, current):
    print(f"| {bench} at {corner}, {current:.3f} A at {time * 1e9:.1f} ns | mV |")
    print("|---|---|")
    for label, volts in terms:
        print(f"| {label} | {abs(volts) * 1e3:.0f} |")
    print(f"| pad | {abs(sum(volts for _, volts in terms)) * 1e3:.0f} |")
    print()


def sensitivity(bench, corner, printed, folder, startup):
    """pad_peak_v with the junction branch's high-current excess at each scale."""
    def run(scale):
        edit = lambda deck: only_once(DEFAULT.pattern, f".param junction_excess={scale:g}", deck, "junction_excess lines")
        _, output = rerun(f"{bench}_{corner}_excess_{scale:g}", folder, startup, edit)
        match = PEAK.search(output)
        if match is None:
            raise SystemExit(f"zap_stack: the {bench} rerun at excess x{scale:g} printed no pad_peak_v")
        return float(match.group(1))

    with ThreadPoolExecutor(max_workers=2) as pool:
        peaks = dict(zip(SCALES, pool.map(run, SCALES)))
    if abs(peaks[1.0] - printed) > 1e-3 * printed:
        raise SystemExit(f"zap_stack: the {bench} rerun gives {peaks[1.0]:.4f} V, signoff {printed:.4f} V")
    return peaks


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["stack", "sensitivity"])
    parser.add_argument("--corner", default="ss_hot")
    options = parser.parse_args(arguments)
    rows = []
    for bench in ("hbm_ps", "hbm_nd"):
        run = signoff_run(bench, options.corner)
        if options.what == "stack":
            print_stack(bench, options.corner, *stack_at_peak(bench, options.corner, *run))
        else:
            rows.append((bench, sensitivity(bench, options.corner, *run)))
    if rows:
        print(f"| Bench at {options.corner} | " + " | ".join(f"excess x{scale:g}" for scale in SCALES) + " |")
        print("|---|" + "---|" * len(SCALES))
        for bench, peaks in rows:
            print(f"| {bench} pad_peak_v | " + " | ".join(f"{peaks[scale]:.3f}" for scale in SCALES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

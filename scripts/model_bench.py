#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model at one corner, then hold it against the transistors."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import on_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "build" / "model"
BREAKDOWN_V = 5.3        # lowest BVDSS of diode_down's gate-grounded hv NMOS
DIVERGED_V = 50.0
RELEASE_CORNERS = ("ss_cold", "ff_hot")
FIT_SOURCES = (4.0, 20.0)  # source resistances of the release fit; the on-time bench's 10 ohm is left out
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
FAILED = re.compile(r"^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|singular matrix", re.MULTILINE)


class Bench:
    def __init__(self, environment):
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.corner = environment["SIGNOFF_CORNER"]
            self.vt = model_fit.thermal_voltage(float(environment["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SystemExit(f"model_bench: {missing} is not set")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"model_bench: {path} is missing")
        self.write_startup(Path(environment.get("PDK_ROOT", "/opt/pdk")))

    def write_startup(self, pdk_root):
        kit = sorted((pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
        ours = [MODELS / f"{name}.osdi" for name in ("esd_diode", "esd_clamp", "esd_trigger")]
        missing = [str(path) for path in ours if not path.is_file()]
        if not kit or missing:
            raise SystemExit(f"model_bench: compiled models missing (run make model): {missing or 'kit'}")
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in kit + ours]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    # RUNNING NGSPICE

    def run(self, name, body, model=False):
        """Run one deck in the corner's folder and return what it printed."""
        includes = [f".include {self.header}"]
        if model:
            includes += [f".include {self.folder / 'fit.spice'}", f".include {ROOT / 'models' / 'rx_pad_model.spice'}"]
        else:
            includes += [f".include {self.netlist}"]
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name}\n" + "\n".join(includes) + "\n" + body.strip() + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        if result.returncode != 0 or FAILED.search(output):
            raise SystemExit(f"model_bench: ngspice failed on {deck} (see {name}.log)")
        return output

    def figure(self, output, name, deck):
        values = dict(PRINTED.findall(output))
        if name not in values:
            raise SystemExit(f"model_bench: {deck} printed no {name}")
        return float(values[name])

    # BLOCK FITS

    def fit_diodes(self):
        """Each diode path of rx_pad with both rails grounded, so the strap, junctions and R_sp carry it."""
        fits = {}
        for name, source in (("up", "ipad 0 PAD"), ("down", "ipad PAD 0")):
            body = f"""
.include {ROOT / 'cells' / 'rx_pad.spice'}
xdut PAD 0 0 rx_pad
{source} dc 0
.control
dc ipad 0.02 3 0.02
wrdata diode_{name}.dat v(PAD)
op
alter ipad ac = 1
ac lin 1 1meg 1meg
let cpad = imag(1 / v(PAD)) / 6.283185307e6
print cpad
.endc
"""
            output = self.run(f"diode_{name}", body)
            current, pad = model_fit.read_table(self.folder / f"diode_{name}.dat", 1)
            fits[name] = model_fit.fit_diode(current, np.abs(pad), self.vt)
            # each diode carries half of the pad's capacitance at 0 V
            fits[name]["cj"] = 0.5 * abs(self.figure(output, "cpad", f"diode_{name}.sp"))
        return fits

    def fit_clamp(self):
        """The drawn clamp's drain current on a gate and drain grid, and its capacitances with the gate off."""
        body = """
xclamp D 0 G rail_clamp
vd D 0 dc 0 ac 0
vg G 0 dc 0 ac 0
.control
dc vd 0 4 0.05 vg 0 3.5 0.05
wrdata clamp_grid.dat v(G) i(vd)
alter vg ac = 1
ac lin 1 1meg 1meg
let cgg_off = -imag(i(vg))/6.283185307e6
let cgd_off = imag(i(vd))/6.283185307e6
print cgg_off cgd_off
alter vg ac = 0
alter vd ac = 1
ac lin 1 1meg 1meg
let cdd_off = -imag(i(vd))/6.283185307e6
print cdd_off
.endc
"""
        output = self.run("clamp", body)
        drain, gate, current = model_fit.read_table(self.folder / "clamp_grid.dat", 2)
        params = model_fit.fit_clamp(gate, drain, -current, self.vt)
        charge = {name: self.figure(output, name, "clamp.sp") for name in ("cgg_off", "cgd_off", "cdd_off")}
        if min(charge.values()) <= 0:
            raise SystemExit(f"model_bench: clamp capacitances not positive: {charge}")
        params["cgd"] = charge["cgd_off"]
        params["cgs"] = max(charge["cgg_off"] - charge["cgd_off"], 0.0)
        params["cds"] = max(charge["cdd_off"] - charge["cgd_off"], 0.0)
        return params

    def trigger_deck(self, source, stop, step):
        return f"""
xdet VDD 0 TRIG rc_detector
xdrv VDD 0 TRIG GATE clamp_driver
xclamp VDD 0 GATE rail_clamp
{source}
.tran {step} {stop}
.save v(VDD) v(TRIG) v(GATE)
.control
run
wrdata trigger.dat v(VDD) v(TRIG) v(GATE)
.endc
"""

    def trigger_run(self, name, source, stop, step):
        self.run(name, self.trigger_deck(source, stop, step))
        return model_fit.read_table(self.folder / "trigger.dat", 3)

    def fit_trigger(self):
        """Detector time constant, lowest trip rail and trip law of the drawn detector, driver and clamp."""
        params = {}
        time, rail, trig, _ = self.trigger_run("trigger_tau", "vsupply VDD 0 pwl(0 0 1n 1.2)", "3u", "2n")
        params["tau"] = model_fit.time_constant(time, trig, rail)

        def trips(amplitude):
            _, rail, _, gate = self.trigger_run(
                "trigger_trip", f"vsource S 0 pwl(0 0 1n {amplitude:.4f})\nrsource S VDD 1", "200n", "0.2n")
            return bool(np.any(gate > 0.5 * rail[-1]))

        # no bench of the blocks holds GATE apart from the rail, so the HOLD release is taken at the
        # lowest rail that trips the driver: both sit at the threshold of the hold devices
        params["vtrip"] = model_fit.bisect(trips, 0.2, 1.6, 6, "vtrip")
        params["vhold"] = params["vtrip"]

        rails, ratios = [], []
        for resistance in FIT_SOURCES:
            time, rail, trig, gate = self.trigger_run(
                f"trigger_release_{resistance:g}",
                f"vsource S 0 pwl(0 0 10n 0 15n 1.2)\nrsource S VDD {resistance:g}", "5u", "1n")
            # TRIG comes from the model's own detector, so that any departure of the landed TRIG from a
            # plain RC lag goes into the law
            lagged = model_fit.rc_follow(time, rail, params["tau"])
            rail_at, ratio_at, _ = model_fit.release_point(time, rail, lagged, gate, 1.2)
            rails.append(rail_at)
            ratios.append(ratio_at)
        params["ratio"], params["slope"] = model_fit.trip_law(rails, ratios)
        return params

    def fit_delay(self, fits):
        """Driver delay that gives the model the transistors' first rail peak in a 2 kV zap onto the rail.

        The gate follows the rail once the clamp is on, so the overshoot before it turns on is what
        the delay sets.
        """
        zap = """
chbm zap 0 100p ic=2000
rhbm zap tip 1.5k
lhbm tip VDD 7.5u
cdecouple VDD 0 50p
.tran 10p 60n 0 10p uic
.meas tran rail_peak_v max v(VDD) from=0 to=10n
"""
        reference = self.figure(self.run("driver_zap", """
xdet VDD 0 TRIG rc_detector
xdrv VDD 0 TRIG GATE clamp_driver
xclamp VDD 0 GATE rail_clamp
.save v(VDD)
""" + zap), "rail_peak_v", "driver_zap.sp")

        def late(exponent):
            fits["trigger"]["delay"] = 10.0 ** exponent
            self.write_cards(fits)
            output = self.run("driver_zap_model", """
nclamp VDD GATE 0 esd_rail_clamp
ndriver VDD 0 GATE esd_driver
.save v(VDD)
""" + zap, model=True)
            return self.figure(output, "rail_peak_v", "driver_zap_model.sp") >= reference

        fits["trigger"]["delay"] = 10.0 ** model_fit.bisect(late, -14.0, -7.5, 14, "log10_delay")

    def write_cards(self, fits):
        def card(name, kind, values):
            return f".model {name} {kind} " + " ".join(f"{key}={value:.6g}" for key, value in values.items())

        diode = ("is", "n", "ikf", "nhi", "rsp", "cj")
        clamp = model_fit.CLAMP_NAMES + ["cgs", "cgd", "cds"]
        trigger = ("tau", "ratio", "slope", "vtrip", "vhold", "delay")
        lines = [
            "* Written by scripts/model_bench.py from the block fits of this corner.",
            card("esd_up", "esd_diode", {key: fits["up"][key] for key in diode}),
            card("esd_down", "esd_diode", {key: fits["down"][key] for key in diode}),
            card("esd_rail_clamp", "esd_clamp", {key: fits["clamp"][key] for key in clamp}),
            card("esd_driver", "esd_trigger", {key: fits["trigger"][key] for key in trigger if key in fits["trigger"]}),
        ]
        (self.folder / "fit.spice").write_text("\n".join(lines) + "\n")

    # RUNS ON THE WHOLE PAD

    def bench_body(self, bench, model, volts=None):
        """A bench deck of benches/ with its includes made absolute, on rx_pad or on the model."""
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        body = text.split("\n", 1)[1]
        # the measure include is optional; every other line must be there exactly once
        body = re.sub(r"^\.include measure/", f".include {ROOT / 'benches' / 'measure'}/", body, flags=re.MULTILINE)
        replacements = [
            (r"^\.include \.\./cells/rx_pad\.spice$", "" if model else f".include {ROOT / 'cells' / 'rx_pad.spice'}"),
            (r"^\.end\s*$", ""),
        ]
        if model:
            replacements.append((r"^(xdut .*) rx_pad$", r"\1 rx_pad_model"))
        if volts is not None:
            replacements.append((r"^\.param vhbm=-?\d+$", f".param vhbm={volts:g}"))
        for pattern, replacement in replacements:
            body, count = re.subn(pattern, replacement, body, flags=re.MULTILINE)
            if count != 1:
                raise SystemExit(f"model_bench: benches/{bench}.sp no longer matches {pattern!r}")
        return body

    def zap(self, bench, model, volts=None):
        name = f"{bench}_{'model' if model else 'transistors'}" + (f"_{abs(volts):g}" if volts else "")
        output = self.run(name, self.bench_body(bench, model, volts), model=model)
        peak = self.figure(output, "pad_peak_v", f"{name}.sp")
        # a run that lost its way reads kilovolts at the pad; no answer is better than that one
        if peak > DIVERGED_V:
            raise SystemExit(f"model_bench: {name}.sp reads {peak:g} V at the pad, so the run diverged")
        return peak

    def release(self, model):
        name = f"on_time_{'model' if model else 'transistors'}"
        self.run(name, self.bench_body("on_time", model), model=model)
        data = self.folder / "on_time.dat"
        figures = on_time.measure(*on_time.read_columns(data))
        data.rename(self.folder / f"{name}.dat")
        return figures["on_time_ns"]


def main():
    bench = Bench(os.environ)
    fits = {}
    try:
        fits.update(bench.fit_diodes())
        fits["clamp"] = bench.fit_clamp()
        fits["trigger"] = bench.fit_trigger()
        bench.fit_delay(fits)
    except model_fit.FitError as error:
        raise SystemExit(f"model_bench: failed fit at {bench.corner}: {error}")
    bench.write_cards(fits)

    # FITTED PARAMETERS
    for name in ("up", "down"):
        print(f"diode_{name}_rsp_ohm = {fits[name]['rsp']:.5g}")
        print(f"diode_{name}_fit_rms_mv = {fits[name]['rms_mv']:.4g}")
    print(f"clamp_vth_v = {fits['clamp']['vth']:.4g}")
    print(f"clamp_beta = {fits['clamp']['beta']:.5g}")
    print(f"clamp_gsat = {fits['clamp']['gsat']:.4g}")
    print(f"clamp_fit_rms_pct = {fits['clamp']['rms_pct']:.4g}")
    print(f"clamp_worst_correlation = {fits['clamp']['correlation']:.3f}")
    print("note: the clamp's most correlated pair is {} and {}".format(*fits["clamp"]["correlated"]))
    print(f"trigger_tau_us = {fits['trigger']['tau'] * 1e6:.4g}")
    print(f"trigger_vtrip_v = {fits['trigger']['vtrip']:.4g}")
    print(f"trigger_ratio = {fits['trigger']['ratio']:.4g}")
    print(f"trigger_slope = {fits['trigger']['slope']:.4g}")
    print(f"driver_delay_ns = {fits['trigger']['delay'] * 1e9:.4g}")

    # PS 2 KV, MODEL AGAINST TRANSISTORS
    transistors = bench.zap("hbm_ps", model=False)
    model = bench.zap("hbm_ps", model=True)
    print(f"ps_transistor_v = {transistors:.4g}")
    print(f"ps_model_v = {model:.4g}")
    print(f"ps_error_pct = {model_fit.error_pct(model, transistors):.4g}")

    # 4 KV ON THE MODEL
    for mode, bench_name, volts in (("ps", "hbm_ps", 4000), ("nd", "hbm_nd", -4000)):
        peak = bench.zap(bench_name, model=True, volts=volts)
        print(f"{mode}_4kv_v = {peak:.4g}")
        print(f"{mode}_4kv_beyond_breakdown = {int(peak > BREAKDOWN_V)}")
        if peak > BREAKDOWN_V:
            print(f"note: {mode}_4kv_v is above {BREAKDOWN_V} V, the lowest breakdown of diode_down's "
                  "gate-grounded hv NMOS, where neither the model nor the kit's cards hold")

    # RELEASE
    if bench.corner in RELEASE_CORNERS:
        transistors = bench.release(model=False)
        model = bench.release(model=True)
        print(f"release_transistor_ns = {transistors:.5g}")
        print(f"release_model_ns = {model:.5g}")
        print(f"release_error_pct = {model_fit.error_pct(model, transistors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

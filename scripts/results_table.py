#!/usr/bin/env python3
"""Write the results tables of README.md from the spec folder of a signoff run."""
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# signoff names the netlist that each value was simulated on; "configured" is the configuration's own,
# which for rx_pad is the merged extraction of every drawn leaf
SOURCE = {"configured": "extracted", "layout": "extracted", "schematic": "schematic"}
BENCH_FIGURES = {
    "hbm_ps": ["pad_peak_v", "early_peak_v", "late_peak_v", "rail_early_v"],
    "hbm_nd": ["pad_peak_v", "early_peak_v", "late_peak_v", "rail_early_v"],
    "on_time": ["on_time_ns", "crossings", "rail_min_v", "current_peak_ma"],
    "ramp": ["idd_peak_ua"],
    "pad_cap": ["cpad_ff"],
    "bandwidth": ["f3db_ghz"],
    "standby": ["idd_na"],
    "leakage": ["ipad_na"],
    "detector": ["tau_us"],
    "model": ["ps_transistor_v", "ps_model_v", "ps_error_pct", "ps_4kv_v", "nd_4kv_v", "release_transistor_ns",
              "release_model_ns", "release_error_pct", "diode_up_rsp_ohm", "diode_down_rsp_ohm", "clamp_vth_v",
              "clamp_beta", "clamp_gsat", "clamp_worst_correlation", "trigger_tau_us", "trigger_vtrip_v", "trigger_ratio", "trigger_slope", "driver_delay_ns"],
}
# rows of the model bench: signoff names their netlist "configured", but the figure is the model's, fitted
# on the extracted leaves, or the model's error against the extracted transistors
MODEL_SOURCE = {
    "model_agreement": "model against extracted",
    "model_release_agreement": "model against extracted",
    "ps_2kv_model": "model",
    "ps_4kv_model": "model",
    "nd_4kv_model": "model",
}
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


# a fitted parameter near its old start of 10 must show that it moved
DIGITS = {"clamp_beta": 5}


def number(text, name=None):
    return f"{float(text):.{DIGITS.get(name, 4)}g}"


def row_table(spec):
    values = {}
    with open(spec / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            key = (record["row"], corner)
            if record["netlist"] not in SOURCE:
                raise SystemExit(f"results_table: unknown netlist {record['netlist']!r} for {record['row']}")
            source = MODEL_SOURCE.get(record["row"], SOURCE[record["netlist"]])
            if "sample" in record["where"]:
                low, high, count, _ = values.get(key + ("samples",), (None, None, 0, None))
                value = float(record["value"])
                low = value if low is None else min(low, value)
                high = value if high is None else max(high, value)
                values[key + ("samples",)] = (low, high, count + 1, source)
            else:
                values[key] = (number(record["value"]), record["unit"], source)
    seen = []
    for key in values:
        if key[0] not in seen:
            seen.append(key[0])
    lines = ["| Row | " + " | ".join(CORNERS) + " | Unit | Source |", "|---" * (len(CORNERS) + 3) + "|"]
    for row in seen:
        cells, unit, sources = [], "", set()
        for corner in CORNERS:
            if (row, corner) in values:
                value, unit, source = values[(row, corner)]
                cells.append(value)
                sources.add(source)
            elif (row, corner, "samples") in values:
                low, high, count, source = values[(row, corner, "samples")]
                cells.append(f"{low:.4g} to {high:.4g} ({count} samples)")
                sources.add(source)
            else:
                cells.append("")
        lines.append(f"| {row} | " + " | ".join(cells) + f" | {unit} | {', '.join(sorted(sources))} |")
    return lines


def bench_table(spec):
    lines = ["| Bench | Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for bench, names in BENCH_FIGURES.items():
        printed = {}
        for corner in CORNERS:
            text = ""
            # a row with at = {temp = ...} runs in CORNER_temp_T
            for folder in sorted((spec / bench).glob(f"{corner}*")):
                if folder.name != corner and not folder.name.startswith(f"{corner}_temp_"):
                    continue
                for log in ("run.log", "post.log", "command.log"):
                    if (folder / log).exists():
                        text += (folder / log).read_text()
            printed[corner] = dict(PRINTED.findall(text))
        for name in names:
            cells = [number(printed[c][name], name) if name in printed[c] else "not run" for c in CORNERS]
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return lines


def main(argv):
    if len(argv) < 4:
        print("usage: results_table.py SPEC_FOLDER RUN_NAME DOCUMENT...", file=sys.stderr)
        return 2
    spec, run_name, documents = Path(argv[1]), argv[2], [Path(path) for path in argv[3:]]
    body = [
        BEGIN,
        f"Generated by scripts/results_table.py from the run {run_name}. Extracted means the merged Magic "
        "extraction of every drawn leaf, with rx_pad's junction branches, overlap adders and the bus, pad strap "
        "and outside metal values of the drawn top cell. Model means the Verilog-A model fitted at each corner on "
        "the extracted leaves.",
        "",
        *row_table(spec),
        "",
        "Every figure that the benches print, from the same run:",
        "",
        *bench_table(spec),
        END,
    ]
    for document in documents:
        text = document.read_text()
        if BEGIN not in text or END not in text:
            print(f"{document}: no results markers", file=sys.stderr)
            return 1
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        document.write_text(head + "\n".join(body) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

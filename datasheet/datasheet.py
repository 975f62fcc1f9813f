"""Writes doc/datasheet.md and its plots from the last sign-off run: python3 datasheet/datasheet.py SPEC"""
import csv
import os
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
CORNERS = ["tt", "ss", "ff"]
CODES = ["0000", "0001", "0011", "0111", "1111"]


def fail(message):
    sys.exit(f"datasheet: {message}")


def read(path):
    if not os.path.isfile(path):
        fail(f"cannot read {path}")
    with open(path) as handle:
        return handle.read()


def columns(path, count):
    rows = []
    for number, line in enumerate(read(path).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != count:
            fail(f"{path} line {number} has {len(fields)} fields, {count} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"{path} line {number} is not numeric")
    if len(rows) < 2:
        fail(f"{path} holds fewer than two rows")
    return rows


# rows of the specification and of the project, with their benches
def rows_and_benches():
    specs, benches = [], {}
    for name in ["signoff/gulsa.limits.toml", "signoff/gulsa.toml"]:
        with open(os.path.join(ROOT, name), "rb") as handle:
            data = tomllib.load(handle)
        specs += data.get("spec", [])
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
    return specs, benches


def source_of(bench):
    if bench["name"] == "model":
        return "model and extracted core"
    if bench["name"] == "logic":
        return "model"
    if bench["name"] == "flow":
        return "OpenROAD"
    deck = read(os.path.join(ROOT, bench["deck"]))
    if re.search(r"^\.include .*gulsa(_analog|_open)?\.spice", deck, re.M):
        return "extracted core"
    return "schematic"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts) if parts else "printed"


def number(value):
    return f"{value:.4g}"


def values_by_row(path):
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                fail(f"{path}: {record['row']} at {record['where']} is {record['value']}")
            corner = record["where"].split(",")[0].split()[0]
            table.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return table


def corner_text(values):
    if not values:
        return ""
    if len(values) == 1 or min(values) == max(values):
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def figure_table(spec_dir):
    specs, benches = rows_and_benches()
    values = values_by_row(os.path.join(spec_dir, "values.csv"))
    lines = ["| Row | Figure | Limit | tt | ss | ff | Source |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        bench_name = spec["figure"].split(".")[0]
        if bench_name not in benches:
            fail(f"row {spec['name']} names the unknown bench {bench_name}")
        found = values.get(spec["name"], {})
        unit = spec.get("unit", "")
        cells = [corner_text(found.get(corner, [])) or ("not run" if corner in spec.get("corners", CORNERS) else "")
                 for corner in CORNERS]
        limit = limit_text(spec) + (" (stretch)" if spec.get("stretch") else "")
        about = spec.get("about", spec["name"])
        lines.append(f"| {spec['name']} | {about} ({unit}) | {limit} | " + " | ".join(cells)
                     + f" | {source_of(benches[bench_name])} |")
    return "\n".join(lines)


def pending():
    lines = []
    for line in read(os.path.join(ROOT, "signoff/pending")).splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            lines.append(f"| {key} | {reason.strip()} |")
    return "\n".join(["| Item | Reason |", "|---|---|"] + lines)


def crossing_misses():
    text = read(os.path.join(DOC, "crossings.rst"))
    misses = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 8 and "missed" in fields and "(stretch)" not in line:
            misses.append(fields[:6])
    header = re.search(r"(\d+) of (\d+) results were reported, and (\d+) of them missed", text)
    if not header:
        fail("doc/crossings.rst has no summary line")
    lines = ["| Row | Corner | Supply (V) | Temperature (C) | Value | Unit |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(fields) + " |" for fields in misses]
    return header.group(0), "\n".join(lines)


# the largest offset at each tone amplitude, from the summary table of doc/calibration_tone.rst
def calibration_tone():
    text = read(os.path.join(DOC, "calibration_tone.rst"))
    shares = set(re.findall(r"^\S+\s+\S+\s+\d+\s+\S+\s+(\d+\.\d+)\s", text, re.M))
    if len(shares) != 1:
        fail(f"doc/calibration_tone.rst gives the share at the pins as {sorted(shares)}")
    summary = re.search(r"Largest offset mV.*?\n=+.*?\n(.*?)\n=+", text, re.S)
    if not summary:
        fail("doc/calibration_tone.rst has no summary table")
    lines = ["| Source (mV peak) | Share of full scale | Largest offset after calibration (mV) | Trim codes | Within 10 mV |",
             "|---|---|---|---|---|"]
    for line in summary.group(1).splitlines():
        words = line.split()
        if len(words) < 7:
            fail(f"doc/calibration_tone.rst: cannot read '{line}'")
        codes = " ".join(words[5:-1])
        lines.append(f"| {words[0]} | {words[1]} | {words[3]} | {codes} | {'yes' if words[-1] == 'met' else 'no'} |")
    return shares.pop(), "\n".join(lines)


# plots
def plot_gain(spec_dir, path):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in CODES:
        rows = columns(os.path.join(spec_dir, "ac", "tt", f"ac_code{int(code, 2)}"), 2)
        axes.semilogx([row[0] for row in rows], [row[1] for row in rows], label=code)
    axes.set_xlim(1e6, 2e9)
    axes.set_ylim(-10, 30)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="code", fontsize=8)
    axes.set_title("gain at tt, extracted core (ac bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_thd(path):
    rows = columns(os.path.join(DOC, "model_thd.txt"), 3)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code, label in [(0, "0000"), (15, "1111")]:
        points = [row for row in rows if int(row[0]) == code]
        axes.plot([row[1] for row in points], [row[2] for row in points], marker="o", label=label)
    axes.axhline(-38, color="gray", linestyle="--", linewidth=1)
    axes.set_xlabel("output (mVpp differential)")
    axes.set_ylabel("THD (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(title="code", fontsize=8)
    axes.set_title("THD at 10 MHz, tt, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_calibration(spec_dir, path):
    rows = columns(os.path.join(spec_dir, "system", "tt", "system.txt"), 4)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    step = max(1, len(rows) // 20000)
    axes.plot([row[0] * 1e6 for row in rows[::step]], [row[3] * 1e3 for row in rows[::step]], linewidth=0.5)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential output (mV)")
    axes.grid(True, alpha=0.3)
    axes.set_title("power-up, calibration and a tone at every code, tt, extracted core (system bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 datasheet/datasheet.py SPEC")
    spec_dir = sys.argv[1]
    revision_path = os.path.join(os.path.dirname(os.path.dirname(os.path.normpath(spec_dir))), "revision")
    revision = read(revision_path).strip()
    if not revision:
        fail(f"{revision_path} is empty")

    plot_gain(spec_dir, os.path.join(DOC, "datasheet_gain.png"))
    plot_thd(os.path.join(DOC, "datasheet_thd.png"))
    plot_calibration(spec_dir, os.path.join(DOC, "datasheet_calibration.png"))
    summary, misses = crossing_misses()
    model_records = read(os.path.join(DOC, "model_records.rst"))
    model_revision = re.search(r"on revision (\w+)", model_records)
    tone_share, tone_table = calibration_tone()

    text = TEMPLATE.format(
        revision=revision,
        figures=figure_table(spec_dir),
        crossing_summary=summary,
        crossing_misses=misses,
        pending=pending(),
        model_revision=model_revision.group(1) if model_revision else "unknown",
        tone_share=tone_share,
        tone_table=tone_table,
    )
    with open(os.path.join(DOC, "datasheet.md"), "w") as handle:
        handle.write(text)
    print("wrote doc/datasheet.md")


TEMPLATE = """<!-- generated by datasheet/datasheet.py (make datasheet); edit the script, not this file -->

# GULSA datasheet

GULSA is a fully differential IF programmable-gain amplifier on SKY130 with gains of 0 to 24 dB in 6.02 dB steps, at least 100 MHz of bandwidth at every step, and an offset calibration that runs after reset and after every change of gain.

The figures come from the sign-off run `signoff run signoff/gulsa.toml` on revision {revision}, unless a section names another run. In that run the core (input pair, steering arrays, bleeds, loads, degeneration and constant-gm pair) was simulated from its extracted layout, with capacitance only, and every other cell from its schematic. The source column says which: extracted core, schematic (a block alone), model (the real-number model in Icarus) or OpenROAD (the calibration logic's flow).

## Conditions of use

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input | 100 Ohm differential source at a common mode of 1.0 V, the only common mode simulated |
| Load | 250 fF on each output, no resistive load |
| Output common mode | 23/40 of vdd (1.035 V at 1.8 V) |
| Clock | 20 MHz on clk |
| Reset | rst_n low while the supply rises, and released at least 5 us after the supply reaches 90 %, as in every bench. Calibration then waits for bias_ok. |

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistors and capacitors) and ff (1.98 V, 85 C, low resistors and capacitors).

## Operation

After rst_n is released and the bias has started, the calibration logic shorts the input, searches the 6-bit trim code at the gain on gain_in and raises ready within 64 clocks. A new value of gain_in that is held for two clocks starts a new search, and ready is low until it ends. A change seen by only one clock edge is ignored. Any gain code is applied to the steering arrays, and a code outside 0000, 0001, 0011, 0111 and 1111 steers 1 + b0 + 2 b1 + 4 b2 + 8 b3 sixteenths of the current into the loads. rst_n asserted during a search returns the logic to its reset state, with the trim at 100000.

## Calibration needs

The input signal must be muted from each change of gain_in, or from the release of rst_n, until ready rises. During a search the input is shorted across the source, but {tone_share} % of a 100 Ohm source's signal stays at the pins at tt. The comparator decides every 4 clocks, which is 2 periods of a 10 MHz tone, so it sees the tone at one phase and trims it with the offset. A third of full scale already took the offset after calibration past 10 mV at some phases, as the table shows (tb/cal_tone.sp at tt, extracted core, every phase in 45 degree steps, doc/calibration_tone.rst).

{tone_table}

Full scale is 9.4 mV peak at the source, 300 mVppd at the output at code 1111.

## Figures

{figures}

Rows with mismatch give the range over their samples, and preamp_offset gives its sigma over 30 samples.

## Plots

![gain against frequency](datasheet_gain.png)

![THD against output amplitude](datasheet_thd.png)

![calibration staircase](datasheet_calibration.png)

![layout of the core](gulsa_core.png)

The THD curve comes from the model with the parameters fitted at tt (doc/model_records.rst, revision {model_revision}). The layout is drawn by layout/gulsa_core.tcl.

## Crossings

The short benches were also run at every combination of process, supply and temperature of the specification's ranges (doc/crossings.rst). {crossing_summary}. The gating rows that missed are:

{crossing_misses}

## Open items

{pending}
"""

if __name__ == "__main__":
    main()

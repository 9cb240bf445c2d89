#!/usr/bin/env python3
import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/mondra.toml", "signoff/dac_array.toml"]
README_START = "<!-- results table: written by tools/results_table.py, do not edit by hand -->"
README_END = "<!-- end of results table -->"

LABELS = {
    "fullscale_fundamental": "Full-scale I-only fundamental",
    "quadrature_skew": "Quadrature skew",
    "quadrature_skew_mismatch": "Quadrature skew over mismatch",
    "unit_mismatch": "Unit current mismatch, sigma",
    "output_resistance": "Parallel output resistance",
    "output_capacitance": "Parallel output capacitance",
    "output_noise": "Output noise at 1.04 GHz, .noise estimate",
    "power": "Power, full scale",
    "cancellation": "Ten-tone cancellation after predistortion",
    "cancellation_stretch": "Ten-tone cancellation, stretch",
    "carrier_1g8": "Fundamental at a 1.8 GHz carrier, stretch",
    "tone_cancellation_typical": "Single-tone cancellation at tt",
    "tone_cancellation": "Single-tone cancellation",
    "model_agreement": "Model against transistors, full-scale fundamental",
    "model_complex_error": "Model against transistors, complex error",
    "logic_bench": "Selection logic testbench, failed checks",
    "logic_reset": "Selection logic reset, unknown outputs",
    "logic_setup_slack": "Selection logic setup slack",
    "logic_hold_slack": "Selection logic hold slack",
    "logic_route_violations": "Selection logic routing violations",
    "code_step_slots": "Word and sign change, wrong or missing slots",
    "code_step_pulses": "Word and sign change, cut or merged pulses",
    "code_step_slots_hot": "Word and sign change at ss, 1.08 V, 125 C, wrong or missing slots",
    "code_step_pulses_hot": "Word and sign change at ss, 1.08 V, 125 C, cut or merged pulses",
    "strobe_write_late_writes": "load at the SDC's latest arrival at ss, 1.08 V, -40 and 125 C, latch states not written",
    "strobe_write_late_strays": "load at the SDC's latest arrival at ss, 1.08 V, -40 and 125 C, stray strobes",
    "strobe_write_late_arm_lead": "load at the SDC's latest arrival at ss, 1.08 V, -40 and 125 C, lead of armed on lo_tx0",
    "strobe_write_margin_arm_lead": "load 50 ps past the SDC's arrival at ss, 1.08 V, -40 and 125 C, lead of armed on lo_tx0",
    "cell_pulse_release_dip": "Release dip of unit 0's tail drain",
    "tail_rtn_drop": "Worst tail_rtn drop between units",
    "binary_weights": "Binary weight error",
    "mid_coupling": "Coupling of g_mid to its phase wires, stretch",
    "select_power": "Routed power of select at 125 MS/s",
    "power_with_select": "Power of the core and select",
}

# Benches that simulate no SPICE netlist
NOT_SPICE = {
    "logic": "RTL around the model (Icarus)",
    "flow": "routed select (OpenROAD)",
}


# CONFIGURATION

def load_config(path):
    """The rows and corners of a configuration with its includes, and which rows are locked."""
    config = tomllib.loads((ROOT / path).read_text())
    rows, corners = [], []
    includes = config.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        locked = load_config(included)
        rows += [dict(row, locked=True) for row in locked["rows"]]
        corners += locked["corners"]
    rows += [dict(row, locked=False) for row in config.get("spec", [])]
    corners += [corner["name"] for corner in config.get("corner", [])]
    return {"name": config.get("name", Path(path).stem), "rows": rows, "corners": corners,
            "goals": config.get("goal", [])}


def pending_rows():
    found = {}
    pending = ROOT / "signoff/pending"
    if pending.is_file():
        for line in pending.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("#"):
                key, _, reason = line.strip().partition(" ")
                found[key] = reason.strip()
    return found


# RUN FOLDER

def read_run(folder):
    """report.json and values.csv of one signoff run, either of which may be missing."""
    report_path = folder / "report.json"
    report = json.loads(report_path.read_text()) if report_path.is_file() else None
    values = {}
    values_path = folder / "spec/values.csv"
    if values_path.is_file():
        with values_path.open(newline="") as stream:
            for entry in csv.DictReader(stream):
                values.setdefault(entry["row"], []).append(entry)
    return report, values


def spec_items(report):
    """Each binding row's item and each stretch row's note from the spec check, by row name."""
    if report is None or "spec" not in report["checks"]:
        return {}, {}, None
    check = report["checks"]["spec"]
    items = {item["name"]: item for item in check["items"]}
    stretch = {}
    for note in check["notes"]:
        matched = re.match(r"stretch row (\S+), ([^:]+): (.*)", note)
        if matched:
            stretch[matched[1]] = (matched[2], matched[3])
    return items, stretch, check["status"]


def simulated(folder, row):
    """What the row's runs simulated, read from the cells that signoff gave the bench."""
    bench = row.get("figure", "").rpartition(".")[0]
    if bench in NOT_SPICE:
        return NOT_SPICE[bench]
    netlist = "no run folder"
    for cells in sorted((folder / "spec" / bench).glob("*/cells.spice")):
        text = cells.read_text(errors="replace")
        extracted = set(re.findall(r"^\* (\S+), extracted by ", text, re.M))
        defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
        drawn = "extracted array" if extracted == {"dac_array"} else "extracted " + ", ".join(sorted(extracted))
        if extracted and defined - extracted:
            netlist = "schematic with the " + drawn
        elif extracted:
            netlist = drawn
        else:
            netlist = "schematic"
        break
    if bench == "model":
        about = row.get("about", "").strip()
        if about.endswith("(model)"):
            return "model"
        return f"model against the {netlist}" if netlist.startswith(("schematic", "extracted")) else "model, no run folder"
    return netlist


# FORMATTING

def number(value):
    value = float(value)
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.3g}"
    return f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        words = f"within ±{number(high)}" if low == -high else f"{number(low)} to {number(high)}"
    elif low is not None:
        words = f"at least {number(low)}"
    elif high is not None:
        words = f"at most {number(high)}"
    else:
        words = "reported"
    return words + ", stretch" * (row.get("stretch", False) and (low is not None or high is not None))


def judged_corners(row, corners):
    if row.get("corners"):
        return row["corners"]
    if row.get("samples"):
        return [corners[0]]
    return corners


def figures(row, entries, corners, have_values):
    """One cell a corner: the figure, a range over samples, or why there is none."""
    judged = judged_corners(row, corners)
    cells = []
    for corner in corners:
        found = [entry for entry in entries if re.split(r"[ ,]", entry["where"])[0] == corner]
        if not found:
            cells.append(("none" if have_values else "no run") if corner in judged else "n/a")
            continue
        numbers = [float(entry["value"]) for entry in found]
        where = found[0]["where"]
        if len(numbers) > 1:
            samples = sum("sample" in entry["where"] for entry in found)
            count = f" ({samples} samples)" if samples == len(numbers) else ""
            cells.append(f"{number(min(numbers))} to {number(max(numbers))}{count}")
        elif "," in where:
            cells.append(f"{number(numbers[0])} ({where.split(',', 1)[1].strip()})")
        else:
            cells.append(number(numbers[0]))
    return cells


def status(row, item, measured, stretch, check_status, report, pending_key, pending):
    if report is None:
        return "no run" + ", pending" * (pending_key in pending)
    if row.get("stretch"):
        if row["name"] not in stretch:
            return "stretch, not in the report"
        word = stretch[row["name"]][0]
        return "printed" if word == "measured" else f"stretch, {word}"
    if item is None:
        return "not judged, no item in the report" if check_status else "not judged, spec check not run"
    if "pending" in item:
        return "open, " + ("missed" if measured else "not measured")
    if item["status"] == "pass":
        return "met"
    return "missed" if measured else "not measured" if item["status"] == "fail" else "not measured, run failed"


def table_rows(config_path, build):
    config = load_config(config_path)
    folder = build / config["name"]
    report, values = read_run(folder)
    items, stretch, check_status = spec_items(report)
    pending = pending_rows()
    lines = []
    for row in config["rows"]:
        label = LABELS.get(row["name"], row["name"]) + (f" ({row['unit']})" if row.get("unit") else "")
        if not row["locked"]:
            label += ", own row"
        entries = values.get(row["name"], [])
        lines.append([
            f"``{row['name']}``", label, limit(row),
            *figures(row, entries, config["corners"], bool(values)),
            status(row, items.get(row["name"]), bool(entries), stretch, check_status, report,
                   f"{config['name']}:spec:{row['name']}", pending),
            simulated(folder, row) if report is not None else "no run",
        ])
    lines += [goal_line(goal, report, config["corners"]) for goal in config["goals"]]
    return config, report, lines


def goal_line(goal, report, corners):
    """A [[goal]] as a line of the table: its figure stands in the first corner's column."""
    name = goal["figure"]
    label = LABELS.get(name, name) + (f" ({goal['unit']})" if goal.get("unit") else "") + ", goal"
    value = report["figures"].get(name) if report else None
    check = report["checks"].get("goals") if report else None
    items = [item for item in check["items"] if item["name"].split("/")[0] == name] if check else []
    if report is None:
        word = "no run"
    elif not items:
        word = "not judged, no item in the report" if check else "not judged, goals check not run"
    elif any("pending" in item for item in items):
        word = "open"
    else:
        word = "met" if all(item["status"] == "pass" for item in items) else "missed"
    figure = number(value) if value is not None else "none" if report else "no run"
    simulated = f"formula {goal['value']}" if "value" in goal else "figure of the run"
    return [f"``{name}``", label, limit(goal), figure, *["n/a"] * (len(corners) - 1), word, simulated]


def check_lines(config, report):
    """Every check other than spec that judged something, with its items."""
    lines = []
    if report is None:
        return lines
    for name, check in report["checks"].items():
        if name in ("spec", "goals") or check["status"] == "n/a":
            continue
        texts = "; ".join(f"{item['name']}: {item['text']}" for item in check["items"])
        lines.append([config["name"], name, check["status"], texts])
    return lines


# RUN NAMING

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    return result.stdout if result.returncode == 0 else None


def differing_inputs(report, commit):
    """Committed inputs of the run whose content at the commit is not what the run read."""
    tracked = set((git("ls-files") or b"").decode().split("\n"))
    differ = []
    for path, digest in report.get("inputs", {}).items():
        if path in tracked:
            content = git("show", f"{commit}:{path}")
            if content is None or hashlib.sha256(content).hexdigest() != digest:
                differ.append(path)
    return sorted(differ)


def run_line(runs, commit, command):
    parts = []
    for config_path, report, folder in runs:
        if report is None:
            parts.append(f"``signoff run {config_path}`` has no report in {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}")
            continue
        written = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
        parts.append(f"``signoff run {config_path}`` ended SIGNOFF {report['verdict']} "
                     f"(report of {written:%Y-%m-%d %H:%M} UTC, signoff {report['version']})")
    text = f"Run: {command} at commit {commit}. " + " ".join(part[0].upper() + part[1:] + "." for part in parts)
    for config_path, report, _ in runs:
        if report is not None:
            differ = differing_inputs(report, commit)
            if differ:
                text += f" The inputs of {config_path} differ from that commit in {', '.join(differ)}."
            if report.get("not_run"):
                text += f" {config_path} left out {', '.join(report['not_run'])}, so it is no sign-off."
    return text


# OUTPUT

HEADERS = ["Row", "Figure", "Limit", "tt", "ss_cold", "ff_hot", "Status", "Simulated"]
CHECK_HEADERS = ["Configuration", "Check", "Status", "Items"]


def rst_table(headers, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [headers] + lines:
        for index, cell in enumerate(line):
            text.append(("   * - " if index == 0 else "     - ") + (str(cell) or "\\"))
    return "\n".join(text)


def markdown_table(headers, lines):
    def escape(cell):
        return str(cell).replace("``", "`").replace("|", "\\|")
    text = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    text += ["| " + " | ".join(map(escape, line)) + " |" for line in lines]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/signoff", help="folder that holds each configuration's run")
    parser.add_argument("--commit", help="commit of the run (default: HEAD)")
    parser.add_argument("--command", default="``make test`` (``signoff run`` on both configurations)",
                        help="how the run was started, for the first line")
    parser.add_argument("--output", default="doc/results.rst")
    parser.add_argument("--readme", default="README.md", help="file whose marked table is rewritten, or none")
    arguments = parser.parse_args()

    build = ROOT / arguments.build
    commit = arguments.commit or (git("rev-parse", "--short", "HEAD") or b"unknown").decode().strip()
    runs, rows, checks = [], [], []
    for config_path in CONFIGS:
        config, report, lines = table_rows(config_path, build)
        runs.append((config_path, report, build / config["name"]))
        rows.append((config_path, config, lines))
        checks += check_lines(config, report)
    if all(report is None for _, report, _ in runs):
        sys.exit(f"no report.json under {build}")
    first = run_line(runs, commit, arguments.command)
    legend = ("A corner marked n/a is not one at which the row is judged, and none marks a judged corner "
              "without a figure. Open rows are on the pending list.")

    rst = [f".. Written by tools/results_table.py from {arguments.build}/*/report.json; do not edit by hand.", "",
           first, "", legend, ""]
    for config_path, config, lines in rows:
        rst += [f"``{config_path}``", "", rst_table(HEADERS, lines, [14, 22, 10, 9, 9, 9, 8, 14]), ""]
    if checks:
        rst += ["Other checks of the same run:", "", rst_table(CHECK_HEADERS, checks, [12, 8, 6, 40]), ""]
    output = ROOT / arguments.output
    output.write_text("\n".join(rst))
    print(f"wrote {arguments.output}")

    if arguments.readme != "none":
        readme = ROOT / arguments.readme
        text = readme.read_text()
        if README_START not in text or README_END not in text:
            sys.exit(f"{arguments.readme} has no results table markers")
        markdown = [first.replace("``", "`"), "", legend, ""]
        for config_path, _, lines in rows:
            markdown += [f"`{config_path}`:", "", markdown_table(HEADERS, lines), ""]
        if checks:
            markdown += ["Other checks of the same run:", "", markdown_table(CHECK_HEADERS, checks), ""]
        head, _, rest = text.partition(README_START)
        _, _, tail = rest.partition(README_END)
        readme.write_text(head + README_START + "\n" + "\n".join(markdown) + README_END + tail)
        print(f"rewrote the results table in {arguments.readme}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

CORNERS = {
    "typ_1p20V_25C": "Typical, 1.20 V, 25 C",
    "slow_1p08V_125C": "Slow, 1.08 V, 125 C",
    "fast_1p32V_m40C": "Fast, 1.32 V, -40 C",
    "slow_1p08V_m40C": "Slow, 1.08 V, -40 C",
}
SAMPLES = 5
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "katcgboost.limits.toml"
BENCH_WORDS = {
    "rf": "rf bench",
    "top": "top deck",
    "model": "model bench",
    "dac_transfer": "dac_transfer deck",
}


class DatasheetError(Exception):
    pass


# RUN FOLDER
class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        values = self.folder / "spec" / "values.csv"
        if not values.is_file():
            raise DatasheetError(f"{values} is missing")
        self.rows = {}
        with open(values, newline="") as stream:
            table = csv.DictReader(stream)
            if table.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(table.fieldnames):
                raise DatasheetError(f"{values}: the header is not row,where,value,unit,netlist")
            for line, record in enumerate(table, start=2):
                self.rows[(record["row"], record["where"])] = number(record["value"], f"{values} line {line}")
        self.logs = {}
        self.netlists = {}

    def point(self, bench, point):
        return self.folder / "spec" / bench / point

    def log(self, bench, point):
        """Every 'name = number' line of a run's log, or None when the run is absent."""
        key = (bench, point)
        if key not in self.logs:
            folder = self.point(bench, point)
            if not folder.is_dir():
                self.logs[key] = None
            else:
                found = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
                if not found:
                    raise DatasheetError(f"{folder} holds neither run.log nor command.log")
                self.logs[key] = parse_log(found[0])
        return self.logs[key]

    def netlist(self, bench, point):
        key = (bench, point)
        if key not in self.netlists:
            self.netlists[key] = describe_cells(self.point(bench, point) / "cells.spice")
        return self.netlists[key]


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None


def parse_log(path):
    """Lines printed as 'name = value' alone. A name printed twice with two values is an error."""
    figures = {}
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*", line)
        if not match:
            continue
        name, text = match.groups()
        value = number(text, f"{path} line {count}")
        if name in figures and figures[name] != value and not (math.isnan(value) and math.isnan(figures[name])):
            raise DatasheetError(f"{path}: {name} is printed twice, as {figures[name]} and {value}")
        figures[name] = value
    return figures


def describe_cells(path):
    """Which cells of a run were extracted, from the headers that the sign-off tool writes."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the netlist of the run is unknown")
    text = path.read_text(errors="replace")
    extracted = set(re.findall(r"^\* (\S+), extracted by", text, re.M))
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    own = {name for name in defined if not name.startswith("sg13g2_")}
    if not extracted:
        return "schematic"
    if extracted == {"cgab_core"} and own - extracted:
        return "extracted core + schematic bias blocks"
    if own <= extracted:
        return "extracted"
    return "extracted " + ", ".join(sorted(extracted)) + ", schematic " + ", ".join(sorted(own - extracted))


def project_name(folder):
    """A run folder named relative to the project that holds it (a clone's own root counts)."""
    path = Path(folder).resolve()
    for root in (path, *path.parents):
        if (root / "signoff" / "katcgboost.toml").is_file():
            return path.relative_to(root).as_posix() or "."
    raise DatasheetError(f"{folder} lies in no checkout of the project, so it can't be named relative to one")


def recorded_revision(folder):
    """The revision that make datasheet writes beside a run that it simulated."""
    path = Path(folder) / "revision.txt"
    return f"revision {path.read_text().strip()}" if path.is_file() else "an unrecorded revision"


def sample_where(corner, sample):
    return f"{corner} sample {sample}" if sample else corner


def sample_point(corner, sample):
    return f"{corner}_sample_{sample}" if sample else corner


# FIGURES
class Figure:
    """One value at one run: a number, or the words 'not run' or 'no value'."""

    def __init__(self, value=None, words=None, netlist=None):
        self.value = value
        self.words = words
        self.netlist = netlist

    def text(self, digits):
        if self.value is None:
            return self.words
        if math.isnan(self.value):
            return "no value (nan)"
        return f"{self.value:.{digits}f}"


def figure(run, bench, name, corner, sample=0, row=None, label=None):
    """A spec row's value from values.csv, else the figure printed in the run's log."""
    point = sample_point(corner, sample)
    key = (row, sample_where(corner, sample))
    if run is None or not run.point(bench, point).is_dir() and key not in run.rows:
        return Figure(words="not run")
    if key not in run.rows and not any(run.point(bench, point).iterdir()):
        return Figure(words="no value (the run left no files)")
    netlist = label or run.netlist(bench, point)
    if row and key in run.rows:
        return Figure(run.rows[key], netlist=netlist)
    figures = run.log(bench, point)
    if name not in figures:
        return Figure(words="no value", netlist=netlist)
    return Figure(figures[name], netlist=netlist)


def worst_sample(run, bench, name, corner, row):
    """The largest value over the mismatch samples, with the samples that gave none."""
    found = [(sample, figure(run, bench, name, corner, sample, row)) for sample in range(1, SAMPLES + 1)]
    valued = [(sample, one) for sample, one in found if one.value is not None and not math.isnan(one.value)]
    missing = [(sample, one.text(0)) for sample, one in found if one.value is None or math.isnan(one.value)]
    if not valued:
        words = {one.words for _, one in found}
        return Figure(words="not run" if words == {"not run"} else "no value")
    sample, worst = max(valued, key=lambda pair: pair[1].value)
    result = Figure(worst.value, netlist=worst.netlist)
    result.sample = sample
    result.same = len({one.value for _, one in valued}) == 1
    result.count = len(valued)
    result.missing = missing
    return result


# LIMITS
def limit_words(limits, row):
    for spec in limits.get("spec", []):
        if spec["name"] == row:
            unit = spec.get("unit", "")
            parts = []
            if "min" in spec:
                parts.append(f"at least {spec['min']:g} {unit}".strip())
            if "max" in spec:
                parts.append(f"at most {spec['max']:g} {unit}".strip())
            text = " and ".join(parts)
            if "corners" in spec and len(spec["corners"]) == 1:
                text += f" ({CORNERS.get(spec['corners'][0], spec['corners'][0]).split(',')[0].lower()})"
            return text
    return ""


# TABLE
def run_column(bench, figures):
    """The bench and the netlists simulated, naming corners only where they differ."""
    labels = {}
    for corner, one in figures.items():
        if one.netlist:
            labels.setdefault(one.netlist, []).append(corner)
    words = BENCH_WORDS.get(bench, bench)
    if not labels:
        return words
    if len(labels) == 1:
        return f"{words}, {next(iter(labels))}"
    return words + ", " + "; ".join(f"{label} at {', '.join(corners)}" for label, corners in labels.items())


def build_rows(run, dac, limits):
    rows = []

    def add(title, unit, digits, bench, values, limit="", note=None):
        cells = [(note or plain)(one, one.text(digits)) for one in values.values()]
        rows.append([title + (f" ({unit})" if unit else ""), limit, *cells, run_column(bench, values)])

    def each(bench, name, row=None, source=run):
        return {corner: figure(source, bench, name, corner, row=row) for corner in CORNERS}

    def worst(name, row):
        return {corner: worst_sample(run, "top", name, corner, row) for corner in CORNERS}

    # SMALL SIGNAL
    add("Gain at 2.45 GHz, code at mid-scale", "dB", 2, "rf", each("rf", "gain_db_mid"))
    add("Gain at 2.45 GHz after calibration", "dB", 2, "rf", each("rf", "gain_db", "gain"), limit_words(limits, "gain"))
    add("Noise figure at 2.45 GHz, code at mid-scale", "dB", 2, "rf", each("rf", "nf_db_mid"))
    add("Noise figure at 2.45 GHz after calibration", "dB", 2, "rf", each("rf", "nf_db", "noise_figure"),
        limit_words(limits, "noise_figure"))
    add("Worst S11, 2.40 to 2.50 GHz", "dB", 1, "rf", each("rf", "s11_db", "s11"), limit_words(limits, "s11"))
    add("Least Rollett k, C4 at nominal and plus and minus 20%", "", 2, "rf", each("rf", "k_min", "rollett_k"),
        limit_words(limits, "rollett_k"))

    # WHOLE CIRCUIT
    add("Supply power after calibration", "mW", 2, "top", each("top", "power_mw", "power"),
        limit_words(limits, "power"))
    add("Output common mode from target, code at mid-scale", "mV", 1, "top", each("top", "cm_before_mv"))
    add("Output common mode from target after calibration, nominal", "mV", 1, "top", each("top", "cm_error_mv"))

    add(f"Output common mode from target after calibration, worst of {SAMPLES} mismatch samples", "mV", 1, "top",
        worst("cm_error_mv", "cm_error"), limit_words(limits, "cm_error"), note=sample_note)

    add("Calibration cycles, nominal", "cycles", 0, "top", each("top", "cal_cycles"))
    add(f"Calibration cycles, most of {SAMPLES} mismatch samples", "cycles", 0, "top",
        worst("cal_cycles", "cal_cycles"), limit_words(limits, "cal_cycles"), note=sample_note)

    # CALIBRATION STEP AND MODEL
    add("Largest DAC step of the output common mode", "mV", 2, "dac_transfer",
        each("dac_transfer", "step_max_mv", source=dac))
    iip3 = {corner: figure(run, "model", "iip3_dbm", corner, row="iip3_model", label="Verilog-A model")
            for corner in CORNERS}
    add("Two-tone IIP3 at 2.45 GHz, 5 MHz spacing, model estimate", "dBm", 1, "model", iip3)
    return rows


def plain(one, text):
    return text


def sample_note(one, text):
    if one.value is None:
        return text
    words = f"{text} (all {one.count} samples)" if one.same and one.count > 1 else f"{text} (sample {one.sample})"
    grouped = {}
    for sample, missing in one.missing:
        grouped.setdefault(missing, []).append(str(sample))
    for missing, samples in grouped.items():
        words += f", sample{'s' * (len(samples) > 1)} {', '.join(samples)} {missing}"
    return words


def write_tables(path, run, dac, revision, limits):
    rows = build_rows(run, dac, limits)
    dac_words = "no dac_transfer run"
    if dac:
        dac_words = f"the dac_transfer run in {project_name(dac.folder)} at {recorded_revision(dac.folder)}"
    folder = project_name(run.folder)
    source = f"the sign-off tool's sim in {folder} at revision {revision}, which has no report.json and no verdict"
    report = run.folder / "report.json"
    if report.is_file():
        try:
            verdict = json.loads(report.read_text())["verdict"]
        except (ValueError, KeyError) as error:
            raise DatasheetError(f"{report} can't be read: {error}") from None
        source = f"the sign-off run in {folder} at revision {revision}, whose verdict was {verdict}"
    lines = [
        f"Generated by scripts/datasheet.py from {source}, and from {dac_words}. Edit the script, not this file.",
        "",
        "| Figure | Limit | " + " | ".join(CORNERS.values()) + " | Run |",
        "|---" * (len(CORNERS) + 3) + "|",
    ]
    lines += ["| " + " | ".join(cell.replace("|", r"\|") for cell in row) + " |" for row in rows]
    lines += [
        "",
        '"Not run" means that the run folder holds no run of that bench at that corner. "No value" means '
        "that the run is there but gave no such figure, because its log does not print it (a failed "
        "simulation, or a bench older than the figure) or because it left no files.",
        "",
    ]
    path.write_text("\n".join(lines))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/katcgboost")
    parser.add_argument("--dac", default="build/datasheet/dac_transfer", help="folder of a dac_transfer sim")
    parser.add_argument("--revision", default=os.environ.get("DATASHEET_REVISION"))
    parser.add_argument("--out", default="doc/datasheet_tables.md")
    arguments = parser.parse_args()
    if not arguments.revision:
        print("datasheet: give the revision of the run (--revision or DATASHEET_REVISION)", file=sys.stderr)
        return 1
    try:
        run = Run(arguments.run)
        dac = None
        if (Path(arguments.dac) / "spec" / "dac_transfer").is_dir():
            dac = Run(arguments.dac)
        limits = tomllib.loads(LIMITS.read_text())
        rows = write_tables(Path(arguments.out), run, dac, arguments.revision, limits)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(" | ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())

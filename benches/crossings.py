#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges."""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "results" / "crossings.md"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str

    def label(self):
        return f"{self.process} {self.vdd:.2f} V {self.temp:g} °C, R/C {self.passives}"


# The configuration's corners put the passives on the devices' side, ss_hot at 1.71 V and ff_cold at
# 1.89 V. These are the points in between that the ranges allow.
CROSSINGS = [
    Crossing("ss_cold_low", "ss", 1.71, -40, "high"),
    Crossing("ss_cold_high", "ss", 1.89, -40, "high"),
    Crossing("ff_hot_low", "ff", 1.71, 125, "low"),
    Crossing("ss_hot_rc_low", "ss", 1.71, 125, "low"),
    Crossing("ss_cold_rc_low", "ss", 1.71, -40, "low"),
    Crossing("ff_cold_rc_high", "ff", 1.89, -40, "high"),
    Crossing("ff_hot_rc_high", "ff", 1.71, 125, "high"),
]


@dataclass
class Check:
    block: str
    bench: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    source: str = ""
    context: str = ""

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"≥ {self.minimum:g}"
        if self.maximum is not None:
            return f"≤ {self.maximum:g}"
        return "printed"


@dataclass
class Run:
    block: str
    bench: str
    crossing: Crossing
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    cpu_seconds: float = 0.0
    folder: Path | None = None
    revision: str = ""


# judging

def judge(check, figures):
    """Status of one check against a run's figures: (value, 'met' or 'missed')."""
    key = f"{check.context} {check.figure}".strip()
    value = figures.get(key)
    if value is None:
        return None, "missed"
    if value != value:
        return value, "missed"
    if check.minimum is not None and value < check.minimum:
        return value, "missed"
    if check.maximum is not None and value > check.maximum:
        return value, "missed"
    return value, "met"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|,|$)")


def parse_figures(text):
    """Figures printed as name = number, keyed by any words before the first pair on the line."""
    figures = {}
    for line in text.splitlines():
        pairs = list(PAIR.finditer(line))
        if not pairs:
            continue
        prefix = line[:pairs[0].start()].strip()
        if prefix and not prefix.endswith(":"):
            continue
        for match in pairs:
            key = f"{prefix} {match.group(1)}".strip()
            figures[key] = float(match.group(2))
    return figures


# limits

def spec_rows():
    """Rows of the configurations and their locked limits, by name."""
    rows = {}
    for config in ("signoff/purtick.toml", "signoff/ring.toml"):
        data = tomllib.loads((ROOT / config).read_text())
        tables = [data]
        if "include" in data:
            tables.append(tomllib.loads((ROOT / data["include"]).read_text()))
        for table in tables:
            for row in table.get("spec", []):
                rows[row["name"]] = row
    return rows


ROW_BENCHES = {
    "tuning_low": "vco", "tuning_high": "vco", "band_overlap": "vco",
    "ring_band_overlap": "ring", "tap_low": "tap", "tap_high": "tap",
    "divider_count": "divider", "static_phase_error": "bbpd",
    "supply_pushing": "vco", "dac_dnl": "dac",
}

BLOCK_OF_BENCH = {"vco": "vco", "ring": "ring", "tap": "tap", "divider": "divider", "bbpd": "bbpd",
                  "dac": "dac", "ring_drift": "ring"}

ARCHITECTURE = "Purtick architecture, Analog blocks"
INTERFACES = "Purtick block interfaces, Control node"

BUDGETS = [
    Check("cp", "cp_match", "mismatch_max_pct", maximum=5,
          source=f"{ARCHITECTURE}: up/dn mismatch within 5 % over the vp swing at 1.71 V"),
    Check("vtoi", "vtoi_gain", "vtoi_ratio", minimum=1.9, maximum=2.1,
          source=f"{ARCHITECTURE}: (R_p/R_d)·I_p within 5 % of R_p/R_d = 2"),
    Check("vtoi", "vtoi_gain", "vtoi_ripple_pole_mhz", minimum=5, maximum=10,
          source="Purtick architecture, Loop equations: ripple pole 5 to 10 MHz"),
    Check("vtoi", "vtoi_gain", "ictl_max_v", maximum=1.0,
          source=f"{INTERFACES}: V(ictl) below 1.0 V at every corner"),
    Check("pfd", "pfd_reset", "up_width_ps", minimum=150, maximum=250, context="skew 0:",
          source=f"{ARCHITECTURE}: reset delay 150 to 250 ps"),
    Check("pfd", "pfd_reset", "dn_width_ps", minimum=150, maximum=250, context="skew 0:",
          source=f"{ARCHITECTURE}: reset delay 150 to 250 ps"),
    Check("dac", "dac_dnl", "dac_dnl_lsb", maximum=0.5,
          source=f"{ARCHITECTURE}: DNL within ±0.5 LSB"),
    Check("dac", "dac_dnl", "dac_dnl_headroom_lsb", maximum=0.5,
          source=f"{ARCHITECTURE}: DNL within ±0.5 LSB, at the ring's least headroom"),
    Check("dac", "dac_dnl", "ictl_max_v", maximum=1.0,
          source=f"{INTERFACES}: V(ictl) below 1.0 V at every corner"),
    Check("bias", "bias_start", "start_us",
          source="the bias starts: the deck prints start_us only once ib_cp has passed 5 µA"),
]


def all_checks():
    rows = spec_rows()
    checks = []
    for name, bench in ROW_BENCHES.items():
        row = rows[name]
        figure_bench, figure = row["figure"].split(".", 1)
        if figure_bench != bench:
            raise ValueError(f"row {name} judges {row['figure']}, not a figure of bench {bench}")
        checks.append(Check(BLOCK_OF_BENCH[bench], bench, figure, row.get("min"), row.get("max"),
                            source=f"row {name}"))
    return checks + BUDGETS


# signoff benches

def signoff_benches():
    """Deck benches of both configurations, keyed by name, with the cells that they need."""
    benches = {}
    for config in ("signoff/purtick.toml", "signoff/ring.toml"):
        data = tomllib.loads((ROOT / config).read_text())
        for bench in data.get("bench", []):
            if "deck" in bench:
                benches[bench["name"]] = bench
    return benches


def quote(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return quote(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"no TOML form for {value!r}")


DRAWN_FILES = ("layout", "extracted")


def cell_tables(main, root):
    """The configuration's [[cell]] tables, once their drawn files are found."""
    lines = []
    for cell in main.get("cell", []):
        for key in DRAWN_FILES:
            if key in cell and not (root / cell[key]).is_file():
                raise SystemExit(f"crossings: cell {cell['name']}: {key} file {cell[key]} is "
                                 "missing; run make layout first")
        lines += ["", "[[cell]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    return lines


def write_configuration(path, main=None, root=ROOT):
    """A configuration whose corners are the crossings, so that signoff builds each header itself.

    Every [[cell]] of the sign-off configuration comes along, so the drawn ring's extraction is
    simulated here as it is in sign-off."""
    if main is None:
        main = tomllib.loads((root / "signoff/purtick.toml").read_text())
    lines = [
        "# Written by benches/crossings.py: the crossings as corners, no rows",
        'kind = "models"',
        'kit = "sky130"',
        "",
        "[models]",
        'no_liberty = "block benches at the crossings of the ranges, judged by benches/crossings.py"',
        "",
        "[library]",
        "cells = [" + ", ".join(quote(cell) for cell in main["library"]["cells"]) + "]",
        f'schematic = {quote(main["library"]["schematic"])}',
    ]
    lines += cell_tables(main, root)
    lines += [
        "",
        "[spice]",
        f'options = {quote(main["spice"]["options"])}',
    ]
    for crossing in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd = {crossing.vdd}", f"temp = {crossing.temp}",
                  f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"']
    for bench in signoff_benches().values():
        cells = ", ".join(quote(cell) for cell in bench["cell"])
        lines += ["", "[[bench]]", f'name = "{bench["name"]}"', f'deck = {quote(bench["deck"])}',
                  f"cell = [{cells}]"]
    path.write_text("\n".join(lines) + "\n")


def run_signoff(run, configuration):
    out = BUILD / f"{run.bench}_{run.crossing.name}"
    run.folder = out
    command = ["signoff", "sim", str(configuration), run.bench, "--corner", run.crossing.name,
               "--out", str(out.relative_to(ROOT))]
    returncode, output, run.cpu_seconds = timed(command, ROOT)
    log = out / "spec" / run.bench / run.crossing.name / "run.log"
    if log.exists():
        run.figures = parse_figures(log.read_text(errors="replace"))
    else:
        run.errors.append("no run.log")
    if returncode != 0:
        run.errors.append(f"signoff sim exited {returncode}")
    (out / "sim.out").write_text(output)


# characterisation decks

CHAR_DECKS = {"cp": "cp_match", "vtoi": "vtoi_gain", "pfd": "pfd_reset", "dac": "dac_dnl",
              "bias": "bias_start"}


def kit():
    """The kit's combined model folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("crossings: set PDK_ROOT to the folder that holds sky130A")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise SystemExit(f"crossings: no sky130A models in {folder}")
    return folder


def header(crossing):
    """Models as signoff loads them for a corner, with the crossing's passives."""
    models = kit()
    process = crossing.process
    passives = crossing.passives
    lines = [f"* {crossing.label()}"]
    lines += [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                              "process_mc_factor=1", "mismatch_factor=1")]
    includes = [f"continuous/parameters_fet_{process}.spice",
                f"continuous/parameters_res_{passives}.spice",
                f"continuous/parameters_cap_{passives}.spice"]
    includes += [f"continuous/models_{kind}.spice"
                 for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{passives}__cap_{passives}.spice",
                 f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    lines += [f".include {models / name}" for name in includes]
    lines += [f".temp {crossing.temp:g}", f".param vdd={crossing.vdd}"]
    return lines


def crossing_deck(text, crossing):
    """The deck with its model library, temperature and supply replaced by the crossing's."""
    lines = text.splitlines()
    out = [lines[0]]
    replaced = 0
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            out += header(crossing)
            replaced += 1
        elif keyword == ".temp":
            continue
        elif keyword == ".param" and any(re.match(r"(vdd|supply)=", word) for word in words[1:]):
            kept = [word for word in words[1:] if not word.startswith("vdd=")]
            kept = [f"supply={crossing.vdd}" if word.startswith("supply=") else word
                    for word in kept]
            if kept:
                out.append(".param " + " ".join(kept))
        elif keyword == ".include":
            out.append(f".include {ROOT / words[1]}")
        elif keyword == "wrdata" and words[1].startswith("/"):
            out.append(f"wrdata {Path(words[1]).name} " + " ".join(words[2:]))
        else:
            out.append(line)
    if replaced != 1:
        raise ValueError(f"expected one .lib line, found {replaced}")
    return "\n".join(out) + "\n"


def run_char(run):
    folder = BUILD / f"{run.bench}_{run.crossing.name}"
    folder.mkdir(parents=True, exist_ok=True)
    run.folder = folder
    deck = folder / f"{run.bench}.sp"
    deck.write_text(crossing_deck((ROOT / "benches" / "char" / f"{run.bench}.sp").read_text(),
                                  run.crossing))
    returncode, output, run.cpu_seconds = timed(["ngspice", "-b", deck.name], folder)
    (folder / "run.log").write_text(output)
    run.figures = parse_figures(output)
    if returncode != 0:
        run.errors.append(f"ngspice exited {returncode}")
    for line in output.splitlines():
        if re.search(r"\berror\b|measurements failed|sweep incomplete", line, re.IGNORECASE):
            run.errors.append(line.strip())


def timed(command, folder):
    """Runs a command to its end; returns its exit code, output and the CPU time of its tree."""
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, output, usage.ru_utime + usage.ru_stime


# record

SOURCES = ["spice", "layout", "benches/char", "benches/vco.sp", "benches/tap.sp",
           "benches/divider.sp", "benches/divider_stimulus.inc", "benches/bbpd.sp", "benches/ring.sp",
           "benches/crossings.py",
           "signoff/purtick.toml"]


def commit():
    """The last commit that changed what the crossings simulate, marked if changed since."""
    last = subprocess.run(["git", "log", "-1", "--format=%h", "--", *SOURCES], cwd=ROOT,
                          capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT,
                             capture_output=True, text=True)
    if last.returncode != 0 or changed.returncode != 0 or not last.stdout.strip():
        raise SystemExit("crossings: git could not name the simulated sources' revision")
    return last.stdout.strip() + ("+changes" if changed.stdout.strip() else "")


def table_rows(runs, checks):
    rows = []
    for run in runs:
        for check in checks:
            if (check.block, check.bench) != (run.block, run.bench):
                continue
            value, status = judge(check, run.figures)
            figure = f"{check.context} {check.figure}".strip()
            shown = "none" if value is None else f"{value:.4g}"
            rows.append((run.block, run.bench, run.crossing.label(), figure, shown,
                         check.limit_text(), status, f"{run.cpu_seconds / 60:.1f}",
                         run.revision))
    return rows


def write_record(runs, checks, not_run):
    rows = table_rows(runs, checks)
    missed = [row for row in rows if row[6] != "met"]
    lines = [
        "# Blocks at the crossings of the ranges",
        "",
        "Each block's shortest bench was run once at every crossing of the specification's",
        "ranges that the three sign-off corners leave out, by `benches/crossings.py`. The benches",
        "of the sign-off configuration ran through `signoff sim` with the crossings as corners and",
        "that configuration's cells, so the ring is the drawn ring's extraction with its",
        "parallel fingers merged (`build/layout/ring_merged.spice` from `make layout`) and every",
        "other block is its schematic. The ring bench therefore reads the merged netlist here,",
        "not Magic's own netlist of the ring's configuration. The characterisation decks ran in",
        "ngspice with the same model files, on the schematics of their blocks. Where one needs",
        "the ring's input, the ring's diode transistor stands in for it.",
        "",
        "Each figure is judged against its row of the locked limits or, where no row exists, the",
        "block's budget. CPU time is that of the whole bench run. The commit is the last one that",
        "changed the simulated sources (decks, netlists, layout and this configuration) when the",
        "run started, marked +changes where they had local changes.",
        "",
        "| crossing | process | supply | temperature | resistors and MIM |",
        "|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:.2f} V | "
                     f"{crossing.temp:g} °C | {crossing.passives} |")
    lines += ["", "## Results", "",
              "| block | bench | crossing | figure | value | limit | result | CPU min | commit |",
              "|---|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += ["", "## Limits", "", "| block | figure | limit | source |", "|---|---|---|---|"]
    for check in checks:
        figure = f"{check.context} {check.figure}".strip()
        lines.append(f"| {check.block} | {figure} | {check.limit_text()} | {check.source} |")
    lines += ["", "## Misses and runs that did not complete", ""]
    if missed:
        for row in missed:
            lines.append(f"- {row[0]} at {row[2]}: {row[3]} = {row[4]} (limit {row[5]})")
    else:
        lines.append("Every judged figure was met.")
    for run in runs:
        for error in run.errors:
            lines.append(f"- {run.bench} at {run.crossing.label()}: {error}")
    for bench, crossing in not_run:
        lines.append(f"- not run: {bench} at {crossing.label()}")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    return missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--record", action="store_true",
                        help="write doc/results/crossings.md even for a partial run")
    arguments = parser.parse_args()

    kit()
    BUILD.mkdir(parents=True, exist_ok=True)
    configuration = BUILD / "crossings.toml"
    write_configuration(configuration)
    checks = all_checks()

    benches = [(BLOCK_OF_BENCH[name], name) for name in signoff_benches()]
    benches += [(block, deck) for block, deck in CHAR_DECKS.items()]
    runs, not_run = [], []
    for block, bench in benches:
        for crossing in CROSSINGS:
            chosen = ((not arguments.bench or bench in arguments.bench)
                      and (not arguments.crossing or crossing.name in arguments.crossing))
            if chosen:
                runs.append(Run(block, bench, crossing))
            else:
                not_run.append((bench, crossing))

    def execute(run):
        started = time.time()
        run.revision = commit()
        if run.bench in CHAR_DECKS.values():
            run_char(run)
        else:
            run_signoff(run, configuration)

        # Other work lands in the same tree, so a run whose sources moved under it has no
        # revision to stand for its figures.
        after = commit()
        if after != run.revision:
            run.errors.append(f"sources changed during the run ({run.revision} to {after})")
        statuses = [judge(check, run.figures)[1] for check in checks
                    if (check.block, check.bench) == (run.block, run.bench)]
        print(f"{run.bench} at {run.crossing.name}: {statuses.count('missed')} missed of "
              f"{len(statuses)}, {run.cpu_seconds / 60:.1f} CPU min, "
              f"{(time.time() - started) / 60:.1f} min", flush=True)
        for error in run.errors:
            print(f"  {error}", flush=True)
        return run

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(execute, runs))

    if not_run and not arguments.record:
        print(f"{len(not_run)} runs left out by the selection; record not written")
        missed = [row for row in table_rows(runs, checks) if row[6] != "met"]
    else:
        missed = write_record(runs, checks, not_run)
        print(f"wrote {RECORD.relative_to(ROOT)}")
    for row in missed:
        print(f"missed: {row[0]} at {row[2]}: {row[3]} = {row[4]} (limit {row[5]})")
    failed = any(run.errors for run in runs)
    sys.exit(1 if missed or failed or not_run else 0)


if __name__ == "__main__":
    main()

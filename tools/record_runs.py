#!/usr/bin/env python3
"""Run the crossings, the offset seeds, the tester's view or the model bench outside CI and write
their record, doc/crossings.rst, doc/offsets.rst, doc/tester_view.rst or doc/model.rst, from the
values.csv and the figures that each signoff run leaves."""

import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "records"
sys.path.insert(0, str(ROOT))

from model.bench import LEVEL_CODES  # noqa: E402
from model.parameters import load  # noqa: E402

# each block's shortest bench, with the configuration that holds it
BLOCKS = [("comparator, output latch", "sar_adc", "comparator_noise"),
          ("comparator, output latch", "sar_adc", "comparator_delay"),
          ("sampler", "sar_adc", "sampler_stress"),
          ("hold units and driver", "sar_adc", "hold_sampling"),
          ("DAC array, drawn", "dac_array", "array_parasitic"),
          ("DAC drivers and switches, shorts, clock gate", "sar_adc", "dac_levels")]

CROSSINGS = [("ss, 1.62 V, 105 C", "signoff", ["--corner", "ss_cold", "--at", "temp=105"]),
             ("ff, 1.62 V, -40 C", "signoff", ["--corner", "ff_hot", "--at", "vdd=1.62", "--at", "temp=-40"]),
             ("ss, 1.62 V, -40 C, passives low", "crossings", ["--corner", "ss_low_passives"]),
             ("ff, 1.98 V, 105 C, passives high", "crossings", ["--corner", "ff_high_passives"])]

OFFSET_CORNERS = ["ss_cold", "ff_hot"]

TESTER_CODES = [0, 31, 32, 191, 192]

MODEL_CORNERS = ["tt", "ss_cold", "ff_hot"]


def run(name, arguments):
    """One signoff sim, one ngspice thread; its rows as read from values.csv, and the status that
    signoff printed for each row."""
    folder = OUT / name
    command = ["signoff", "sim", *arguments, "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    statuses = dict(re.findall(r"^row (\S+), ([^:]+):", result.stdout, re.M))
    values = folder / "spec" / "values.csv"
    if not values.exists():
        return command, [{"row": "(no figure)", "where": "", "value": "run failed, see build/records/" + name + ".log",
                          "unit": "", "netlist": ""}], statuses
    with values.open() as handle:
        return command, list(csv.DictReader(handle)), statuses


def run_all(jobs, workers):
    """Each (name, arguments) job through run(), in order."""
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def shown(command):
    """The command as a reader would type it, without the thread count and run folder."""
    return "``" + " ".join(command[:-4]) + "``"


def figure(value):
    """A row's value to four significant digits, with its unit."""
    try:
        number = f"{float(value['value']):.4g}"
    except ValueError:
        number = value["value"]
    return f"{number} {value['unit']}".strip()


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_page(name, title, intro, header, rows):
    text = [title, "=" * len(title), "", *intro, "", *table(header, rows)]
    (ROOT / "doc" / name).write_text("\n".join(text) + "\n")


def crossings(workers):
    jobs, cases = [], []
    for block, config, bench in BLOCKS:
        for number, (crossing, folder, arguments) in enumerate(CROSSINGS):
            jobs.append((f"{bench}_crossing{number}", [f"{folder}/{config}.toml", bench, *arguments]))
            cases.append((block, crossing))
    rows = []
    for (block, crossing), (command, values, _) in zip(cases, run_all(jobs, workers)):
        for value in values:
            rows.append([block, crossing, value["row"], figure(value), value["netlist"], shown(command)])
    write_page("crossings.rst", "Crossings",
               ["Each block's shortest bench was run once at the crossings that the supply, temperature and",
                "passive ranges allow beyond the three locked corners. This file is written by",
                "``make crossings`` (tools/record_runs.py) from the runs it lists; every figure is from the",
                "netlist named in its row, and a row that misses its limit is listed in signoff/pending."],
               ["Block", "Crossing", "Row", "Figure", "Netlist", "Run"], rows)


def offsets(workers):
    jobs = [(f"offset_{corner}", ["signoff/sar_adc.toml", "comparator_offset", "--corner", corner, "--samples", "30"])
            for corner in OFFSET_CORNERS]
    rows = []
    for corner, (command, values, _) in zip(OFFSET_CORNERS, run_all(jobs, workers)):
        for value in values:
            rows.append([corner, value["row"], figure(value), value["netlist"], shown(command)])
    write_page("offsets.rst", "Comparator offset at the extreme corners",
               ["The offset row is held at tt with 30 fixed seeds. The same 30 seeds were run at ss_cold and",
                "ff_hot by ``make offsets`` (tools/record_runs.py), which writes this file from its runs."],
               ["Corner", "Row", "Sigma", "Netlist", "Run"], rows)


def tester_view(workers):
    jobs = [(f"tester_view_{code}", ["records/tester_view.toml", f"tester_view_{code}", "--corner", "tt"])
            for code in TESTER_CODES]
    rows = []
    for code, (command, values, statuses) in zip(TESTER_CODES, run_all(jobs, workers)):
        for value in values:
            status = statuses.get(value["row"], "no status printed by signoff")
            rows.append([str(code), figure(value), status, value["netlist"], shown(command)])
    write_page("tester_view.rst", "Tester's view of the test mode",
               ["A tester forces a code, ramps the input and reads the transition from the comparator's last",
                "decision. ``make tester-view`` (tools/record_runs.py) runs the whole macro in test mode at tt",
                "for codes 0, 31, 32, 191 and 192, seventeen frames a code with the input an eighth of an LSB",
                "apart across +-1 LSB of the ideal level, and writes this file from its runs. Each figure is the",
                "distance of the transition from Vxp - Vxn read in reset, in LSB, against the review's 0.15 LSB;",
                "the transition is known to +-1/16 LSB. 9.99 means that no single transition was found inside",
                "the window. Every figure is from the netlist named in its row; a miss stays in this record and",
                "in signoff/pending."],
               ["Code", "Transition against the level", "Status from signoff", "Netlist", "Run"], rows)


def printed(name):
    """Every figure that a bench printed, from signoff's summary line in the run's log."""
    log = (OUT / f"{name}.log").read_text()
    line = re.search(r"^\S+ \S+: (.*)$", log, re.M)
    if not line:
        sys.exit(f"no figures in build/records/{name}.log")
    return dict(item.split("=", 1) for item in line[1].split(", "))


def model(workers):
    """The model bench at every corner. The tt run's parameters become model/parameters.toml, and
    the transistor and model test-mode levels go to doc/model_levels.csv for the datasheet."""
    jobs = [(f"model_{corner}", ["signoff/sar_adc.toml", "model", "--corner", corner]) for corner in MODEL_CORNERS]
    rows, levels = [], ["corner,code,transistor_v,model_v"]
    for corner, (command, values, _) in zip(MODEL_CORNERS, run_all(jobs, workers)):
        for value in values:
            rows.append([corner, value["row"], figure(value), "model, parameters from the netlists in its"
                         " parameter file", shown(command)])
        figures = printed(f"model_{corner}")
        written = OUT / f"model_{corner}" / "spec" / "model" / corner / "parameters.toml"
        lsb_v = 2 * load(written).vref_v / 256
        for code in LEVEL_CODES:
            transistor = float(figures[f"transistor_level_{code}_v"])
            difference = float(figures[f"level_difference_{code}_lsb"])
            levels.append(f"{corner},{code},{transistor:.6f},{transistor + difference * lsb_v:.6f}")
        if corner == "tt":
            text = written.read_text().replace("# Written by model/bench.py from block simulations at this corner",
                                               "# Written by model/bench.py from block simulations at tt and copied here by"
                                               " make model-record")
            (ROOT / "model" / "parameters.toml").write_text(text)
    (ROOT / "doc" / "model_levels.csv").write_text("\n".join(levels) + "\n")
    write_page("model.rst", "Behavioural model at the corners",
               ["The model bench was run at each corner by ``make model-record`` (tools/record_runs.py), which",
                "writes this file, doc/model_levels.csv (the transistor and model test-mode levels) and",
                "model/parameters.toml (the tt run's parameters) from its runs. Every figure comes from the",
                "model, with Cp/Cu and each unit from the extracted array with schematic switches, the",
                "comparator's noise and offsets from its schematic, and the hold path's gain at each decision",
                "from the hold sampling bench on the schematic."],
               ["Corner", "Row", "Figure", "Source", "Run"], rows)


if __name__ == "__main__":
    modes = {"crossings": crossings, "offsets": offsets, "tester-view": tester_view, "model": model}
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in modes:
        sys.exit("usage: record_runs.py crossings|offsets|tester-view|model [workers]")
    OUT.mkdir(parents=True, exist_ok=True)
    count = int(sys.argv[2]) if len(sys.argv) == 3 else 4
    modes[sys.argv[1]](count)

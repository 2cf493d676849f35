"""Sign-off bench of the behavioural model: block simulations at the corner give its parameters,
then the model gives DNL, INL, ENOB and its agreement with the transistors' test-mode levels."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import enob, linearity, parameters, test_level

ROOT = Path.cwd()
UNITS = 28
LEVEL_CODES = (0, 64, 128, 192, 255)
# decisions of a frame, d7 first, as the hold bench names them
DECISIONS = tuple(range(7, -1, -1))
AGREEMENT_CODES = (64, 128, 192)
# fixed mismatch draws of the comparator, and of the MIM units for sigma_Cu
OFFSET_SEEDS = tuple(range(1, 13))
MIM_SEED = 1
MIM_SAMPLES = 64
MIM_SIDE_UM = 15.3
# ngspice runs at once, one thread each: three, and more up to eight while cores stand idle. A
# level deck takes about 0.9 GB. In CI the three corners run side by side with the converter
# decks, and a planted fault reruns the bench one corner at a time on an otherwise idle machine.
# Every deck runs alone in its own process, so the figures do not depend on the count.
MIN_WORKERS = 3
MAX_WORKERS = 8
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# ngspice lowers the case of a .model line, the controller's path included, and a controller
# that fails to load leaves d_cosim with no ports: the deck then runs without it, or hangs.
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set; the model bench runs under signoff")
    return value


def spiceinit(folder):
    # the settings of signoff's own runs: the kit's mismatch draws give the long bias pfet a
    # negative Pclm at ss, which ngspice's model check would stop on
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "set numdgt=10\nset ngbehavior=hsa\n")


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch on and a fixed seed."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header, flags=re.M)
    text, seeded = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    if switched != 1 or seeded != 1:
        raise BenchError("the sign-off header has no MC_MM_SWITCH=0 or seed line to set")
    return text


def write_deck(folder, name, body, header_text, netlist):
    """A deck of ours: its title line, the corner's models, the cells, then its body."""
    title, _, rest = body.partition("\n")
    rest = rest.replace("$ROOT", str(folder))
    lines = [title, header_text, f".include {netlist}", rest]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines))
    return path


def without_models(deck):
    """A committed bench deck without its own models and cells, which the header and netlist give."""
    kept = [line for line in deck.splitlines() if not line.startswith((".lib ", ".include spice/"))]
    return "\n".join(kept) + "\n"


def run(deck, names):
    """Run one deck and return the figures it echoes; a missing or unparsed figure fails."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    for failure in COSIM_FAILURES:
        if failure in text:
            raise BenchError(f"{log}: the controller's co-simulation failed: {failure}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{log}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if status != 0 or missing:
        raise BenchError(f"{log}: ngspice exited {status}, missing {', '.join(missing) or 'nothing'}")
    return figures


def mim_deck():
    """Unit capacitors with the kit's mismatch, each read by an AC source at 1 MHz."""
    lines = ["MIM unit mismatch, for the behavioural model's sigma_Cu"]
    for index in range(MIM_SAMPLES):
        lines += [f"xunit{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE_UM} l={MIM_SIDE_UM}",
                  f"vunit{index} top{index} 0 dc 0 ac 1"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(MIM_SAMPLES):
        lines += [f"let unit = abs(imag(i(vunit{index}))) / (2 * pi * 1e6) / 1f", f'echo "unit{index}_ff = $&unit"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder):
    header = Path(environment("HEADER")).read_text()
    netlist = environment("NETLIST")
    spiceinit(folder)
    jobs = {}

    # transistor test-mode levels, the longest runs, first
    for code in LEVEL_CODES:
        body = (ROOT / f"model/decks/level_{code}.spice").read_text()
        jobs[f"level_{code}"] = (write_deck(folder, f"level_{code}", body, header, netlist), ["level_v"])
    # The controller runs from a copy in the run folder, named by a relative path in lower case,
    # because ngspice lowers the case of the path in its .model line.
    shutil.copyfile(ROOT / "build/sar_ctrl.vvp", folder / "sar_ctrl.vvp")
    controller = (ROOT / "benches/controller.spice").read_text()
    if "$ROOT/build/sar_ctrl.vvp" not in controller:
        raise BenchError("benches/controller.spice names no $ROOT/build/sar_ctrl.vvp")
    controller = controller.replace("$ROOT/build/sar_ctrl.vvp", "./sar_ctrl.vvp")
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "benches/controller.spice").write_text(controller)

    # comparator offsets, each seed one draw at the three operating points
    offsets = (ROOT / "model/decks/comparator_offsets.spice").read_text()
    for seed in OFFSET_SEEDS:
        jobs[f"offsets_{seed}"] = (write_deck(folder, f"offsets_{seed}", offsets, mismatch_header(header, seed), netlist),
                                   ["offset_mid_mv", "offset_252_mv", "offset_3_mv"])

    # Cp and each unit with its switch, the comparator input in reset; noise; MIM mismatch
    array = without_models((ROOT / "benches/array_parasitic.spice").read_text())
    jobs["array"] = (write_deck(folder, "array", array, header, netlist),
                     ["check_ff", "cp_ff"] + [f"cu_t{side}{unit}" for side in "pn" for unit in range(UNITS)])
    hold = without_models((ROOT / "benches/hold_sampling.spice").read_text())
    jobs["hold"] = (write_deck(folder, "hold", hold, header, netlist),
                    ["hold_gain_error_pct", "drift_input_v"] + [f"held_d{bit}_v" for bit in DECISIONS])
    noise = without_models((ROOT / "benches/comparator_noise.spice").read_text())
    jobs["noise"] = (write_deck(folder, "noise", noise, header, netlist), ["noise_mid_mv", "noise_252_mv"])
    jobs["mim"] = (write_deck(folder, "mim", mim_deck(), mismatch_header(header, MIM_SEED), netlist),
                   [f"unit{index}_ff" for index in range(MIM_SAMPLES)])

    return run_all(jobs)


def idle_cores():
    """Cores that no other runnable process holds now, from the fourth field of /proc/loadavg,
    which counts this one too."""
    try:
        runnable = int(Path("/proc/loadavg").read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 0
    return (os.cpu_count() or 1) - (runnable - 1)


def run_all(jobs):
    """Run the decks in the order given, three at once and more while cores stand idle. Above
    three, one deck starts a poll, so that each new run shows in the count before the next."""
    waiting = list(jobs.items())
    running = {}
    results = {}

    def start():
        name, (deck, names) = waiting.pop(0)
        running[pool.submit(run, deck, names)] = name

    with ThreadPoolExecutor(MAX_WORKERS) as pool:
        while waiting or running:
            while waiting and len(running) < MIN_WORKERS:
                start()
            if waiting and len(running) < MAX_WORKERS and idle_cores() > 0:
                start()
            done, _ = wait(running, timeout=2, return_when=FIRST_COMPLETED)
            for future in done:
                results[running.pop(future)] = future.result()
    return results


def parameters_text(results, corner, temperature_c, vref_v):
    array = results["array"]
    check = array["check_ff"]
    if abs(check - 500) > 5:
        raise BenchError(f"the array deck's known 500 fF reads {check:.1f} fF")
    unit_p = [array[f"cu_tp{unit}"] for unit in range(UNITS)]
    unit_n = [array[f"cu_tn{unit}"] for unit in range(UNITS)]
    cp_cu = array["cp_ff"] / float(np.mean(unit_p + unit_n))
    mim = np.array([results["mim"][f"unit{index}_ff"] for index in range(MIM_SAMPLES)])
    sigma_cu_pct = float(np.std(mim, ddof=1) / np.mean(mim) * 100)

    offsets = np.array([[results[f"offsets_{seed}"][name] for name in ("offset_mid_mv", "offset_252_mv", "offset_3_mv")]
                        for seed in OFFSET_SEEDS])
    sigma = offsets.std(axis=0, ddof=1)
    correlation = np.corrcoef(offsets, rowvar=False)
    noise = results["noise"]

    # hold gain at each decision: the fitted gain at d7 from every frame, carried to the later
    # decisions by the full-scale frame's held difference there
    hold = results["hold"]
    held = [hold[f"held_d{bit}_v"] for bit in DECISIONS]
    if abs(held[0] - hold["drift_input_v"]) > 0.05 * abs(hold["drift_input_v"]):
        raise BenchError(f"the hold deck's drift frame holds {held[0]:.4f} V at d7 for {hold['drift_input_v']:.4f} V")
    hold_gain = [(1 + hold["hold_gain_error_pct"] / 100) * value / held[0] for value in held]

    def row(values):
        return "[" + ", ".join(f"{value:.6f}" for value in values) + "]"

    # The code-3 point is the mirror image of code 252 on the comparator's identical halves, so
    # its noise is taken from the code-252 run.
    return "\n".join([
        "# Written by model/bench.py from block simulations at this corner",
        "[source]",
        f'corner = "{corner}"',
        'netlist = "extracted dac_array with schematic dac_switch (Cp and units), schematic comparator (noise, offsets),'
        ' schematic samplers and hold units (hold gain), kit MIM model (sigma_Cu)"',
        f'run = "signoff model bench at {corner}, {len(OFFSET_SEEDS)} offset seeds, {MIM_SAMPLES} MIM draws"',
        "", "[reference]", f"vref_v = {vref_v}", f"temperature_c = {temperature_c}",
        "", "[array]", f"units = {UNITS}", f"unit_p_ff = {row(unit_p)}", f"unit_n_ff = {row(unit_n)}",
        f"cp_cu = {cp_cu:.6f}", f"sigma_cu_pct = {sigma_cu_pct:.6f}",
        "", "[hold]", f"units = {UNITS}", f"unit_ff = {float(np.mean(unit_p + unit_n)):.3f}",
        f"gain = {row(hold_gain)}",
        "", "[comparator]",
        f"noise_mv = {{ mid = {noise['noise_mid_mv']:.6f}, code252 = {noise['noise_252_mv']:.6f},"
        f" code3 = {noise['noise_252_mv']:.6f} }}",
        f"offset_sigma_mv = {{ mid = {sigma[0]:.6f}, code252 = {sigma[1]:.6f}, code3 = {sigma[2]:.6f} }}",
        "offset_correlation = [" + ", ".join(row(line) for line in correlation) + "]", ""])


def main():
    folder = Path(environment("DIR"))
    corner = environment("CORNER")
    temperature_c = float(environment("TEMP"))
    vref_v = float(environment("VREF"))
    results = simulate(folder)

    path = folder / "parameters.toml"
    path.write_text(parameters_text(results, corner, temperature_c, vref_v))
    params = parameters.load(path)

    lsb = 2 * params.vref_v / 256
    shape = linearity(params)
    sine = enob(params)
    differences = {code: (test_level(params, code) - results[f"level_{code}"]["level_v"]) / lsb for code in LEVEL_CODES}
    agreement = max(abs(differences[code]) for code in AGREEMENT_CODES)

    # every figure below comes from the model, with parameters from the netlists in parameters.toml
    figures = {"dnl_p90_lsb": shape.dnl_p90_lsb, "inl_p90_lsb": shape.inl_p90_lsb, "enob_bits": sine.enob_bits,
               "level_agreement_lsb": agreement, "cp_cu": params.cp_cu, "sigma_cu_pct": params.sigma_cu_pct,
               "cu_mean_ff": float(np.mean(np.concatenate([params.unit_p_ff, params.unit_n_ff]))),
               "hold_gain_spread_pct": float(np.ptp(params.hold_gain) * 100)}
    figures.update({f"level_difference_{code}_lsb": differences[code] for code in LEVEL_CODES})
    figures.update({f"transistor_level_{code}_v": results[f"level_{code}"]["level_v"] for code in LEVEL_CODES})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, parameters.ParameterError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

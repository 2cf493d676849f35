#!/usr/bin/env python3
"""Type out the front-end testbenches benches/sampler_stress.spice and benches/hold_sampling.spice."""

import re
from pathlib import Path

from write_top import group_of

ROOT = Path(__file__).resolve().parent.parent
UNITS = 28
LSB = 2 * 1.5 / 256
PERIOD = 62.5
FRAME = 16 * PERIOD
TRACK = 5 * PERIOD
FIRST_DECISION = 94.0
RESET = 1500.0
INPUTS_UP = 400.0
EDGE = 0.2
# The controller samples on the falling edge into cycle 2 and releases group g on the falling
# edge into cycle 5, 7, 8, 9 or 11; group 5 stays until tracking. Times are from the sampling edge.
RELEASE_CYCLES = (5, 7, 8, 9, 11)
RELEASES = tuple((cycle - 2) * PERIOD for cycle in RELEASE_CYCLES)
# Decisions d7 to d0 are read on the falling edge into cycles 4, 6 and 8 to 13, at the end of the
# comparator's evaluation; the bench reads the held pair 1 ns before that edge.
DECISION_CYCLES = (4, 6, 8, 9, 10, 11, 12, 13)
DECISIONS = tuple((cycle - 2) * PERIOD - 1.0 for cycle in DECISION_CYCLES)
CELLS = ("sampler", "hold_driver", "hold_switch_direct", "hold_switch_flipped", "hold_tie", "hold_flip_bus",
         "comparator")
DEVICES = "benches/sampler_stress_devices.txt"


def code_inputs(code, inn=None):
    """INP and INN at the centre of a code, with INN given or the common mode at VREF/2."""
    difference = -1.5 + (code + 0.5) * LSB
    if inn is not None:
        return round(inn + difference, 5), inn
    return round(0.75 + difference / 2, 5), round(0.75 - difference / 2, 5)


def read_cell(name):
    """Ports and MOSFETs (name, model, drain, gate, source, bulk) of one cell."""
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xX" and len(words) > 5 and "fet" in words[5]:
            devices.append((words[0], words[5], *words[1:5]))
    if ports is None:
        raise SystemExit(f"no .subckt in spice/{name}.spice")
    return ports, devices


def read_cells():
    """Ports and MOSFETs of every front-end cell."""
    return {name: read_cell(name) for name in CELLS}


def front_end():
    """Instances shared by both benches: samplers, driver, 56 units, arrays, short, comparator."""
    titles = {"xsamplep": "samplers", "xdriver": "shared hold driver",
              "xflipbusp": "each side's flipped bottoms reach the other input through one switch",
              "xdp0": "P side hold units, 0 to 13 direct, 14 to 27 flipped",
              "xdn0": "N side hold units, 0 to 13 direct, 14 to 27 flipped"}
    lines = []
    for instance, cell, nets in bench_instances():
        if instance.startswith("xtie") or instance == "xcomparator":
            continue
        if titles.get(instance):
            lines += ["", f"* {titles[instance]}"]
        lines.append(" ".join([instance, *nets, cell]))
    names = [f"h{s}{i}" for s in "pn" for i in range(UNITS)] + [f"b{s}{i}" for s in "pn" for i in range(UNITS)]
    lines += ["", "* hold arrays"]
    row = "xarray"
    for name in names + ["vhp", "vhn", "0", "hold_array"]:
        if len(row) + len(name) + 1 > 100:
            lines.append(row)
            row = "+"
        row += " " + name
    lines += [row, "",
              "* hold ties, each hold node to its own bus; the meters read their leakage",
              "vtiemeterp vhp tiep_hold 0",
              "xtiep tiep_hold busp tien tiep vdd 0 hold_tie",
              "vtiemetern vhn tien_hold 0",
              "xtien tien_hold busn tien tiep vdd 0 hold_tie", "",
              "* comparator input in reset, Vx pair at the first level",
              "vclock clock 0 0",
              "vvx vx 0 {vref/2}",
              "xcomparator vhp vhn vx vx clock outp outn vdd 0 comparator"]
    return lines[1:]


def pwl(name, node, points):
    """PWL source on a control net; points are (ns, level) with level 0 or 1 of VDD."""
    body = " ".join(f"{t:g}n {{vdd}}" if level else f"{t:g}n 0" for t, level in points)
    return f"{name} {node} 0 pwl(0 0 {body})"


def controls(frames, long_join=()):
    """Control sources: reset in hold from the supply ramp, then 1 us frames."""
    track = [(RESET, 0)]
    shorts = [(200.0, 1)]
    joins = [[(RESET, 0)] for _ in range(6)]
    for k in range(frames):
        start = RESET + k * FRAME
        sample = start + TRACK
        track += [(start, 0), (start + EDGE, 1), (sample, 1), (sample + EDGE, 0)]
        shorts += [(sample, 1), (sample + EDGE, 0), (start + FRAME, 0), (start + FRAME + EDGE, 1)]
        for group in range(6):
            if group < 5 and k not in long_join:
                release = sample + RELEASES[group]
            else:
                release = start + FRAME
            joins[group] += [(sample, 0), (sample + EDGE, 1), (release, 1), (release + EDGE, 0)]
    lines = ["* controls as the controller drives them: reset in hold with the ties closed, then each",
             "* frame tracks for 312.5 ns, puts every group's bottoms on ground from the sampling edge",
             "* and releases them at cycles 5, 7, 8, 9 and 11",
             pwl("vtrack", "track", [(t, level) for t, level in track[1:]]),
             pwl("vsample", "sample", [(t, level) for t, level in track[1:]]),
             pwl("vshort", "hold_short", shorts)]
    for group in range(6):
        lines.append(pwl(f"vjoin{group}", f"join{group}", joins[group][1:]))
    return lines


def inputs(values):
    """PWL of an input source: 0 V until the supply is up, then one level a frame, 1 ns steps."""
    points = [f"0 0 {INPUTS_UP:g}n 0 {INPUTS_UP + 1:g}n {values[0]:g}"]
    for k, value in enumerate(values):
        start = RESET + k * FRAME
        if k:
            points.append(f"{start:g}n {values[k - 1]:g} {start + 1:g}n {value:g}")
    return "pwl(" + " ".join(points) + ")"


def header(title):
    return [title, "",
            "* VDD and VREF come from the corner, so the deck sets no .param of its own.",
            ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
            ".include spice/sampler.spice",
            ".include spice/hold_driver.spice",
            ".include spice/hold_switch_direct.spice",
            ".include spice/hold_switch_flipped.spice",
            ".include spice/hold_tie.spice",
            ".include spice/hold_flip_bus.spice",
            ".include spice/hold_array.spice",
            ".include spice/comparator.spice", "",
            "* supplies from a ramp, so the bench starts from power-up; the inputs follow once it is up",
            "vsupply vdd 0 pwl(0 0 200n {vdd})",
            "vreference vref 0 pwl(0 0 200n {vref})", ""]


def flatten(cells, instances):
    """Every MOSFET of the instances with its terminals as bench nets."""
    flat = []
    for instance, cell, nets in instances:
        ports, devices = cells[cell]
        mapping = dict(zip(ports, nets))
        for name, model, *terminals in devices:
            nodes = [mapping.get(t, f"{instance}.{t}") for t in terminals]
            flat.append((f"{instance}.{name}", model, nodes))
    return flat


def bench_instances():
    instances = [("xsamplep", "sampler", ["inp", "busp", "track", "vdd", "0"]),
                 ("xsamplen", "sampler", ["inn", "busn", "track", "vdd", "0"]),
                 ("xdriver", "hold_driver", ["track", "sample", "hold_short"] + [f"join{g}" for g in range(6)]
                  + "dtrackn dtrackp dsample ftrackn ftrackp fref hold".split()
                  + [f"gnd{g}" for g in range(6)] + [f"gndb{g}" for g in range(6)]
                  + "joinn joinp tien tiep vdd 0".split()),
                 ("xflipbusp", "hold_flip_bus", ["inn", "flipp", "ftrackn", "ftrackp", "hold", "vdd", "0"]),
                 ("xflipbusn", "hold_flip_bus", ["inp", "flipn", "ftrackn", "ftrackp", "hold", "vdd", "0"]),
                 ("xtiep", "hold_tie", ["tiep_hold", "busp", "tien", "tiep", "vdd", "0"]),
                 ("xtien", "hold_tie", ["tien_hold", "busn", "tien", "tiep", "vdd", "0"]),
                 ("xcomparator", "comparator", ["vhp", "vhn", "vx", "vx", "clock", "outp", "outn", "vdd", "0"])]
    for side, bus, node in (("p", "busp", "vhp"), ("n", "busn", "vhn")):
        for unit in range(UNITS):
            group = group_of(unit)
            gates = [f"gnd{group}", f"gndb{group}", "joinn", "joinp"]
            if unit < UNITS // 2:
                instances.append((f"xd{side}{unit}", "hold_switch_direct",
                                  [f"h{side}{unit}", f"b{side}{unit}", node, bus, "vdd", "0",
                                   "dtrackn", "dtrackp", "dsample"] + gates))
            else:
                instances.append((f"xf{side}{unit}", "hold_switch_flipped",
                                  [f"h{side}{unit}", f"b{side}{unit}", node, f"flip{side}", "vref", "vdd", "0",
                                   "ftrackn", "ftrackp", "fref"] + gates))
    return instances


def stress_devices(cells):
    """Every judged MOSFET of the stress bench with its group: row, front_end or thick."""
    # The ties put each hold node, and with it the comparator's held pair, on its bus while
    # tracking; the comparator's other devices are judged by its own benches.
    devices = [d for d in flatten(cells, bench_instances())
               if not d[0].startswith("xcomparator.") or {"vhp", "vhn"} & set(d[2])]
    rows = []
    for name, model, nodes in devices:
        if "g5v0d10v5" in model:
            group = "thick"
        elif (name.startswith(("xsample", "xcomparator"))
              or {"busp", "busn"} & set(nodes)):
            group = "row"
        else:
            group = "front_end"
        rows.append((group, name, model, *nodes))
    return rows


def sampler_stress(devices):
    frames = 9
    ramp = [round(1.5 * k / (frames - 1), 4) for k in range(frames)]
    saved = sorted({n for d in devices for n in d[3:] if n != "0"} | {"busp", "busn"})

    lines = header("* Sampler stress testbench, both inputs ramped 0 to VREF under the real hold units")
    lines += ["* inputs through the 2 kOhm sources, one level a frame",
              f"vinp inpsource 0 {inputs(ramp)}",
              f"vinn innsource 0 {inputs(ramp[::-1])}",
              "rinp inpsource inp 2k",
              "rinn innsource inn 2k", ""]
    lines += controls(frames) + [""] + front_end() + [""]
    lines.append(".options method=gear reltol=1e-4")
    row_text = ".save"
    for node in saved:
        if len(row_text) + len(node) + 4 > 100:
            lines.append(row_text)
            row_text = "+"
        row_text += f" v({node})"
    lines.append(row_text)
    stop = RESET + frames * FRAME
    lines += ["", ".control", f"tran 0.1n {stop:g}n 0 0.5n",
              "define larger(x, y) (x + y + abs(x - y))/2", "",
              "* device list, found on the source path as the includes are",
              "let count = 0",
              "foreach directory $sourcepath",
              "  if count = 0",
              f"    let count = `cat $directory/{DEVICES} 2> /dev/null | grep -c -v '^#'`",
              f"    set listing = $directory/{DEVICES}",
              "  end",
              "end",
              "if count = 0",
              f"  echo error: {DEVICES} not found",
              "  quit 1",
              "end", "",
              "* worst terminal pair of each device, gate to bulk included",
              "let ground = 0*time",
              "let row = 0",
              "let front_end = 0",
              "let thick = 0",
              "let limit_row = 1.98",
              "let limit_front_end = 1.98",
              "let limit_thick = 5.5",
              "let line = 1",
              "while line <= count",
              "  set device = ( `grep -v '^#' $listing | head -n $&line | tail -n 1` )",
              "  set group = $device[1]",
              "  set drain = $device[4]",
              "  set gate = $device[5]",
              "  set source = $device[6]",
              "  set bulk = $device[7]",
              "  let worst = vecmax(abs(v($drain) - v($gate)))",
              "  let worst = larger(worst, vecmax(abs(v($drain) - v($source))))",
              "  let worst = larger(worst, vecmax(abs(v($drain) - v($bulk))))",
              "  let worst = larger(worst, vecmax(abs(v($gate) - v($source))))",
              "  let worst = larger(worst, vecmax(abs(v($gate) - v($bulk))))",
              "  let worst = larger(worst, vecmax(abs(v($source) - v($bulk))))",
              "  let limit = limit_$group",
              "  if worst > limit",
              "    echo over $&limit V: $device[2] $&worst",
              "  end",
              "  let $group = larger($group, worst)",
              "  let line = line + 1",
              "end", "",
              "* lowest bus level once the supply is up",
              f"let settled = time ge {RESET * 1e-9:g}",
              "let busmin = vecmin(v(busp)*settled + 5*(1 - settled))",
              "let busnmin = vecmin(v(busn)*settled + 5*(1 - settled))",
              "if busnmin < busmin", "  let busmin = busnmin", "end", "",
              "echo stress_max_v = $&row",
              "echo stress_front_end_max_v = $&front_end",
              "echo stress_max_5v_v = $&thick",
              "echo bus_min_v = $&busmin",
              ".endc", "", ".end"]
    return lines


def hold_sampling():
    cases = [("code 3", *code_inputs(3)),
             ("code 252", *code_inputs(252)),
             ("code 128", *code_inputs(128, inn=0.0)),
             ("code 196", *code_inputs(196, inn=0.2)),
             ("code 150", *code_inputs(150, inn=0.0)),
             ("code 213", *code_inputs(213, inn=1.5 - (-1.5 + 213.5 * LSB))),
             ("full scale", 1.5, 0.0)]
    frames = len(cases)
    settle_frame = 2
    cm_frames = (4, 5)
    drift_frame = frames - 1
    lines = header("* Hold sampling testbench, both sides with samplers, hold units and the hold ties")
    lines += ["* inputs through the 2 kOhm sources; frames 1 and 2 step an input by nearly full scale,",
              "* so their track phases show the settling"]
    for k, (label, inp, inn) in enumerate(cases):
        lines.append(f"* frame {k}: {label}, INP {inp:g} V, INN {inn:g} V")
    lines += [f"vinp inpsource 0 {inputs([c[1] for c in cases])}",
              f"vinn innsource 0 {inputs([c[2] for c in cases])}",
              "rinp inpsource inp 2k",
              "rinn innsource inn 2k", "",
              f"* Frame {settle_frame} keeps every group on ground to the end, as test code 0 does, so its",
              "* hold node has a settled value."]
    lines += controls(frames, long_join=(settle_frame,)) + [""] + front_end() + [""]
    lines += [".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7",
              ".save v(vdd) v(vref) v(vhp) v(vhn) v(busp) v(busn) i(vtiemeterp) i(vtiemetern)"
              " v(dsample) v(fref) v(dtrackn) v(dtrackp) v(ftrackn) v(ftrackp) v(hold) v(gnd0) v(gnd5)"
              " v(joinn) v(joinp) v(tien) v(tiep)"
              + "".join(f" v(h{s}{u}) v(b{s}{u})" for s in "pn" for u in (0, 14)), ""]
    stop = RESET + frames * FRAME
    decisions = " ".join(f"{t * 1e-9:g}" for t in DECISIONS)
    lines += [".control", f"tran 0.2n {stop:g}n 0 1n", "",
              "define larger(x, y) (x + y + abs(x - y))/2",
              "define smaller(x, y) (x + y - abs(x - y))/2",
              f"let lsb = {LSB:.6g}",
              "compose inplist values " + " ".join(f"{c[1]:g}" for c in cases),
              "compose innlist values " + " ".join(f"{c[2]:g}" for c in cases),
              "* decision instants d7 to d0 from the sampling edge",
              f"compose dlist values {decisions}",
              "let worsthold = 0", "let worstlast = 0", "let worsttrack = 0", "let worstcm = 0",
              "let worstheldcm = 0", "let worstdrift = 0", "compose heldfull values 0 0 0 0 0 0 0 0",
              "let sumx = 0", "let sumy = 0", "let sumxx = 0", "let sumxy = 0", "",
              "let k = 0", f"while k < {frames}",
              f"  let tstart = {RESET * 1e-9:g} + k*{FRAME * 1e-9:g}",
              f"  let tsampling = tstart + {TRACK * 1e-9:g}",
              f"  let tsample = tstart + {(TRACK - 0.05) * 1e-9:g}",
              f"  let tdecision = tstart + {(TRACK + FIRST_DECISION) * 1e-9:g}",
              f"  let tlast = tstart + {(FRAME - 5) * 1e-9:g}",
              "  let vinp = inplist[k]", "  let vinn = innlist[k]", "  let ideal = vinp - vinn", "",
              "  * each kind of unit against its ideal charge at the sampling instant",
              "  meas tran vrefnow find v(vref) at=$&tsample",
              "  meas tran mtp0 find v(hp0) at=$&tsample", "  meas tran mbp0 find v(bp0) at=$&tsample",
              "  meas tran mtp14 find v(hp14) at=$&tsample", "  meas tran mbp14 find v(bp14) at=$&tsample",
              "  meas tran mtn0 find v(hn0) at=$&tsample", "  meas tran mbn0 find v(bn0) at=$&tsample",
              "  meas tran mtn14 find v(hn14) at=$&tsample", "  meas tran mbn14 find v(bn14) at=$&tsample",
              "  let errp = (mtp0 - mbp0 - vinp) + (mtp14 - mbp14 - vrefnow + vinn)",
              "  let errn = (mtn0 - mbn0 - vinn) + (mtn14 - mbn14 - vrefnow + vinp)",
              "  let trackerror = abs(errp - errn)/2/lsb", "",
              "  * held difference 94 ns after the join and at the end of the frame",
              "  meas tran hpd find v(vhp) at=$&tdecision", "  meas tran hnd find v(vhn) at=$&tdecision",
              "  meas tran hpl find v(vhp) at=$&tlast", "  meas tran hnl find v(vhn) at=$&tlast",
              "  let held = (hpd - hnd - ideal)/lsb",
              "  let last = (hpl - hnl - ideal)/lsb",
              "  let cm = ((hpd + hnd)/2 - vrefnow/2)*1000",
              "  echo frame $&k inp $&vinp inn $&vinn : hold_error_lsb $&held end_error_lsb $&last "
              "cm_mv $&cm track_lsb $&trackerror",
              "  let worsthold = larger(worsthold, abs(held))",
              "  let worstlast = larger(worstlast, abs(last))",
              "  let worsttrack = larger(worsttrack, trackerror)",
              "  let worstcm = larger(worstcm, abs(cm))",
              "  let sumx = sumx + ideal", "  let sumy = sumy + hpd - hnd",
              "  let sumxx = sumxx + ideal*ideal", "  let sumxy = sumxy + ideal*(hpd - hnd)", "",
              "  * held difference and common mode at each decision instant, d7 first",
              "  let j = 0", "  while j < 8",
              "    let tread = tsampling + dlist[j]",
              "    meas tran dp find v(vhp) at=$&tread", "    meas tran dn find v(vhn) at=$&tread",
              "    let diffmv = (dp - dn)*1000",
              "    let cmmv = ((dp + dn)/2 - vrefnow/2)*1000",
              "    let bit = 7 - j",
              "    echo frame $&k d$&bit : held_difference_mv $&diffmv held_cm_mv $&cmmv",
              "    if j = 0", "      let diff7 = dp - dn", "    end",
              f"    if k = {drift_frame}",
              "      let worstdrift = larger(worstdrift, abs(dp - dn - diff7)/lsb)",
              "      let heldfull[j] = dp - dn", "    end",
              f"    if k = {cm_frames[0]} | k = {cm_frames[1]}",
              "      let worstheldcm = larger(worstheldcm, 2*abs(cmmv/1000)/lsb)", "    end",
              "    let j = j + 1", "  end",
              "  let k = k + 1", "end", "",
              "* gain and offset of the held difference, and what is left after them",
              f"let gain = ({frames}*sumxy - sumx*sumy)/({frames}*sumxx - sumx*sumx)",
              f"let offset = (sumy - gain*sumx)/{frames}",
              "let gainerror = (gain - 1)*100", "let offsetlsb = offset/lsb",
              "let worstresidual = 0", "let k = 0", f"while k < {frames}",
              f"  let tdecision = {(RESET + TRACK + FIRST_DECISION) * 1e-9:g} + k*{FRAME * 1e-9:g}",
              "  let ideal = inplist[k] - innlist[k]",
              "  meas tran rpd find v(vhp) at=$&tdecision", "  meas tran rnd find v(vhn) at=$&tdecision",
              "  let worstresidual = larger(worstresidual, abs(rpd - rnd - gain*ideal - offset)/lsb)",
              "  let k = k + 1", "end", "",
              "* break-before-make at the sampling edge of frame 1, each line timed where it crosses half",
              "* the supply: bottoms, then VREF switches and ties, then track gates, then bottom lines,",
              "* then joins",
              f"let tedge = {(RESET + FRAME + TRACK - 0.1) * 1e-9:g}",
              f"meas tran vddnow find v(vdd) at={(RESET + FRAME) * 1e-9:g}",
              "let half = vddnow/2",
              "meas tran tsample when v(dsample)=$&half fall=1 td=$&tedge",
              "meas tran tref when v(fref)=$&half rise=1 td=$&tedge",
              "meas tran ttien when v(tien)=$&half fall=1 td=$&tedge",
              "meas tran ttiep when v(tiep)=$&half rise=1 td=$&tedge",
              "meas tran tdtn when v(dtrackn)=$&half fall=1 td=$&tedge",
              "meas tran tftn when v(ftrackn)=$&half fall=1 td=$&tedge",
              "meas tran tdtp when v(dtrackp)=$&half rise=1 td=$&tedge",
              "meas tran tftp when v(ftrackp)=$&half rise=1 td=$&tedge",
              "meas tran tg0 when v(gnd0)=$&half rise=1 td=$&tedge",
              "meas tran tg5 when v(gnd5)=$&half rise=1 td=$&tedge",
              "meas tran thold when v(hold)=$&half rise=1 td=$&tedge",
              "meas tran tjn when v(joinn)=$&half rise=1 td=$&tedge",
              "meas tran tjp when v(joinp)=$&half fall=1 td=$&tedge",
              "let margin = tref - tsample",
              "let opened = larger(tref, larger(ttien, ttiep))",
              "let margin = smaller(margin, smaller(tdtn, tftn) - opened)",
              "let grounded = larger(tg0, larger(tg5, thold))",
              "let margin = smaller(margin, smaller(smaller(tg0, tg5), thold) - larger(tdtp, tftp))",
              "let margin = smaller(margin, smaller(tjn, tjp) - grounded)",
              "let samplemargin = margin*1e9",
              "let tiedelay = (larger(ttien, ttiep) - tsample)*1e9", "",
              f"* the start of tracking after frame {settle_frame}, whose groups all stayed on ground: joins and",
              "* bottom lines open before any sample, VREF or track switch closes, joins before the ties,",
              "* and each VREF switch before its track gate",
              f"let tedge = {(RESET + (settle_frame + 1) * FRAME - 0.1) * 1e-9:g}",
              "meas tran ujn when v(joinn)=$&half fall=1 td=$&tedge",
              "meas tran ujp when v(joinp)=$&half rise=1 td=$&tedge",
              "meas tran ug0 when v(gnd0)=$&half fall=1 td=$&tedge",
              "meas tran ug5 when v(gnd5)=$&half fall=1 td=$&tedge",
              "meas tran uhold when v(hold)=$&half fall=1 td=$&tedge",
              "meas tran usample when v(dsample)=$&half rise=1 td=$&tedge",
              "meas tran uref when v(fref)=$&half fall=1 td=$&tedge",
              "meas tran utien when v(tien)=$&half rise=1 td=$&tedge",
              "meas tran utiep when v(tiep)=$&half fall=1 td=$&tedge",
              "meas tran udtn when v(dtrackn)=$&half rise=1 td=$&tedge",
              "meas tran uftn when v(ftrackn)=$&half rise=1 td=$&tedge",
              "meas tran udtp when v(dtrackp)=$&half fall=1 td=$&tedge",
              "meas tran uftp when v(ftrackp)=$&half fall=1 td=$&tedge",
              "let opened = larger(larger(ujn, ujp), larger(larger(ug0, ug5), uhold))",
              "let margin = smaller(usample, uref) - opened",
              "* a tie faces only the bare hold node once the join gates are open",
              "let margin = smaller(margin, smaller(utien, utiep) - larger(ujn, ujp))",
              "let margin = smaller(margin, smaller(smaller(udtn, uftn), smaller(udtp, uftp)) - opened)",
              "let margin = smaller(margin, smaller(uftn, uftp) - uref)",
              "let trackmargin = margin*1e9", "",
              "* hold node 94 ns after the join against its settled value",
              f"let tstart = {(RESET + settle_frame * FRAME) * 1e-9:g}",
              f"let tdecision = tstart + {(TRACK + FIRST_DECISION) * 1e-9:g}",
              f"let tsettled = tstart + {(FRAME - 5) * 1e-9:g}",
              "meas tran spd find v(vhp) at=$&tdecision", "meas tran snd find v(vhn) at=$&tdecision",
              "meas tran sps find v(vhp) at=$&tsettled", "meas tran sns find v(vhn) at=$&tsettled",
              "let decisionsettle = abs(spd - snd - sps + sns)/lsb", "",
              "* tie leakage after the last release, the larger half: with the full-scale levels (the row),",
              "* and for code 150 with INN at 0 V, where the N side's tie has 0.62 V across it",
              "let k = 0", f"while k < {frames}",
              f"  let tstart = {RESET * 1e-9:g} + k*{FRAME * 1e-9:g}",
              f"  let tfrom = tstart + {(TRACK + RELEASES[-1] + 15) * 1e-9:g}",
              f"  let tto = tstart + {(FRAME - 5) * 1e-9:g}",
              "  meas tran leakp avg i(vtiemeterp) from=$&tfrom to=$&tto",
              "  meas tran leakn avg i(vtiemetern) from=$&tfrom to=$&tto",
              "  let leakna = larger(abs(leakp), abs(leakn))*1e9",
              f"  if k = {drift_frame}", "    let leakagena = leakna", "  end",
              f"  if k = {cm_frames[0]}", "    let leakage150na = leakna", "  end",
              "  let k = k + 1", "end",
              f"let tto = {(RESET + (drift_frame + 1) * FRAME - 5) * 1e-9:g}",
              "meas tran leakvp find v(vhp) at=$&tto", "meas tran leakvn find v(vhn) at=$&tto", "",
              "* lowest bus level once the supply is up",
              f"let settled = time ge {RESET * 1e-9:g}",
              "let busmin = vecmin(v(busp)*settled + 5*(1 - settled))",
              "let busnmin = vecmin(v(busn)*settled + 5*(1 - settled))",
              "if busnmin < busmin", "  let busmin = busnmin", "end", "",
              "echo hold_error_lsb = $&worsthold",
              "echo hold_end_error_lsb = $&worstlast",
              "echo hold_cm_error_mv = $&worstcm",
              "echo hold_gain_error_pct = $&gainerror",
              "echo hold_offset_lsb = $&offsetlsb",
              "echo hold_residual_lsb = $&worstresidual",
              "echo hold_drift_lsb = $&worstdrift",
              "* the drift frame's held difference at each decision, for the model's hold gain",
              f"echo drift_input_v = {cases[drift_frame][1] - cases[drift_frame][2]:g}",
              *(line for j in range(8)
                for line in (f"let heldbit = heldfull[{j}]", f"echo held_d{7 - j}_v = $&heldbit")),
              "echo held_cm_lsb = $&worstheldcm",
              "echo track_error_lsb = $&worsttrack",
              "echo first_decision_settle_lsb = $&decisionsettle",
              "echo tie_leakage_na = $&leakagena",
              "echo tie_leakage_code150_na = $&leakage150na",
              "echo tie_leakage_vhp_v = $&leakvp",
              "echo tie_leakage_vhn_v = $&leakvn",
              "echo bus_min_v = $&busmin",
              "echo sampling_order_margin_ns = $&samplemargin",
              "echo tie_open_after_bottoms_ns = $&tiedelay",
              "echo tracking_order_margin_ns = $&trackmargin",
              ".endc", "", ".end"]
    return lines


def main():
    devices = stress_devices(read_cells())
    listing = ["# Generated by tools/write_front_end_benches.py, do not edit by hand.",
               "# Devices judged by benches/sampler_stress.spice: group, name, model, drain, gate, source, bulk."]
    listing += [" ".join("ground" if word == "0" else word for word in d) for d in devices]
    (ROOT / DEVICES).write_text("\n".join(listing) + "\n")
    (ROOT / "benches" / "sampler_stress.spice").write_text("\n".join(sampler_stress(devices)) + "\n")
    (ROOT / "benches" / "hold_sampling.spice").write_text("\n".join(hold_sampling()) + "\n")


if __name__ == "__main__":
    main()

# ---------------------------------------------------------------------------
# startup.py : power-up, neutral fg and lasting input steps
# ---------------------------------------------------------------------------
# Runs outside sign-off, on the schematic. The offset and delay runs are at
# tt and the two extreme corners with the bias at 200 nA. Each such corner
# first runs the step bench's operating point and powers the cell down with
# fg free, which gives V(fg) with the equilibrium charge and no supply. Each
# power-up then starts with every node at 0 V and fg at that voltage plus an
# offset, ramps the supply at 1 ms, and starts the bias after a delay.
# The neutral and input-step runs are at every locked corner with its own
# bias_scale. A neutral power-up starts from every node at 0 V, fg included,
# and ramps the supply, the bias and the DC level of in together. An input
# step lifts the DC level of in once the cell sits at its equilibrium.
# SG13G2 uses the resistor-free MIM copy of studies/step/standin.py.
# The current tolerances sit below the fA that move fg; tighter ones stopped
# the run at the supply ramp (timestep too small).

import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies" / "step"))

from talus_gate import benches, design, kits, limits, ngspice  # noqa: E402
from standin import PLAIN, write_netlist  # noqa: E402

OFFSETS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
DELAYS = (0.5, 1.0, 2.0, 3.0, 4.0, 5.0)
CORNERS = ("tt", "ss_cold", "ff_hot")
SETTLED = 5e-3          # V from the equilibrium out
LATCHED = 0.05          # V: out below this over the last LATCH_SPAN kept is latched low
LATCH_SPAN = 2.0        # s
RUNAWAY = 2.0           # V of fg, above both supplies
RAMP = 1e-4             # s, supply
SUPPLY_ON = 1e-3        # s
AFTER = 20.0            # s of run after the bias arrives
EDGE_STEPS = 3          # halvings of each edge between the grid's last recovery and first latch
# (bias ramp in s, largest time step in s), tried in turn: some runs stop
# where the bias arrives (timestep too small) with one setting and not another
ATTEMPTS = ((0.1, 5e-3), (0.1, 1e-3), (0.03, 1e-3), (0.3, 1e-3))
# A run that stops more than this long after the bias arrives is kept up to
# its stop: the written equation (1) raises tunnelling with V(fg), so once out
# is latched low fg runs away and the solver may stop there. Every run is
# kept only up to where fg passes RUNAWAY.
KEEP_AFTER = 1.0        # s

# neutral fg at the first power-up
NEUTRAL_INPUTS = (0.0, 0.9)     # V, DC level of in
NEUTRAL_RAMPS = (1e-6, 1e-2)    # s, supply, bias and in together

# lasting steps of the DC level of in, from the equilibrium
STEP_SIZES = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, -0.5)   # V
STEP_AT = 0.5           # s
STEP_EDGE = 1e-6        # s
STEP_AFTER = 25.0       # s

# (largest time step in s, reltol), tried in turn by the neutral and step
# runs. A 1 us supply ramp stops some runs where the logic block's flops
# wake (timestep too small on vclock or vsupply_r), and which reltol gets
# through differs by kit and corner.
SETTINGS = ((5e-3, 1e-4), (1e-3, 1e-4), (5e-3, 1e-5), (5e-3, 1e-3))


def edit(pattern, new, text):
    """The deck with its one line that matches pattern replaced; the study stops if it finds none or more."""
    text, count = re.subn(pattern, new, text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{count} lines of the step deck match {pattern!r}")
    return text


def simulate(kit, sized, corner, folder, text, bias_scale=1.0):
    cell = write_netlist(kit, sized, folder, kit.name == "sg13g2")
    if kit.name == "sg13g2":
        text = text.replace("\n.control\n", "\n" + "\n".join(PLAIN) + "\n\n.control\n", 1)
    head = ngspice.header(kit, cell, text, corner=corner["process"], temp=corner["temp"], vdd=corner["vdd"],
                          params={"bias_scale": bias_scale})
    return ngspice.run(ngspice.assemble(text, head), folder, init=ngspice.init_lines(kit))


def cap_tunnelling(text):
    # The step deck's 1 S hold admits a false operating point with fg near
    # 1e8 V, where the written tunnelling term overflows; the search at
    # SG13G2 ss_cold landed on it and stopped. Here the tunnelling exponent is
    # capped 2 V above Vfg0, which no valid point of these runs comes near.
    return edit(r"^(Btun 0 fg I = \S+?\*)exp\(\(v\(fg\)-(\S+?)\)/(\S+?)\)$",
                r"\1exp(min(v(fg)-\2, 2)/\3)", text)


def held_control(text, lines):
    """The step deck with its operating-point passes kept and the lines given in place of its steps."""
    control = text[text.index(".control\n"):text.index(".endc")]
    keep = control[:control.index("* input steps from the held point")]
    return text.replace(control, keep + "\n".join(lines + [""]))


def power_down(task):
    """Equilibrium, then the supply and the bias ramp to zero with fg free."""
    kit_name, corner, bias_scale = task
    kit = kits.get_kit(kit_name)
    sized = design.load(ROOT / "designs" / kit_name / "autozero_amp.toml")
    label = "down" if bias_scale == 1.0 else f"down_bias{bias_scale:g}"
    folder = ROOT / "build" / "studies" / "startup" / kit_name / corner["name"] / label
    text = benches.step_deck(ROOT, sized, kit, "designs")
    text = edit(r"^Vin in 0 .*$", "Vin in 0 dc 0", text)
    text = edit(r"^Iq 0 fg .*$", "", text)
    text = edit(r"^Vsupply vsupply 0 dc \{vdd\} ac 0$",
                "Vsupply vsupply 0 dc {vdd} pwl(0 {vdd} 2m {vdd} 2.1m 0)", text)
    text = edit(r"^Iref vsupply nref dc \{(.*)\}$", r"Iref vsupply nref dc {\1} pwl(0 {\1} 2m {\1} 2.1m 0)",
                text)
    text = cap_tunnelling(text)
    text = held_control(text, [
        "tran 1u 5m 0 20u",
        "meas tran out_eq find v(out) at=1.5m",
        "meas tran fg_eq find v(fg) at=1.5m",
        "meas tran fg_off find v(fg) at=4.9m",
        "echo \"out_eq_v = $&out_eq\"",
        "echo \"fg_eq_v = $&fg_eq\"",
        "echo \"fg_off_v = $&fg_off\"",
    ])
    try:
        return task, simulate(kit, sized, corner, folder, text, bias_scale)
    except ngspice.SimulationError as error:
        return task, str(error).splitlines()[-1][:160]


def with_settings(once, task, settings):
    """The run under the first of the settings that gets past its kept point, or the last failure."""
    for setting in settings:
        result = once(task, *setting)
        if result[1] is not None:
            break
    return result


def power_up(task):
    return with_settings(power_up_once, task, ATTEMPTS)


def stopped_at(folder):
    match = re.search(r"Timestep too small; time = (\S+?),", (folder / "run.log").read_text())
    return float(match.group(1)) if match else None


def free_deck(kit, sized, start, vin, supply, bias):
    """The step deck unheld, with the pwl sources given and the model switches at the equilibrium's."""
    text = benches.step_deck(ROOT, sized, kit, "designs")
    for element in ("Bhold", "Vholdon", "Vhold", "Iq"):
        text = edit(rf"^{element} .*$", "", text)
    text = edit(r"^Vin in 0 .*$", f"Vin in 0 dc 0{vin}", text)
    text = edit(r"^Vsupply vsupply 0 dc \{vdd\} ac 0$", f"Vsupply vsupply 0 dc 0 {supply}", text)
    text = edit(r"^Iref vsupply nref dc \{(.*)\}$", rf"Iref vsupply nref dc 0 {bias}", text)
    text = edit(r"^Vkexp kexp 0 dc 0$", "Vkexp kexp 0 dc 1", text)
    return edit(r"^Vsgq sgq 0 dc 0$", f"Vsgq sgq 0 dc {start['vsg_q_v']:.6g}", text)


def transient(end, tmax, initial=True, reltol=1e-4):
    return [
        f"option abstol=1e-16 reltol={reltol:g} chgtol=1e-22",
        f"tran 1m {end:g} 0 {tmax:g}" + (" uic" if initial else ""),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata startup.dat v(out) v(fg)",
    ]


def own_control(text, lines):
    """The deck with its control script replaced by the lines given."""
    control = text[text.index(".control\n"):text.index(".endc")]
    return text.replace(control, "\n".join([".control"] + lines + [""]))


def run_kept(kit, sized, corner, folder, text, bias_scale, out_eq, keep_from, end, setting, **values):
    """Run the deck and judge out against the equilibrium, up to a solver stop after keep_from.
    The setting's values go into the result, its text into the error."""
    (folder / "startup.dat").unlink(missing_ok=True)
    stop = None
    try:
        simulate(kit, sized, corner, folder, text, bias_scale)
    except ngspice.SimulationError as error:
        stop = stopped_at(folder) if (folder / "run.log").exists() else None
        if stop is None or stop < keep_from or not (folder / "startup.dat").exists():
            return None, f"{setting}: " + str(error).splitlines()[-1][:120]
    rows = [line.split() for line in (folder / "startup.dat").read_text().splitlines()[1:]]
    times = [float(row[0]) for row in rows]
    out = [float(row[1]) for row in rows]
    fg = [float(row[2]) for row in rows]
    # kept up to where fg passes RUNAWAY, beyond every rail, from where the
    # run follows only the written tunnelling term
    runaway = next((index for index, value in enumerate(fg) if value > RUNAWAY), None)
    if runaway is not None:
        times, out, fg = times[:runaway], out[:runaway], fg[:runaway]
    return dict(judge(times, out, fg, out_eq, end, runaway is not None, stop), **values), ""


def judge(times, out, fg, out_eq, end, runaway, stop):
    settled = None
    for index in range(len(out) - 1, -1, -1):
        if abs(out[index] - out_eq) > SETTLED:
            settled = times[index + 1] if index + 1 < len(times) else None
            break
    else:
        settled = times[0]
    tail = [value for time, value in zip(times, out) if time >= times[-1] - LATCH_SPAN]
    latched = settled is None and max(tail) < LATCHED
    return {"settled": settled, "latched": latched, "out": out[-1], "fg": fg[-1], "end": times[-1],
            "planned": end, "runaway": runaway, "stop": stop}


def prepare(kit_name, corner, label):
    folder = ROOT / "build" / "studies" / "startup" / kit_name / corner["name"] / label
    return kits.get_kit(kit_name), design.load(ROOT / "designs" / kit_name / "autozero_amp.toml"), folder


def power_up_once(task, ramp, tmax):
    kit_name, corner, label, offset, delay, start = task
    kit, sized, folder = prepare(kit_name, corner, label)
    on, arrive = SUPPLY_ON, SUPPLY_ON + delay
    text = free_deck(kit, sized, start, "", f"pwl(0 0 {on} 0 {on + RAMP} {{vdd}})",
                     rf"pwl(0 0 {arrive} 0 {arrive + ramp} {{\1}})")
    end = arrive + AFTER
    text = own_control(text, transient(end, tmax))
    text = text.replace("\n.control\n", f"\n.ic v(fg)={start['fg_off_v'] + offset:.6g}\n\n.control\n", 1)
    result, error = run_kept(kit, sized, corner, folder, text, 1.0, start["out_eq_v"], arrive + KEEP_AFTER, end,
                             f"{ramp:g} s bias ramp, {tmax:g} s step", ramp=ramp, tmax=tmax)
    return task, result, error


def neutral(task):
    return with_settings(neutral_once, task, SETTINGS)


def neutral_once(task, tmax, reltol):
    """Every node at 0 V, fg included, then the supply, the bias and in ramp up together."""
    kit_name, corner, label, level, ramp, start = task
    kit, sized, folder = prepare(kit_name, corner, label)
    on, up = SUPPLY_ON, SUPPLY_ON + ramp
    vin = f" pwl(0 0 {on} 0 {up:.9g} {level:g})" if level else ""
    text = free_deck(kit, sized, start, vin, f"pwl(0 0 {on} 0 {up:.9g} {{vdd}})",
                     rf"pwl(0 0 {on} 0 {up:.9g} {{\1}})")
    end = up + AFTER
    text = own_control(text, transient(end, tmax, reltol=reltol))
    text = text.replace("\n.control\n", "\n.ic v(fg)=0\n\n.control\n", 1)
    result, error = run_kept(kit, sized, corner, folder, text, corner["bias_scale"], start["out_eq_v"],
                             up + KEEP_AFTER, end, f"{tmax:g} s step, reltol {reltol:g}", tmax=tmax, reltol=reltol)
    return task, result, error


def input_step(task):
    return with_settings(input_step_once, task, SETTINGS)


def input_step_once(task, tmax, reltol):
    """The step deck's equilibrium, fg released, then one lasting step of in."""
    kit_name, corner, label, size, start = task
    kit, sized, folder = prepare(kit_name, corner, label)
    text = benches.step_deck(ROOT, sized, kit, "designs")
    text = edit(r"^Iq 0 fg .*$", "", text)
    text = edit(r"^Vin in 0 .*$", f"Vin in 0 dc 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + STEP_EDGE:.9g} {size:g})", text)
    text = cap_tunnelling(text)
    end = STEP_AT + STEP_AFTER
    text = held_control(text, transient(end, tmax, initial=False, reltol=reltol))
    result, error = run_kept(kit, sized, corner, folder, text, corner["bias_scale"], start["out_eq_v"],
                             STEP_AT + KEEP_AFTER, end, f"{tmax:g} s step, reltol {reltol:g}", tmax=tmax,
                             reltol=reltol)
    return task, result, error


def recovered(result):
    return result["settled"] is not None


def state(result, since=0.0):
    if result["settled"] is not None:
        text = f"recovered, settled at {result['settled'] - since:.3f} s"
    elif result["latched"]:
        text = f"latched low (out below {1e3 * LATCHED:g} mV over the last {LATCH_SPAN:g} s kept)"
    else:
        text = "not settled"
    if result["runaway"]:
        text += f"; fg passed {RUNAWAY:g} V at {result['end'] - since:.3f} s"
    if result["stop"] is not None:
        text += (f"; the solver stopped at {result['stop'] - since:.3f} s of {result['planned'] - since:g} s "
                 "(timestep too small)")
    return text


def ending(result, since=0.0):
    return f"{result['out']:.4f} | {result['fg']:.3f} | {result['end'] - since:.3f} |"


def failed(error):
    return f"- | failed with every setting, the last {error} | - | - | - |"


def describe(task, result, error):
    if result is None:
        return f"| {task[3]:+.4f} | {task[4]:g} | " + failed(error)
    return (f"| {task[3]:+.4f} | {task[4]:g} | {result['ramp']:g} s, {1e3 * result['tmax']:g} ms | "
            f"{state(result)} | {ending(result)}")


def describe_neutral(task, result, error):
    first = f"| {task[1]['name']} | {task[3]:g} | {task[4] * 1e3:g} ms | "
    if result is None:
        return first + failed(error)
    return first + f"{1e3 * result['tmax']:g} ms, {result['reltol']:g} | {state(result)} | {ending(result)}"


def describe_step(task, result, error):
    first = f"| {task[1]['name']} | {task[3]:+.4f} | "
    if result is None:
        return first + failed(error)
    return (first + f"{1e3 * result['tmax']:g} ms, {result['reltol']:g} | {state(result, STEP_AT)} | "
            f"{ending(result, STEP_AT)}")


def edge(results, kit_name, corner_name, column, chosen):
    """Halfway between the largest value that recovered and the least one above it that did not."""
    # a run that failed with every setting tells neither way
    mine = sorted((task[column], recovered(result)) for task, result, _ in results
                  if result is not None and task[0] == kit_name and task[1]["name"] == corner_name
                  and chosen(task))
    good = [x for x, ok in mine if ok]
    bad = [x for x, ok in mine if not ok and (not good or x > max(good))]
    if not good or not bad:
        return None
    return round((max(good) + min(bad)) / 2, 6)


def main():
    corners = {kit_name: limits.corners(ROOT, kits.get_kit(kit_name)) for kit_name in ("sky130", "sg13g2")}
    # the offset and delay runs hold the bias at 200 nA; the neutral and
    # input-step runs take each corner's bias_scale
    wanted = {(kit_name, corner["name"], 1.0): corner for kit_name in corners for corner in corners[kit_name]
              if corner["name"] in CORNERS}
    wanted.update({(kit_name, corner["name"], corner["bias_scale"]): corner for kit_name in corners
                   for corner in corners[kit_name]})
    with ProcessPoolExecutor(max_workers=6) as pool:
        downs = list(pool.map(power_down, [(key[0], corner, key[2]) for key, corner in wanted.items()]))
        starts = {(task[0], task[1]["name"], task[2]): (task[1], value) if isinstance(value, dict) else value
                  for task, value in downs}

        jobs, neutral_jobs, step_jobs = [], [], []
        for (kit_name, name, bias_scale), value in starts.items():
            if isinstance(value, str):
                continue
            corner, start = value
            if name in CORNERS and bias_scale == 1.0:
                jobs += [(kit_name, corner, f"offset{offset:+.3f}", offset, 0.0, start) for offset in OFFSETS]
                jobs += [(kit_name, corner, f"delay{delay:g}", 0.0, delay, start) for delay in DELAYS]
            if bias_scale == corner["bias_scale"]:
                neutral_jobs += [(kit_name, corner, f"neutral_in{level:g}_ramp{ramp:g}", level, ramp, start)
                                 for level in NEUTRAL_INPUTS for ramp in NEUTRAL_RAMPS]
                step_jobs += [(kit_name, corner, f"step{size:+.3f}", size, start) for size in STEP_SIZES]
        results = list(pool.map(power_up, jobs))
        neutral_results = list(pool.map(neutral, neutral_jobs))
        step_results = list(pool.map(input_step, step_jobs))

        # each edge: between the largest grid offset, delay or rise that
        # recovered and the next one up, halved EDGE_STEPS times
        for _ in range(EDGE_STEPS):
            more, more_steps = [], []
            for (kit_name, name, bias_scale), value in starts.items():
                if isinstance(value, str):
                    continue
                corner, start = value
                if name in CORNERS and bias_scale == 1.0:
                    middle = edge(results, kit_name, name, 3, lambda task: task[3] > 0)
                    if middle is not None:
                        more.append((kit_name, corner, f"offset{middle:+.4f}", middle, 0.0, start))
                    middle = edge(results, kit_name, name, 4, lambda task: task[4] != 0.0)
                    if middle is not None:
                        more.append((kit_name, corner, f"delay{middle:g}", 0.0, middle, start))
                if bias_scale == corner["bias_scale"]:
                    middle = edge(step_results, kit_name, name, 3, lambda task: task[3] > 0)
                    if middle is not None:
                        more_steps.append((kit_name, corner, f"step{middle:+.4f}", middle, start))
            results += list(pool.map(power_up, more))
            step_results += list(pool.map(input_step, more_steps))

        # the least of the corners' largest recovered rises, run at every
        # corner of the kit that has not run it
        common = []
        for kit_name, kit_corners in corners.items():
            largest = {}
            for task, result, _ in step_results:
                if task[0] == kit_name and task[3] > 0 and result is not None and recovered(result):
                    largest[task[1]["name"]] = max(task[3], largest.get(task[1]["name"], 0.0))
            if not largest:
                continue
            least = min(largest.values())
            done = {task[1]["name"] for task, _, _ in step_results if task[0] == kit_name and task[3] == least}
            for corner in kit_corners:
                value = starts[kit_name, corner["name"], corner["bias_scale"]]
                if corner["name"] not in done and not isinstance(value, str):
                    common.append((kit_name, value[0], f"step{least:+.4f}", least, value[1]))
        step_results += list(pool.map(input_step, common))

    lines = ["Power-up on the schematic, written by studies/startup/startup.py; SG13G2 runs with",
             "cap_cmim_plain (studies/step/standin.py). Settled: the time after which out stays within",
             f"{1e3 * SETTLED:g} mV of its equilibrium. Every run is kept up to where fg passes {RUNAWAY:g} V: once",
             "out is latched low the written tunnelling term, which rises with V(fg), runs fg away. Latched low:",
             f"not settled, and out below {1e3 * LATCHED:g} mV over the last {LATCH_SPAN:g} s kept. Each corner's "
             "equilibrium comes",
             "from the step deck's operating point, in a power-down run that caps the tunnelling exponent 2 V",
             "above Vfg0 (see the script).", "",
             "# Offset of fg and a late bias", "",
             "At tt, ss_cold and ff_hot with the bias at 200 nA (bias_scale 1 at every corner). The cell is",
             "powered up with fg at its unpowered voltage with the equilibrium charge plus the offset given.",
             f"The supply ramps at 1 ms over {1e3 * RAMP:g} ms, the bias after the delay over the ramp given.",
             "Settled times are from the start of the run.",
             f"Each run follows {AFTER:g} s after the bias arrives, with the largest time step given. The offsets",
             "and delays between the grid's steps are",
             f"halvings ({EDGE_STEPS} each) of the gap between the last recovery and the first miss.", ""]
    for kit_name in ("sky130", "sg13g2"):
        for name in CORNERS:
            value = starts[kit_name, name, 1.0]
            if isinstance(value, str):
                lines += [f"## {kit_name} {name}: the operating point before power-down failed ({value})", ""]
                continue
            start = value[1]
            lines += [f"## {kit_name} {name}: out at equilibrium {start['out_eq_v']:.4f} V, fg "
                      f"{start['fg_eq_v']:.4f} V powered and {start['fg_off_v']:.4f} V unpowered", "",
                      "| fg offset (V) | bias delay (s) | bias ramp, largest step | result | out at the end kept (V) "
                      "| fg there (V) | kept to (s) |",
                      "|---|---|---|---|---|---|---|"]
            mine = [(task, result, error) for task, result, error in results
                    if task[0] == kit_name and task[1]["name"] == name]
            mine.sort(key=lambda item: (item[0][4] != 0.0, item[0][4], item[0][3]))
            lines += [describe(*item) for item in mine]
            lines.append("")

    lines += ["# Equilibrium at each corner's bias", "",
              "Every locked corner with its own bias_scale, the reference of the two parts below.", "",
              "| kit | corner | bias_scale | out (V) | fg powered (V) |", "|---|---|---|---|---|"]
    for kit_name in ("sky130", "sg13g2"):
        for corner in corners[kit_name]:
            value = starts[kit_name, corner["name"], corner["bias_scale"]]
            if isinstance(value, str):
                lines.append(f"| {kit_name} | {corner['name']} | {corner['bias_scale']:g} | failed: {value} | - |")
            else:
                lines.append(f"| {kit_name} | {corner['name']} | {corner['bias_scale']:g} | "
                             f"{value[1]['out_eq_v']:.4f} | {value[1]['fg_eq_v']:.4f} |")
    lines += ["", "# Neutral fg at the first power-up", "",
              "Every node starts at 0 V, fg included, so fg holds no charge. At 1 ms the supply, the bias and the",
              "DC level of in ramp up together over the time given. Settled times are from the start of the run,",
              f"and each run follows {AFTER:g} s after the ramp ends.", ""]
    for kit_name in ("sky130", "sg13g2"):
        lines += [f"## {kit_name}", "",
                  "| corner | in (V) | ramp | largest step, reltol | result | out at the end kept (V) | fg there (V) "
                  "| kept to (s) |",
                  "|---|---|---|---|---|---|---|---|"]
        mine = [item for item in neutral_results if item[0][0] == kit_name]
        lines += [describe_neutral(*item) for item in mine]
        lines.append("")
    lines += ["# Lasting steps of the DC level of in", "",
              f"From the equilibrium, fg released over the first 1 ms, in steps at {STEP_AT:g} s by the size given",
              f"with a {1e6 * STEP_EDGE:g} us edge and stays there. Each run follows {STEP_AFTER:g} s after the "
              "step. Times are",
              "from the step. The rises between the grid's steps are halvings "
              f"({EDGE_STEPS}) of the gap between the",
              "last recovery and the first miss, and the least of the corners' largest recoveries is run at",
              "every corner.", ""]
    for kit_name in ("sky130", "sg13g2"):
        lines += [f"## {kit_name}", "",
                  "| corner | step of in (V) | largest step, reltol | result | out at the end kept (V) | fg there (V) "
                  "| kept to (s) |",
                  "|---|---|---|---|---|---|---|"]
        order = [corner["name"] for corner in corners[kit_name]]
        mine = sorted((item for item in step_results if item[0][0] == kit_name),
                      key=lambda item: (order.index(item[0][1]["name"]), item[0][3] < 0, item[0][3]))
        lines += [describe_step(*item) for item in mine]
        lines.append("")
    Path(__file__).with_name("startup.results.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()

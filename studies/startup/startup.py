# ---------------------------------------------------------------------------
# startup.py : power-up with fg offset and a late bias
# ---------------------------------------------------------------------------
# Runs outside sign-off, on the schematic, at tt and the two extreme corners.
# Each corner first runs the step bench's operating point and powers the
# cell down with fg free, which gives V(fg) with the equilibrium charge and no
# supply. Each power-up then starts with every node at 0 V and fg at that
# voltage plus an offset, ramps the supply at 1 ms, and starts the bias after
# a delay. SG13G2 uses the resistor-free MIM copy of studies/step/standin.py.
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


def edit(pattern, new, text):
    """The deck with its one line that matches pattern replaced; the study stops if it finds none or more."""
    text, count = re.subn(pattern, new, text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{count} lines of the step deck match {pattern!r}")
    return text


def simulate(kit, sized, corner, folder, text):
    cell = write_netlist(kit, sized, folder, kit.name == "sg13g2")
    if kit.name == "sg13g2":
        text = text.replace("\n.control\n", "\n" + "\n".join(PLAIN) + "\n\n.control\n", 1)
    head = ngspice.header(kit, cell, text, corner=corner["process"], temp=corner["temp"], vdd=corner["vdd"])
    return ngspice.run(ngspice.assemble(text, head), folder, init=ngspice.init_lines(kit))


def power_down(kit, sized, corner, folder):
    """Equilibrium, then the supply and the bias ramp to zero with fg free."""
    text = benches.step_deck(ROOT, sized, kit, "designs")
    text = edit(r"^Vin in 0 .*$", "Vin in 0 dc 0", text)
    text = edit(r"^Iq 0 fg .*$", "", text)
    text = edit(r"^Vsupply vsupply 0 dc \{vdd\} ac 0$",
                "Vsupply vsupply 0 dc {vdd} pwl(0 {vdd} 2m {vdd} 2.1m 0)", text)
    text = edit(r"^Iref vsupply nref dc \{(.*)\}$", r"Iref vsupply nref dc {\1} pwl(0 {\1} 2m {\1} 2.1m 0)",
                text)
    # The step deck's 1 S hold admits a false operating point with fg near
    # 1e8 V, where the written tunnelling term overflows; the search at
    # SG13G2 ss_cold landed on it and stopped. Here the tunnelling exponent is
    # capped 2 V above Vfg0, which no valid point of this run comes near.
    text = edit(r"^(Btun 0 fg I = \S+?\*)exp\(\(v\(fg\)-(\S+?)\)/(\S+?)\)$",
                r"\1exp(min(v(fg)-\2, 2)/\3)", text)
    control = text[text.index(".control\n"):text.index(".endc")]
    keep = control[:control.index("* input steps from the held point")]
    run = keep + "\n".join([
        "tran 1u 5m 0 20u",
        "meas tran out_eq find v(out) at=1.5m",
        "meas tran fg_eq find v(fg) at=1.5m",
        "meas tran fg_off find v(fg) at=4.9m",
        "echo \"out_eq_v = $&out_eq\"",
        "echo \"fg_eq_v = $&fg_eq\"",
        "echo \"fg_off_v = $&fg_off\"",
        "",
    ])
    text = text.replace(control, run)
    return simulate(kit, sized, corner, folder, text)


def power_up(task):
    for ramp, tmax in ATTEMPTS:
        result = power_up_once(task, ramp, tmax)
        if result[1] is not None:
            break
    return result


def stopped_at(folder):
    match = re.search(r"Timestep too small; time = (\S+?),", (folder / "run.log").read_text())
    return float(match.group(1)) if match else None


def power_up_once(task, ramp, tmax):
    kit_name, corner, label, offset, delay, start = task
    kit = kits.get_kit(kit_name)
    sized = design.load(ROOT / "designs" / kit_name / "autozero_amp.toml")
    folder = ROOT / "build" / "studies" / "startup" / kit_name / corner["name"] / label
    text = benches.step_deck(ROOT, sized, kit, "designs")
    for element in ("Bhold", "Vholdon", "Vhold", "Iq"):
        text = edit(rf"^{element} .*$", "", text)
    text = edit(r"^Vin in 0 .*$", "Vin in 0 dc 0", text)
    on, arrive = SUPPLY_ON, SUPPLY_ON + delay
    text = edit(r"^Vsupply vsupply 0 dc \{vdd\} ac 0$",
                f"Vsupply vsupply 0 dc 0 pwl(0 0 {on} 0 {on + RAMP} {{vdd}})", text)
    text = edit(r"^Iref vsupply nref dc \{(.*)\}$",
                rf"Iref vsupply nref dc 0 pwl(0 0 {arrive} 0 {arrive + ramp} {{\1}})", text)
    text = edit(r"^Vkexp kexp 0 dc 0$", "Vkexp kexp 0 dc 1", text)
    text = edit(r"^Vsgq sgq 0 dc 0$", f"Vsgq sgq 0 dc {start['vsg_q_v']:.6g}", text)
    end = arrive + AFTER
    control = text[text.index(".control\n"):text.index(".endc")]
    run = "\n".join([
        ".control",
        "option abstol=1e-16 reltol=1e-4 chgtol=1e-22",
        f"tran 1m {end:g} 0 {tmax:g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata startup.dat v(out) v(fg)",
        "",
    ])
    text = text.replace(control, run)
    text = text.replace("\n.control\n", f"\n.ic v(fg)={start['fg_off_v'] + offset:.6g}\n\n.control\n", 1)
    (folder / "startup.dat").unlink(missing_ok=True)
    stop = None
    try:
        simulate(kit, sized, corner, folder, text)
    except ngspice.SimulationError as error:
        stop = stopped_at(folder) if (folder / "run.log").exists() else None
        if stop is None or stop < arrive + KEEP_AFTER or not (folder / "startup.dat").exists():
            return task, None, f"{ramp:g} s bias ramp, {tmax:g} s step: " + str(error).splitlines()[-1][:120]
    rows = [line.split() for line in (folder / "startup.dat").read_text().splitlines()[1:]]
    times = [float(row[0]) for row in rows]
    out = [float(row[1]) for row in rows]
    fg = [float(row[2]) for row in rows]
    # kept up to where fg passes RUNAWAY, beyond every rail, from where the
    # run follows only the written tunnelling term
    runaway = next((index for index, value in enumerate(fg) if value > RUNAWAY), None)
    if runaway is not None:
        times, out, fg = times[:runaway], out[:runaway], fg[:runaway]
    settled = None
    for index in range(len(out) - 1, -1, -1):
        if abs(out[index] - start["out_eq_v"]) > SETTLED:
            settled = times[index + 1] if index + 1 < len(times) else None
            break
    else:
        settled = times[0]
    tail = [value for time, value in zip(times, out) if time >= times[-1] - LATCH_SPAN]
    latched = settled is None and max(tail) < LATCHED
    return task, {"settled": settled, "latched": latched, "out": out[-1], "fg": fg[-1], "end": times[-1],
                  "planned": end, "runaway": runaway is not None, "ramp": ramp, "tmax": tmax, "stop": stop}, ""


def recovered(result):
    return result["settled"] is not None


def describe(task, result, error):
    if result is None:
        return f"| {task[3]:+.4f} | {task[4]:g} | - | failed with every setting, the last {error} | - | - | - |"
    if result["settled"] is not None:
        state = f"recovered, settled at {result['settled']:.3f} s"
    elif result["latched"]:
        state = f"latched low (out below {1e3 * LATCHED:g} mV over the last {LATCH_SPAN:g} s kept)"
    else:
        state = "not settled"
    if result["runaway"]:
        state += f"; fg passed {RUNAWAY:g} V at {result['end']:.3f} s"
    if result["stop"] is not None:
        state += f"; the solver stopped at {result['stop']:.3f} s of {result['planned']:g} s (timestep too small)"
    return (f"| {task[3]:+.4f} | {task[4]:g} | {result['ramp']:g} s, {1e3 * result['tmax']:g} ms | "
            f"{state} | {result['out']:.4f} | {result['fg']:.3f} | {result['end']:.3f} |")


def main():
    jobs = []
    starts = {}
    for kit_name in ("sky130", "sg13g2"):
        kit = kits.get_kit(kit_name)
        sized = design.load(ROOT / "designs" / kit_name / "autozero_amp.toml")
        for corner in limits.corners(ROOT, kit):
            if corner["name"] not in CORNERS:
                continue
            folder = ROOT / "build" / "studies" / "startup" / kit_name / corner["name"] / "down"
            try:
                start = power_down(kit, sized, corner, folder)
            except ngspice.SimulationError as error:
                starts[kit_name, corner["name"]] = str(error).splitlines()[-1][:160]
                continue
            starts[kit_name, corner["name"]] = (corner, start)
            jobs += [(kit_name, corner, f"offset{offset:+.3f}", offset, 0.0, start) for offset in OFFSETS]
            jobs += [(kit_name, corner, f"delay{delay:g}", 0.0, delay, start) for delay in DELAYS]
    with ProcessPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(power_up, jobs))
        # each edge: between the largest grid offset (or delay) that recovered
        # and the next one up, halved EDGE_STEPS times
        for step in range(EDGE_STEPS):
            more = []
            for key, value in starts.items():
                if isinstance(value, str):
                    continue
                corner, start = value
                for kind, column in (("offset", 3), ("delay", 4)):
                    # a run that failed with every setting tells neither way
                    mine = sorted((task[column], recovered(result)) for task, result, _ in results
                                  if result is not None
                                  and task[0] == key[0] and task[1]["name"] == key[1]
                                  and (task[3] != 0.0 if kind == "offset" else task[4] != 0.0)
                                  and (kind == "delay" or task[3] > 0))
                    good = [x for x, ok in mine if ok]
                    bad = [x for x, ok in mine if not ok and (not good or x > max(good))]
                    if not good or not bad:
                        continue
                    middle = round((max(good) + min(bad)) / 2, 6)
                    if kind == "offset":
                        more.append((key[0], corner, f"offset{middle:+.4f}", middle, 0.0, start))
                    else:
                        more.append((key[0], corner, f"delay{middle:g}", 0.0, middle, start))
            results += list(pool.map(power_up, more))

    lines = ["Power-up on the schematic, written by studies/startup/startup.py; SG13G2 runs with",
             "cap_cmim_plain (studies/step/standin.py). Each corner's power-down run, which gives fg unpowered",
             "with the equilibrium charge, caps the tunnelling exponent 2 V above Vfg0 (see the script).",
             "Offsets are from that unpowered fg. The supply ramps at 1 ms",
             f"over {1e3 * RAMP:g} ms, the bias after the delay over the ramp given. Settled: the time after",
             f"which out stays within {1e3 * SETTLED:g} mV of its equilibrium, measured from the start of the run.",
             f"Each run follows {AFTER:g} s after the bias arrives, with the largest time step given, and is kept",
             f"up to where fg passes {RUNAWAY:g} V: once out is latched low the written tunnelling term, which",
             "rises with V(fg), runs fg away. Latched low: not settled, and out below",
             f"{1e3 * LATCHED:g} mV over the last {LATCH_SPAN:g} s kept. The offsets and delays between the grid's steps are",
             f"halvings ({EDGE_STEPS} each) of the gap between the last recovery and the first miss.", ""]
    for kit_name in ("sky130", "sg13g2"):
        for name in CORNERS:
            value = starts[kit_name, name]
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
    Path(__file__).with_name("startup.results.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()

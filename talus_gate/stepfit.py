# ---------------------------------------------------------------------------
# stepfit.py : step bench relaxation fitted against equation (11)
# ---------------------------------------------------------------------------
# Only the standard library and talus_gate.model may be imported, because the
# step bench runs this file under a bare python3.

import bisect
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from talus_gate import model

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

LOG_NAMES = (
    "step_vinj_v",
    "step_itun_q_a",
    "step_c1_f",
    "step_c2_drawn_f",
    "step_itun0_a",
    "gain_db",
    "step_up_s",
    "step_down_s",
    "step_end_s",
    "step_settle_s",
)
COLUMNS = ("time", "v(out)", "v(in)")

SETTLED_SHARE = 0.01     # of the interval before an edge, twice back, averaged for equilibrium
WINDOW_TAUS   = 3.0      # fit window length in units of tau_model
FIT_FLOOR     = 0.05     # of |J|, below which a sample leaves the fit
MIN_SAMPLES   = 10

FIGURES = (
    "tau_s", "tau_up_s", "tau_down_s", "tau_model_s", "tau_drawn_s", "tau_error_pct",
    "step_error_pct", "step_error_up_pct", "step_error_down_pct", "vout_min_v", "vout_max_v",
)


class StepFitError(ValueError):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise StepFitError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise StepFitError(f"{where}: {text} is not finite")
    return value


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def read_log(path):
    """The bench's figures from ngspice's output. A name printed more than
    once takes its last value."""
    path = Path(path)
    if not path.is_file():
        raise StepFitError(f"{path} does not exist")
    pattern = re.compile(r"^\s*(" + "|".join(LOG_NAMES) + r")\s*=\s*(\S+)")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            found[match.group(1)] = match.group(2)

    missing = [name for name in LOG_NAMES if name not in found]
    if missing:
        raise StepFitError(f"{path.name}: no value of {', '.join(missing)}")
    return {name: number(text, f"{path.name}: {name}") for name, text in found.items()}


def read_waveform(path):
    """Time and v(out) from a wrdata file with one time column and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise StepFitError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise StepFitError(f"{path.name} is empty")

    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise StepFitError(f"{path.name}: no column {', '.join(missing)}")
    time_column, out_column = header.index("time"), header.index("v(out)")

    times, vout = [], []
    for index, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        where = f"{path.name} line {index}"
        if len(words) != len(header):
            raise StepFitError(f"{where}: {len(words)} fields, not {len(header)}")
        values = [number(word, where) for word in words]
        if times and values[time_column] < times[-1]:
            raise StepFitError(f"{where}: time runs backwards")
        times.append(values[time_column])
        vout.append(values[out_column])

    if len(times) < 2:
        raise StepFitError(f"{path.name} holds fewer than two time points")
    return times, vout


# ---------------------------------------------------------------------------
# Waveform measures
# ---------------------------------------------------------------------------

def interpolate(times, values, t):
    if not times[0] <= t <= times[-1]:
        raise StepFitError(f"t = {t:g} s lies outside the waveform")
    index = bisect.bisect_left(times, t)
    if times[index] == t:
        return values[index]
    before, after = times[index - 1], times[index]
    share = (t - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def equilibrium(times, values, start, edge):
    """Time average of the output, taken as straight lines between samples, over
    a settled stretch just before an edge. The solver's steps are long there, so
    the stretch may hold no sample of its own, and it stops short of the edge,
    whose own sample may already carry the jump."""
    width = SETTLED_SHARE * (edge - start)
    begin, end = edge - 2 * width, edge - width
    knots = [(begin, interpolate(times, values, begin))]
    knots += [(time, value) for time, value in zip(times, values) if begin < time < end]
    knots.append((end, interpolate(times, values, end)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(knots, knots[1:]))
    return area / (end - begin)


def fit_tau(times, departures, t0, jump, vinj):
    """Least-squares tau of ln|exp(d/Vinj) - 1| against time, over the samples
    that stay at least FIT_FLOOR of the jump away from equilibrium."""
    points = []
    for time, departure in zip(times, departures):
        if abs(departure) < FIT_FLOOR * abs(jump):
            continue
        y = math.expm1(departure / vinj)
        if (y > 0) != (jump > 0):
            raise StepFitError(f"the output crosses its equilibrium at t = {time:g} s")
        points.append((time - t0, math.log(abs(y))))
    if len(points) < MIN_SAMPLES:
        raise StepFitError(f"{len(points)} samples to fit after t = {t0:g} s, fewer than {MIN_SAMPLES}")

    mean_x = sum(x for x, _ in points) / len(points)
    mean_z = sum(z for _, z in points) / len(points)
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxz = sum((x - mean_x) * (z - mean_z) for x, z in points)
    if sxx <= 0 or sxz >= 0:
        raise StepFitError(f"the output does not relax after t = {t0:g} s")
    return -sxx / sxz


def step_error_pct(times, departures, t0, jump, vinj, time_constant):
    """Largest distance from equation (11) at the given tau, in percent of the jump."""
    worst = max(abs(departure - model.step_response(time - t0, jump, vinj, time_constant))
                for time, departure in zip(times, departures))
    return 100 * worst / abs(jump)


# ---------------------------------------------------------------------------
# One direction
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Relaxation:
    tau: float
    tau_error_pct: float
    step_error_pct: float


def relaxation(times, vout, start, edge, following, settle, vinj, tau_model):
    """Fit of the output's return to equilibrium after the edge, which must
    finish before the following edge."""
    rest = equilibrium(times, vout, start, edge)
    t0 = edge + settle
    jump = interpolate(times, vout, t0) - rest
    if jump == 0:
        raise StepFitError(f"the output does not move at the edge at {edge:g} s")

    end = t0 + WINDOW_TAUS * tau_model
    if end >= following:
        raise StepFitError(f"the window from {t0:g} s to {end:g} s runs past {following:g} s")
    if end > times[-1]:
        raise StepFitError(f"the waveform ends at {times[-1]:g} s, before the window ends at {end:g} s")

    window = [(time, value - rest) for time, value in zip(times, vout) if t0 <= time <= end]
    window_times = [time for time, _ in window]
    departures = [departure for _, departure in window]
    tau = fit_tau(window_times, departures, t0, jump, vinj)
    return Relaxation(
        tau=tau,
        tau_error_pct=100 * abs(tau - tau_model) / tau_model,
        step_error_pct=step_error_pct(window_times, departures, t0, jump, vinj, tau_model),
    )


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    log = read_log(folder / "run.log")
    times, vout = read_waveform(folder / "step.dat")

    for name in LOG_NAMES:
        if name != "gain_db" and log[name] <= 0:
            raise StepFitError(f"run.log: {name} = {log[name]:g} is not positive")
    up, down, end = log["step_up_s"], log["step_down_s"], log["step_end_s"]
    if not times[0] < up < down < end:
        raise StepFitError(f"edges at {up:g} s and {down:g} s do not fall in order "
                           f"between {times[0]:g} s and the end at {end:g} s")

    vinj, settle = log["step_vinj_v"], log["step_settle_s"]
    gain = 10 ** (log["gain_db"] / 20)
    tau_model = model.tau_model(log["step_c1_f"], gain, vinj, log["step_itun_q_a"])
    tau_drawn = model.tau(log["step_c2_drawn_f"], vinj, log["step_itun0_a"])

    rise = relaxation(times, vout, times[0], up, down, settle, vinj, tau_model)
    fall = relaxation(times, vout, up, down, end, settle, vinj, tau_model)
    worse = fall if fall.tau_error_pct > rise.tau_error_pct else rise

    return {
        "tau_s":               worse.tau,
        "tau_up_s":            rise.tau,
        "tau_down_s":          fall.tau,
        "tau_model_s":         tau_model,
        "tau_drawn_s":         tau_drawn,
        "tau_error_pct":       worse.tau_error_pct,
        "step_error_pct":      max(rise.step_error_pct, fall.step_error_pct),
        "step_error_up_pct":   rise.step_error_pct,
        "step_error_down_pct": fall.step_error_pct,
        "vout_min_v":          min(vout),
        "vout_max_v":          max(vout),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")

    # Every figure is worked out before any is printed, so that a run which
    # fails part way prints none.
    try:
        if len(argv) > 1:
            raise StepFitError("takes one run folder")
        if not folder:
            raise StepFitError("no run folder given and SIGNOFF_DIR is not set")
        results = figures(folder)
    except (ValueError, ArithmeticError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {results[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

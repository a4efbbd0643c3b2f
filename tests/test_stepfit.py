# ---------------------------------------------------------------------------
# test_stepfit.py : step bench fit on made-up relaxations
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from talus_gate import model, stepfit

VINJ, TAU, REST, JUMP = 0.25, 0.5, 0.6, 0.1
UP, DOWN, END, SETTLE = 1.0, 11.0, 21.0, 0.01
PEAK, WIDTH = 0.5, 0.1

LOG = {
    "step_vinj_v":     0.25,
    "step_itun_q_a":   50e-15,
    "step_c1_f":       1e-12,
    "step_c2_drawn_f": 0.1e-12,
    "step_itun0_a":    50e-15,
    "gain_db":         20.0,
    "step_up_s":       UP,
    "step_down_s":     DOWN,
    "step_end_s":      END,
    "step_settle_s":   SETTLE,
}


def uneven_times(start, end):
    times, t, steps = [], start, (0.003, 0.011, 0.007)
    while t <= end:
        times.append(t)
        t += steps[len(times) % 3]
    return times


# ---------------------------------------------------------------------------
# Made-up run folders
# ---------------------------------------------------------------------------
# Each relaxation follows (11) from its edge. A bump of height bump * |J| and
# half-width WIDTH is added PEAK after t0, where it is sampled exactly.

def departure(t, jump, tau, bump):
    settled = abs(model.step_response(SETTLE, jump, VINJ, tau))
    shape = max(0.0, 1 - abs(t - SETTLE - PEAK) / WIDTH)
    return model.step_response(t, jump, VINJ, tau) + bump * settled * shape


def output(t, tau_up, tau_down, bump_up, bump_down):
    if t < UP:
        return REST, 0.0
    if t < DOWN:
        return REST + departure(t - UP, -JUMP, tau_up, bump_up), 0.01
    return REST + departure(t - DOWN, JUMP, tau_down, bump_down), 0.0


def write_run(folder, tau_up=TAU, tau_down=TAU, bump_up=0.0, bump_down=0.0, **log):
    marks = [edge + offset for edge in (UP, DOWN) for offset in (0.0, SETTLE, SETTLE + PEAK)]
    rows = ["time v(out) v(in)"]
    for t in sorted(set(uneven_times(0.0, END) + marks)):
        vout, vin = output(t, tau_up, tau_down, bump_up, bump_down)
        rows.append(f"{t:.12e} {vout:.12e} {vin:.12e}")
    (folder / "step.dat").write_text("\n".join(rows) + "\n")

    # A first, wrong value of each name checks that the last one is taken.
    values = dict(LOG, **log)
    lines = [f"{name}=1" for name in values] + ["Note: transient done"]
    lines += [f"{name}  =   {value:.6e}" for name, value in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def figures(folder, capsys):
    assert stepfit.main([str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ---------------------------------------------------------------------------
# Fit against equation (11)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("jump", [-JUMP, JUMP])
def test_fit_recovers_tau(jump):
    times = uneven_times(0.0, 3 * TAU)
    departures = [model.step_response(t, jump, VINJ, TAU) for t in times]
    assert stepfit.fit_tau(times, departures, 0.0, jump, VINJ) == pytest.approx(TAU, rel=1e-3)


def test_run_matches_equation_11(tmp_path, capsys):
    result = figures(write_run(tmp_path), capsys)
    assert result["tau_up_s"] == pytest.approx(TAU, rel=1e-3)
    assert result["tau_down_s"] == pytest.approx(TAU, rel=1e-3)
    assert result["step_error_pct"] < 0.1
    assert result["vout_min_v"] == pytest.approx(REST - JUMP, abs=1e-3)
    assert result["vout_max_v"] == pytest.approx(REST + JUMP, abs=1e-3)


def test_hand_calculation(tmp_path, capsys):
    # C1/|Av| = 0.1 pF and 0.1 pF * 0.25 V / 50 fA = 0.5 s
    result = figures(write_run(tmp_path), capsys)
    assert result["tau_model_s"] == pytest.approx(0.5, rel=1e-6)
    assert result["tau_drawn_s"] == pytest.approx(0.5, rel=1e-6)


# ---------------------------------------------------------------------------
# Figures either side of their limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [1.101, 1.099])
def test_tau_error_either_side_of_10(tmp_path, capsys, factor):
    result = figures(write_run(tmp_path, tau_up=TAU * factor, tau_down=TAU * factor), capsys)
    assert result["tau_error_pct"] == pytest.approx(100 * (factor - 1), abs=0.01)
    assert (result["tau_error_pct"] > 10) == (factor > 1.1)


@pytest.mark.parametrize("bump", [0.0505, 0.0495])
def test_step_error_either_side_of_5(tmp_path, capsys, bump):
    result = figures(write_run(tmp_path, bump_up=bump, bump_down=bump), capsys)
    assert result["step_error_pct"] == pytest.approx(100 * bump, abs=0.01)
    assert (result["step_error_pct"] > 5) == (bump > 0.05)


# ---------------------------------------------------------------------------
# The worse direction is printed
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("up, down", [(1.06, 1.02), (1.02, 1.06)])
def test_worse_tau_is_printed(tmp_path, capsys, up, down):
    result = figures(write_run(tmp_path, tau_up=TAU * up, tau_down=TAU * down), capsys)
    worse = "tau_up_s" if up > down else "tau_down_s"
    assert result["tau_error_pct"] == pytest.approx(100 * (max(up, down) - 1), abs=0.01)
    assert result["tau_s"] == result[worse] == pytest.approx(TAU * max(up, down), rel=1e-4)


@pytest.mark.parametrize("up, down", [(0.03, 0.01), (0.01, 0.03)])
def test_worse_step_error_is_printed(tmp_path, capsys, up, down):
    result = figures(write_run(tmp_path, bump_up=up, bump_down=down), capsys)
    assert result["step_error_up_pct"] == pytest.approx(100 * up, abs=0.01)
    assert result["step_error_down_pct"] == pytest.approx(100 * down, abs=0.01)
    assert result["step_error_pct"] == max(result["step_error_up_pct"], result["step_error_down_pct"])


# ---------------------------------------------------------------------------
# Runs that print no figure
# ---------------------------------------------------------------------------

def garble(folder):
    path = folder / "step.dat"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].split()[0] + " settled 0.0"
    path.write_text("\n".join(lines) + "\n")


def drop_itun0(folder):
    path = folder / "run.log"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("step_itun0_a")]
    path.write_text("\n".join(lines) + "\n")


# With C1 at 7 pF, tau_model is 3.5 s and the up window ends at 11.51 s.
@pytest.mark.parametrize("log, breakage", [
    ({}, lambda folder: (folder / "step.dat").unlink()),
    ({}, lambda folder: (folder / "run.log").unlink()),
    ({}, garble),
    ({}, drop_itun0),
    ({"step_c1_f": 7e-12}, lambda folder: None),
], ids=["no_waveform", "no_log", "garbled_line", "missing_value", "window_past_edge"])
def test_failures_print_no_figure(tmp_path, capsys, log, breakage):
    breakage(write_run(tmp_path, **log))
    assert stepfit.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ") and len(captured.err.splitlines()) == 1


def test_runs_without_site_packages(tmp_path, root):
    # -S leaves site-packages off the path, as on a bare python3.
    environment = dict(os.environ, SIGNOFF_DIR=str(write_run(tmp_path)))
    run = subprocess.run([sys.executable, "-S", "-m", "talus_gate.stepfit"], cwd=root, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == list(stepfit.FIGURES)

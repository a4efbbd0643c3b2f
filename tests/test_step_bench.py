# ---------------------------------------------------------------------------
# test_step_bench.py : step bench deck and a schematic run
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from talus_gate import benches, design, kits, model


@pytest.fixture(scope="module")
def sky130_design(root):
    return design.load(root / "designs/sky130/autozero_amp.toml")


def test_window_from_the_drawn_c2(sky130_design):
    sky130 = kits.get_kit("sky130")
    params = model.Parameters.from_design(sky130_design)
    window = benches.step_window(sky130_design, sky130, params)

    # two units of 4.7 um: 2.0 fF/um2 * 4.7^2 + 0.19 fF/um * 18.8 = 47.752 fF each,
    # tau = 95.504 fF * 0.25 V / 50 fA = 0.47752 s, held six times
    assert window["c2"] == pytest.approx(95.504e-15, rel=1e-6)
    assert window["down"] - window["up"] == pytest.approx(6 * 0.47752, abs=1e-4)
    assert window["end"] - window["down"] == pytest.approx(6 * 0.47752, abs=1e-4)


def test_charge_pulses_carry_the_set_charge(sky130_design):
    window = benches.step_window(sky130_design, kits.get_kit("sky130"), model.Parameters.from_design(sky130_design))
    numbers = [float(word) for word in window["charge_pwl"].split()]
    knots = list(zip(numbers[::2], numbers[1::2]))
    areas = [(t2 - t1) * (i1 + i2) / 2 for (t1, i1), (t2, i2) in zip(knots, knots[1:])]
    on = sum(area for area, (t, _) in zip(areas, knots) if t < window["charge_off"])
    off = sum(area for area, (t, _) in zip(areas, knots) if t >= window["charge_off"])
    assert on == pytest.approx(5e-16, rel=1e-9)
    assert off == pytest.approx(-5e-16, rel=1e-9)
    assert knots[-1][0] < window["up"]


def test_schematic_run_against_the_model(root, sky130_design, tmp_path):
    sky130 = kits.get_kit("sky130")
    figures = benches.simulate(root, sky130_design, sky130, tmp_path, corner="tt", temp=27.0, vdd=1.8, bench="step")

    # C2eff = C2 + (C1 + C2 + Cfg)/A from the charge pulse, a few % above the drawn 95.5 fF
    assert 95.5e-15 < figures["step_c2_eff_f"] < 100e-15
    assert figures["gain_db"] == pytest.approx(20.24, abs=0.05)

    result = subprocess.run([sys.executable, "-m", "talus_gate.stepfit", str(tmp_path)], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    fitted = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(fitted["tau_error_pct"]) < 3
    assert float(fitted["step_error_pct"]) < 1

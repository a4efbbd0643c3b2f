# ---------------------------------------------------------------------------
# test_kits_sizing.py : per-kit sizing rules, open runs and pending rows
# ---------------------------------------------------------------------------

import pytest

from talus_gate import kits, limits, sizing, spec as specification
from talus_gate.kits import Kit


def test_rules_for_an_unknown_kit_fail():
    nokit = Kit(**{**kits.KITS["sky130"].__dict__, "name": "nokit"})
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.rules_for(nokit)


def test_open_runs_are_runs_of_the_loop(root):
    wanted = specification.load(root / "specs" / "autozero_amp.toml")
    for name, rules in sizing.RULES.items():
        kit = kits.get_kit(name)
        runs = {run.name for run in sizing.plan_runs(limits.corners(root, kit), wanted.bias_range())}
        assert set(rules.open_runs) <= runs


def test_every_open_run_has_a_pending_row(root):
    text = (root / "signoff" / "pending").read_text()
    for name, rules in sizing.RULES.items():
        for run in rules.open_runs:
            corner, _, bias = run.partition(" bias ")
            rows = [line for line in text.splitlines() if line.startswith(f"autozero_{name}:")]
            assert any(corner in line and f"bias_scale={bias}" in line for line in rows), run


def test_sky130_keeps_every_run():
    assert sizing.RULES["sky130"].open_runs == ()


def test_pending_key():
    assert sizing.pending_key(kits.KITS["sg13g2"], "swing_up_mv") == "sizing:specification:sg13g2_swing_up_mv"


# ---------------------------------------------------------------------------
# Pending list reader
# ---------------------------------------------------------------------------

def test_pending_keys(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("a:spec:x   not met yet: 1 mV\n\nb:*   not built yet\n")
    assert limits.pending_keys(tmp_path) == ["a:spec:x", "b:*"]


def test_pending_key_without_reason_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("a:spec:x   not met yet\nb:spec:y\n")
    with pytest.raises(limits.LimitsError, match="line 2"):
        limits.pending_keys(tmp_path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(limits.LimitsError, match="does not exist"):
        limits.pending_keys(tmp_path)


def test_the_project_pending_list_reads(root):
    keys = limits.pending_keys(root)
    assert "sizing:specification:sg13g2_swing_up_mv" in keys
    assert "sizing:specification" not in keys

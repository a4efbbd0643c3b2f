# ---------------------------------------------------------------------------
# test_gmid.py : gm/Id tables, their files, cache and a second simulation
# ---------------------------------------------------------------------------

import math
import os
import shutil

import pytest

from talus_gate import gmid, ngspice

NFET = gmid.Device("nfet", 2, 8)
PFET = gmid.Device("pfet", 8, 3)
TYPICAL = gmid.Condition("tt", 27, 0.4)
STEP = 1e-3    # V, finite difference


@pytest.fixture(scope="module")
def made(tmp_path_factory, sky130):
    root = tmp_path_factory.mktemp("gmid")
    return root, gmid.tables(root, sky130, [NFET, PFET], [TYPICAL])


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

# The cases are the first rows of the table that tables() made for nfet 2/8 at
# tt, 27 C, vds 0.4 V, with one defect each.
GARBLED = {
    "gmid_garbled.txt":      "garbled header",
    "gmid_columns.txt":      "3 columns instead of 4",
    "gmid_non_numeric.txt":  "non-numeric",
    "gmid_non_finite.txt":   "non-finite",
    "gmid_short.txt":        "9 rows, fewer than 10",
    "gmid_falling_vgs.txt":  "does not rise",
}


def test_ten_rows_are_read(root):
    table = gmid.read_table(root / "tests" / "cases" / "gmid_ten_rows.txt")
    assert (table.device, table.condition) == (NFET, TYPICAL)
    assert len(table.vgs) == 10 and table.vgs[-1] == pytest.approx(0.045)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_table_fails(root, case):
    with pytest.raises(gmid.GmidError, match=GARBLED[case]):
        gmid.read_table(root / "tests" / "cases" / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="cannot read"):
        gmid.read_table(tmp_path / "none.txt")


def test_at_current_outside_fails(made):
    table = made[1][NFET, TYPICAL]
    for current in (min(table.current) * 0.99, max(table.current) * 1.01):
        with pytest.raises(gmid.GmidError, match="outside the table"):
            table.at_current(current)


@pytest.mark.parametrize("order", [1, -1])
def test_slope_factor_takes_greatest_gm_id(order):
    gm = (2e-9, 5e-9, 1e-9)[::order]
    table = gmid.Table(NFET, TYPICAL, (0.0, 0.1, 0.2), (1e-10,) * 3, gm, (1e-12,) * 3)
    assert table.slope_factor() == pytest.approx(1 / (gmid.thermal_voltage(27) * 50))
    assert table.slope_factor(temp=127) == pytest.approx(table.slope_factor() * 300.15 / 400.15)


# ---------------------------------------------------------------------------
# Cache
# ---------------------------------------------------------------------------

def test_cache_is_reused_and_remade(tmp_path, sky130, monkeypatch):
    path = gmid.cache_path(tmp_path, sky130, NFET, TYPICAL)
    gmid.tables(tmp_path, sky130, [NFET], [TYPICAL])
    original = path.read_bytes()
    os.utime(path, ns=(1_000_000_000, 1_000_000_000))

    def no_run(*args, **kwargs):
        raise AssertionError("ngspice ran for a cached table")

    with monkeypatch.context() as patch:
        patch.setattr(ngspice, "run", no_run)
        gmid.tables(tmp_path, sky130, [NFET], [TYPICAL])
    assert path.stat().st_mtime_ns == 1_000_000_000

    path.write_bytes(original.replace(b" vds=0.4 ", b" vds=0.5 ", 1))
    os.utime(path, ns=(1_000_000_000, 1_000_000_000))
    gmid.tables(tmp_path, sky130, [NFET], [TYPICAL])
    assert path.stat().st_mtime_ns != 1_000_000_000
    assert path.read_bytes() == original


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

def drain_current(folder, kit, device, vgs, vds):
    """Drain current of one device at one operating point, biased as in a
    circuit (pFET source and bulk on the supply)."""
    model = kit.nfet if device.type == "nfet" else kit.pfet
    if device.type == "nfet":
        bias = [f"Vgate g 0 dc {vgs!r}", f"Vdrain d 0 dc {vds!r}", f"Xdut d g 0 0 {model} w={device.w}{kit.unit} l={device.l}{kit.unit}"]
    else:
        bias = [f"Vsupply s 0 dc {kit.vdd}", f"Vgate s g dc {vgs!r}", f"Vdrain s d dc {vds!r}",
                f"Xdut d g s s {model} w={device.w}{kit.unit} l={device.l}{kit.unit}"]
    deck = "\n".join([
        "* operating point for a finite difference",
        ngspice.model_lines(kit, "tt"),
        ".temp 27",
        ".option num_threads=1",
        *bias,
        ".control",
        "set numdgt=12",
        "op",
        "let drain = abs(i(Vdrain))",
        "print drain",
        ".endc",
        ".end",
    ]) + "\n"
    return ngspice.run(deck, folder, init=ngspice.init_lines(kit))["drain"]


@pytest.mark.parametrize("device, current", [(NFET, 100e-9), (PFET, 200e-9)])
def test_table_matches_finite_difference(made, sky130, tmp_path, device, current):
    point = made[1][device, TYPICAL].at_current(current)
    vds = TYPICAL.vds

    def at(name, vgs, vds):
        return drain_current(tmp_path / name, sky130, device, vgs, vds)

    gm = (at("gate_up", point.vgs + STEP, vds) - at("gate_down", point.vgs - STEP, vds)) / (2 * STEP)
    gds = (at("drain_up", point.vgs, vds + STEP) - at("drain_down", point.vgs, vds - STEP)) / (2 * STEP)
    assert point.gm == pytest.approx(gm, rel=0.02)
    assert point.gds == pytest.approx(gds, rel=0.02)


# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

def test_weak_inversion_gm_id(made):
    table = made[1][NFET, TYPICAL]
    thermal = gmid.thermal_voltage(27)

    # 1/(n UT) with n between 1.0 and 2.5
    weak = table.at_current(1e-9)
    assert 1 / (2.5 * thermal) < weak.gm_id < 1 / (1.0 * thermal)
    assert 1.0 < table.slope_factor() < 2.5

    # gm/Id falls with every decade from 1 nA to 10 uA
    ratios = [table.at_current(1e-9 * 10 ** decade).gm_id for decade in range(5)]
    assert all(low > high for low, high in zip(ratios, ratios[1:]))
    assert ratios[-1] < 0.5 * ratios[0]

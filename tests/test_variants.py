# ---------------------------------------------------------------------------
# test_variants.py : sized specification variants on the ac bench
# ---------------------------------------------------------------------------

import math
import shutil
from concurrent.futures import ProcessPoolExecutor

import pytest

from talus_gate import benches, design, digest, limits, spec as specification, variants

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
SIZED = variants.SIZED
MISSED = variants.MISSED
CORNERS = ("tt", "ss_cold", "ff_hot")
WORKERS = 2


def variant_spec(name):
    return specification.load(CASES / f"spec_{name}.toml")


# ---------------------------------------------------------------------------
# Rows held on the bench
# ---------------------------------------------------------------------------

def held_rows(root, kit, wanted):
    """Figure, least and greatest value of each row, from the variant and the limits files."""
    project = {row["name"]: row for row in limits.project_rows(root, kit)}
    return [
        ("gain_db", *wanted.gain_window()),
        ("corner_hz", None, wanted.row("corner_hz").max),
        ("psrr_10k_db", wanted.row("psrr_10k_db").min, None),
        ("isupply_ua", None, wanted.row("supply_current_ua").max),
        ("hold_pct", None, limits.row(root, kit, "hold_pct")["max"]),
        ("swing_up_mv", project["swing_up_mv"]["min"], None),
        ("swing_down_mv", project["swing_down_mv"]["min"], None),
    ]


def shortfalls(figures, rows):
    found = []
    for figure, low, high in rows:
        if figure not in figures:
            found.append(f"{figure}: not printed")
            continue
        value = figures[figure]

        # written as negations so that a NaN fails both
        if low is not None and not value >= low:
            found.append(f"{figure}: {value:.4g} below {low:g}")
        if high is not None and not value <= high:
            found.append(f"{figure}: {value:.4g} above {high:g}")
    return found


ROWS = [("gain_db", 13.5, 14.5), ("corner_hz", None, 0.1), ("swing_up_mv", 100, None)]


@pytest.mark.parametrize("figure, value", [
    ("gain_db", 13.49), ("gain_db", 14.51), ("corner_hz", 0.101), ("swing_up_mv", 99.9),
])
def test_value_just_past_a_limit_is_short(figure, value):
    figures = {"gain_db": 14.0, "corner_hz": 0.05, "swing_up_mv": 150.0, figure: value}
    found = shortfalls(figures, ROWS)
    assert len(found) == 1 and found[0].startswith(f"{figure}: ")


def test_values_at_the_limits_hold():
    assert shortfalls({"gain_db": 13.5, "corner_hz": 0.1, "swing_up_mv": 100.0}, ROWS) == []
    assert shortfalls({"gain_db": 14.5, "corner_hz": 0.0, "swing_up_mv": 100.0}, ROWS) == []


def test_missing_or_nan_figure_is_short():
    assert shortfalls({"gain_db": 14.0, "corner_hz": 0.05}, ROWS) == ["swing_up_mv: not printed"]
    found = shortfalls({"gain_db": math.nan, "corner_hz": 0.05, "swing_up_mv": 150.0}, ROWS)
    assert len(found) == 2 and all(line.startswith("gain_db: nan") for line in found)


def test_rows_come_from_the_variant(sky130):
    def bounds(name):
        return {figure: (low, high) for figure, low, high in held_rows(ROOT, sky130, variant_spec(name))}

    assert bounds("gain_14db")["gain_db"] == (13.5, 14.5)
    assert bounds("gain_26db")["gain_db"] == (25.5, 26.5)
    assert bounds("corner_0hz1")["corner_hz"] == (None, 0.1)
    assert bounds("corner_0hz1")["gain_db"] == (19.5, 20.5)


# ---------------------------------------------------------------------------
# Sized variants at the locked corners
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def benched(tmp_path_factory, sky130):
    corners = {corner["name"]: corner for corner in limits.corners(ROOT, sky130)}
    jobs = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        for name in SIZED:
            sized = design.load(CASES / f"sized_{name}.toml")
            window = variant_spec(name).gain_window()
            for corner in CORNERS:
                found = corners[corner]
                folder = tmp_path_factory.mktemp(f"{name}_{corner}")
                jobs[name, corner] = pool.submit(
                    benches.simulate, ROOT, sized, sky130, folder, corner=found["process"],
                    temp=found["temp"], vdd=found["vdd"], bias_scale=found["bias_scale"], gain_window=window)

        # a failed run is raised by its own test, not by the fixture
        return {key: job.exception() or job.result() for key, job in jobs.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", SIZED)
def test_sized_variant_holds_its_rows(benched, sky130, name, corner):
    figures = benched[name, corner]
    if isinstance(figures, Exception):
        raise figures
    assert shortfalls(figures, held_rows(ROOT, sky130, variant_spec(name))) == []


@pytest.mark.parametrize("name", SIZED)
def test_design_banner_names_its_case(name):
    banner = (CASES / f"sized_{name}.toml").read_text().split("\n\n", 1)[0].splitlines()
    source = f"# Generated by talus-gate size from tests/cases/spec_{name}.toml; "
    generated = [line for line in banner if line.startswith("# Generated by")]
    assert len(generated) == 1 and generated[0].startswith(source)
    report = (CASES / f"sized_{name}.sizing.md").read_text()
    assert f"Generated by talus-gate size from tests/cases/spec_{name}.toml together with sized_{name}.toml;" in report


# ---------------------------------------------------------------------------
# Records of the variants
# ---------------------------------------------------------------------------
# python -m talus_gate.variants sizes every variant with the tool and writes
# the digest of every file that a sizing reads. The sizing is deterministic,
# so a record made from the present files is what a fresh sizing gives, and
# any change to those files fails here until the records are made again.

def test_records_come_from_the_present_tool(root):
    recorded = (root / variants.RECORD).read_text().strip()
    assert digest.digest(root, variants.specs()) == recorded, "run make variants"


def test_digest_follows_every_file_it_reads(project_copy):
    shutil.copytree(ROOT / "tests" / "cases", project_copy / "tests" / "cases")
    before = digest.digest(project_copy, variants.specs())
    assert digest.digest(project_copy, variants.specs()) == before
    for name in ("templates/swing.ctl.j2", "talus_gate/sizing.py", "signoff/autozero_sky130.limits.toml",
                 "tests/cases/spec_gain_14db.toml"):
        path = project_copy / name
        text = path.read_text()
        path.write_text(text + "\n")
        assert digest.digest(project_copy, variants.specs()) != before, name
        path.write_text(text)
    assert digest.digest(project_copy, variants.specs()) == before


def test_digest_of_a_missing_specification_fails(root):
    with pytest.raises(digest.DigestError, match="no specification"):
        digest.digest(root, ["tests/cases/spec_none.toml"])


def test_digest_of_a_tree_without_the_package_fails(tmp_path):
    (tmp_path / "spec.toml").write_text("")
    with pytest.raises(digest.DigestError, match="no package"):
        digest.digest(tmp_path, ["spec.toml"])


def miss_record(name):
    return (CASES / f"sized_{name}.miss.txt").read_text()


# The strict xfail of a miss would also take a crash for the expected
# failure, so this test holds the recorded run to a clean ending.
@pytest.mark.parametrize("name", MISSED)
def test_size_run_ends_with_the_tools_own_message(name):
    text = miss_record(name)
    lines = text.strip().splitlines()
    assert not [line for line in lines if line.startswith("Traceback")]
    assert variants.recorded_status(text) in (1, 2)
    assert lines[-1].startswith("talus-gate: ")


@pytest.mark.parametrize("text", ["# no status here\n", "# command below, which exited with status x after\n"])
def test_record_without_a_status_fails(text):
    with pytest.raises(ValueError):
        variants.recorded_status(text)


@pytest.mark.miss("sizing:specification:variant_gain_26db")
def test_gain_26db_sizes():
    assert variants.recorded_status(miss_record("gain_26db")) == 0


@pytest.mark.miss("sizing:specification:variant_corner_0hz1")
def test_corner_0hz1_sizes():
    assert variants.recorded_status(miss_record("corner_0hz1")) == 0

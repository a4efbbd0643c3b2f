# ---------------------------------------------------------------------------
# test_datasheet.py : datasheet tables against the design and the bench
# ---------------------------------------------------------------------------

import re

import pytest

from talus_gate import design

TYPES = {"pfet", "nfet"}


def table_rows(text, heading):
    """Rows of the first list-table after a heading, each a list of cells."""
    section = text[text.index(heading):]
    table = section[section.index(".. list-table::"):]
    rows, row = [], None
    for line in table.splitlines()[1:]:
        if line.startswith("   * - "):
            row = [line[7:].strip()]
            rows.append(row)
        elif line.startswith("     - "):
            row.append(line[7:].strip())
        elif line.startswith("       ") and row:
            row[-1] += " " + line.strip()
        elif line and not line.startswith("   :") and rows:
            break
    return rows[1:]


@pytest.fixture(scope="module")
def datasheet(root):
    return (root / "doc" / "autozero_amp.rst").read_text()


def test_device_table_is_the_design_file(datasheet, root):
    sized = design.load(root / "designs" / "sky130" / "autozero_amp.toml")
    rows = {row[0]: row for row in table_rows(datasheet, "3. Devices")}
    assert sorted(rows) == sorted(design.DEVICES)
    for name, table in sized["device"].items():
        _, _, kind, w, l, count = rows[name]
        assert (kind, float(w), float(l), int(count)) == (table["type"], table["w"], table["l"], table["count"])


@pytest.mark.parametrize("bench, heading", [
    ("ac", "The ac bench prints the figures below"),
    ("swing", "The swing bench prints the figures below"),
])
def test_figure_table_names_every_printed_figure(datasheet, root, bench, heading):
    # echoed figures, and the measures of the gain curve from in
    deck = (root / "benches" / "sky130" / f"{bench}.spice").read_text()
    printed = set(re.findall(r'^ *echo "(\w+) = ', deck, re.MULTILINE))
    printed.update(re.findall(r"^meas ac (\w+) (?:when vdb\(out\)|find vdb\(out\) at=100$)", deck, re.MULTILINE))
    listed = set()
    for row in table_rows(datasheet, heading):
        listed.update(name.strip() for name in row[0].split(","))
    assert printed - {"vfg_v", "vsg_q_v", "vout_pass1_v"} == listed


def test_table_reader_fails_on_a_missing_heading(datasheet):
    with pytest.raises(ValueError):
        table_rows(datasheet, "9. Nothing")

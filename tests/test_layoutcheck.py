import os
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from nascol.layoutcheck import LayoutCheckError, check

REPOSITORY = Path(__file__).resolve().parents[1]
MAGIC_CASE = REPOSITORY / "tests" / "cases" / "layoutcheck" / "magic_pair.tcl"

# TEST ARRAY GEOMETRY (nm)
PITCH = 500
GATE_LENGTH = 150
WIDTH = 1000
FIRST_X = 1000
ROW_Y = [1000, 5000]  # bottom of diff in each row
PAD_LEVEL = {"inp": 500, "inn": 1000, "vss": 1500}  # pad centre above the diff
TOP_METAL = {"inp": 1, "inn": 2, "vss": 3}  # li1 = 0, met1 = 1, ...
RING_INNER = (300, 300, 9000)  # left, bottom, top; the right side follows the longest row
RING_WIDTH = 300

# ABBA over BAAB with a dummy at each end, listed bottom row first
ARRAY = [
    ["vss", "inp", "inn", "inn", "inp", "vss"],
    ["vss", "inn", "inp", "inp", "inn", "vss"],
]

# two units of four fingers for each device, as the sized core draws them
TWO_UNITS = [
    ["vss"] + ["inp", "inn", "inn", "inp"] * 2 + ["vss"],
    ["vss"] + ["inn", "inp", "inp", "inn"] * 2 + ["vss"],
]

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
METAL = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20)]
CUT = [(67, 44), (68, 44), (69, 44), (70, 44)]


def square(x, y, half):
    return kdb.Box(x - half, y - half, x + half, y + half)


def build(path, rows=ARRAY, shift=None, width=None, extra=(), ring="closed", ring_net="vss",
          gap=5, labels=None, subcell_label=False, extra_label=None, second_top=False):
    """Write a test array to path.

    shift maps (row, slot) to an (x, y) offset in nm and width maps (row, slot)
    to a gate width in nm, grown downwards from the top of the row. extra lists (row, slot, net) fingers placed
    beyond the rows. ring is "closed", "tap_gap", "psdm_gap" or None.
    """
    shift = shift or {}
    width = width or {}
    labels = labels or {}
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fc_ota")

    def shapes(cell, spec):
        return cell.shapes(layout.layer(*spec))

    # Device cells
    device_cells = {}

    def device(net, finger_width):
        # A wider finger grows downwards so its gate contact stays on the bus.
        key = (net, finger_width)
        if key not in device_cells:
            cell = layout.create_cell(f"nfet_{net}_{finger_width}")
            bottom = WIDTH - finger_width
            level = WIDTH + PAD_LEVEL[net]
            shapes(cell, LAYER["diff"]).insert(kdb.Box(-PITCH // 2, bottom, PITCH // 2, WIDTH))
            shapes(cell, LAYER["nsdm"]).insert(
                kdb.Box(-PITCH // 2 - 125, bottom - 125, PITCH // 2 + 125, WIDTH + 125))
            shapes(cell, LAYER["poly"]).insert(
                kdb.Box(-GATE_LENGTH // 2, bottom - 150, GATE_LENGTH // 2, level))
            shapes(cell, LAYER["poly"]).insert(square(0, level, 150))
            if subcell_label:
                shapes(cell, (67, 5)).insert(kdb.Text("inn", kdb.Trans(0, level)))
            device_cells[key] = cell
        return device_cells[key]

    # Fingers and their gate stacks
    fingers = [(row, slot, net) for row, nets in enumerate(rows) for slot, net in enumerate(nets)]
    fingers += list(extra)
    bus_span = {}
    for row, slot, net in fingers:
        if net is None:
            continue
        dx, dy = shift.get((row, slot), (0, 0))
        finger_width = width.get((row, slot), WIDTH)
        x = FIRST_X + slot * PITCH + dx
        y = ROW_Y[row] + dy
        top.insert(kdb.CellInstArray(device(net, finger_width).cell_index(), kdb.Trans(x, y)))

        pad_y = y + WIDTH + PAD_LEVEL[net]
        shapes(top, LAYER["licon"]).insert(square(x, pad_y, 85))
        shapes(top, METAL[0]).insert(square(x, pad_y, 150))
        for level in range(TOP_METAL[net]):
            shapes(top, CUT[level]).insert(square(x, pad_y, 85))
            shapes(top, METAL[level + 1]).insert(square(x, pad_y, 150))
        low, high = bus_span.get((row, net), (x, x))
        bus_span[(row, net)] = (min(low, x), max(high, x))

    # Buses and labels
    for (row, net), (low, high) in bus_span.items():
        level_y = ROW_Y[row] + WIDTH + PAD_LEVEL[net]
        metal = METAL[TOP_METAL[net]]
        shapes(top, metal).insert(kdb.Box(low - 200, level_y - 150, high + 200, level_y + 150))
        text = labels.get(net, net)
        if text is not None and (net != "vss" or row == 0):
            datatype = 5 if row == 0 else 16
            shapes(top, (metal[0], datatype)).insert(kdb.Text(text, kdb.Trans(low - 150, level_y)))

    # vss of the upper row reaches the label through a met4 strap
    if (0, "vss") in bus_span and (1, "vss") in bus_span:
        strap_x = bus_span[(0, "vss")][0] - 100
        lower = ROW_Y[0] + WIDTH + PAD_LEVEL["vss"]
        upper = ROW_Y[1] + WIDTH + PAD_LEVEL["vss"]
        shapes(top, CUT[3]).insert(square(strap_x, lower, 85))
        shapes(top, CUT[3]).insert(square(strap_x, upper, 85))
        shapes(top, METAL[4]).insert(kdb.Box(strap_x - 100, lower - 150, strap_x + 100, upper + 150))

    if extra_label is not None:
        text, metal, x, y = extra_label
        shapes(top, (METAL[metal][0], 5)).insert(kdb.Text(text, kdb.Trans(x, y)))

    # Guard ring
    if ring is not None:
        left, bottom, top_edge = RING_INNER
        inner = kdb.Box(left, bottom, FIRST_X + (max(map(len, rows)) - 1) * PITCH + 700, top_edge)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        tap = kdb.Region(outer) - kdb.Region(inner)
        implant = kdb.Region(outer.enlarged(125, 125)) - kdb.Region(inner.enlarged(-125, -125))
        middle_y = (inner.bottom + inner.top) // 2
        opening = kdb.Region(kdb.Box(inner.right - 10, middle_y, outer.right + 200, middle_y + gap))
        if ring == "tap_gap":
            tap -= opening
        elif ring == "psdm_gap":
            implant -= opening
        shapes(top, LAYER["tap"]).insert(tap)
        shapes(top, LAYER["psdm"]).insert(implant)
        shapes(top, METAL[0]).insert(kdb.Region(outer) - kdb.Region(inner))
        side_x = inner.left - RING_WIDTH // 2
        for y in (inner.bottom + 1000, middle_y + 1000, inner.top - 1000):
            shapes(top, LAYER["licon"]).insert(square(side_x, y, 85))
        if ring_net is not None:
            shapes(top, (67, 5)).insert(kdb.Text(ring_net, kdb.Trans(side_x, middle_y)))

    if second_top:
        layout.create_cell("fc_ota_spare")

    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    def make(**options):
        return build(tmp_path / "fc_ota.gds", **options)
    return make


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "nascol.layoutcheck", *map(str, arguments)],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=120)


def without(row, slot, array=ARRAY):
    rows = [list(nets) for nets in array]
    rows[row][slot] = None
    return rows


# NOMINAL ARRAY
def test_nominal_array_passes(gds):
    report = check(gds())
    assert report.passed, [result.line() for result in report.checks]
    assert report.cell == "fc_ota"
    assert report.fingers == {"M1": 4, "M2": 4}
    assert report.dummies == 4
    assert len(report.rows) == 2
    assert [gate.net for gate in report.rows[0].gates] == ARRAY[0]
    assert [gate.net for gate in report.rows[1].gates] == ARRAY[1]
    assert report.ring_net == "vss"
    assert (report.ring_enclosed, report.ring_total) == (12, 12)
    assert report.dx == 0 and report.dy == 0


def test_cli_pass_prints_one_line_per_check(gds):
    result = run_cli(gds(), "--cell", "fc_ota")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines[1:]] == ["ring", "dummies", "centroid"]
    assert all(line.split()[1] == "pass" for line in lines[1:])


def test_subcell_labels_are_ignored(gds):
    # A label inside the device cells would short inp to inn if it were used.
    assert check(gds(subcell_label=True)).passed


# CENTROID
def test_centroid_known_offset(gds):
    # M1 (inp) sits at slots 1 and 4 of the bottom row and slots 2 and 3 of the
    # top row, so x = (1500 + 3000 + 2000 + 2500) / 4 = 2250 nm and y = 3500 nm.
    # Moving the bottom-row slot 1 finger right by 12 nm gives M1 x = 2253 nm.
    # M2 (inn) gets a 2000 nm wide finger at top-row slot 4, so it weighs twice
    # as much as the others. It spans y 4000 to 6000 nm, centre (3000, 5000) nm.
    #   M2 x = (2000 + 2500 + 1500 + 2 * 3000) / 5 = 12000 / 5 = 2400 nm
    #   M2 y = (1500 + 1500 + 5500 + 2 * 5000) / 5 = 18500 / 5 = 3700 nm
    #   dx = 2400 - 2253 = 147 nm, dy = 3700 - 3500 = 200 nm
    report = check(gds(shift={(0, 1): (12, 0)}, width={(1, 4): 2000}))
    assert report.centroids["M1"] == (Fraction(2253, 1000), Fraction(3500, 1000))
    assert report.centroids["M2"] == (Fraction(2400, 1000), Fraction(3700, 1000))
    assert report.dx == Fraction(147, 1000)
    assert report.dy == Fraction(200, 1000)
    assert report.offset == Fraction(200, 1000)
    assert len(report.rows) == 2
    assert not report.check_named("centroid").passed


def test_centroid_small_offset_is_reported_exactly(gds):
    # One of four M1 fingers moved by 12 nm moves the M1 centroid by 3 nm.
    report = check(gds(shift={(0, 1): (12, 0)}))
    assert report.dx == Fraction(3, 1000)
    assert report.dy == 0
    assert report.passed


# Moving one of four fingers by 4 s moves its device centroid by s.
@pytest.mark.parametrize("shift, dx, dy, passes", [
    ({(0, 1): (20, 0)}, 5, 0, True),       # x at the bound
    ({(0, 1): (40, 0)}, 10, 0, False),     # x one step over
    ({(1, 1): (0, 20)}, 0, 5, True),       # y at the bound
    ({(1, 1): (0, 40)}, 0, 10, False),     # y one step over
    ({(0, 1): (40, 0), (1, 1): (0, 8)}, 10, 2, False),
    ({(0, 1): (8, 0), (1, 1): (0, 40)}, 2, 10, False),
    ({(0, 1): (20, 0), (1, 1): (0, 8)}, 5, 2, True),
    ({(0, 1): (8, 0), (1, 1): (0, 20)}, 2, 5, True),
])
def test_centroid_bound(gds, shift, dx, dy, passes):
    report = check(gds(shift=shift))
    assert report.dx == Fraction(dx, 1000)
    assert report.dy == Fraction(dy, 1000)
    assert report.offset == Fraction(max(dx, dy), 1000)
    assert report.check_named("centroid").passed is passes
    assert report.passed is passes


def test_cli_centroid_failure_exits_nonzero(gds):
    result = run_cli(gds(shift={(0, 1): (40, 0)}))
    assert result.returncode == 1
    assert "centroid  FAIL" in result.stdout


# GUARD RING
@pytest.mark.parametrize("ring", ["tap_gap", "psdm_gap"])
def test_ring_with_one_gap_fails(gds, ring):
    report = check(gds(ring=ring, gap=5))
    result = report.check_named("ring")
    assert not result.passed
    assert "guard ring" in result.message
    assert report.ring_enclosed == 0
    assert not report.passed


def test_missing_ring_fails(gds):
    result = check(gds(ring=None)).check_named("ring")
    assert not result.passed
    assert "guard ring" in result.message


@pytest.mark.parametrize("ring_net, shown", [("vdd", "on vdd"), (None, "on unlabelled net $")])
def test_ring_on_other_net_fails(gds, ring_net, shown):
    report = check(gds(ring_net=ring_net))
    result = report.check_named("ring")
    assert not result.passed
    assert "guard ring" in result.message
    assert shown in result.message
    assert report.ring_net != "vss"


def test_dummy_outside_ring_fails(gds):
    # A third dummy in the bottom row, beyond the ring, leaves the row ends intact.
    report = check(gds(extra=[(0, 9, "vss")]))
    assert report.check_named("dummies").passed
    result = report.check_named("ring")
    assert not result.passed
    assert "guard ring" in result.message
    assert (report.ring_enclosed, report.ring_total) == (12, 13)


def test_cli_ring_failure(gds):
    result = run_cli(gds(ring="tap_gap"))
    assert result.returncode == 1
    assert "guard ring" in result.stdout


# DUMMIES
@pytest.mark.parametrize("row, slot, end", [
    (0, 0, "left"), (0, 5, "right"), (1, 0, "left"), (1, 5, "right"),
])
def test_missing_dummy_fails(gds, row, slot, end):
    report = check(gds(rows=without(row, slot)))
    result = report.check_named("dummies")
    assert not result.passed
    assert "dummy" in result.message
    assert f"row {row + 1} " in result.message
    assert f"{end} end" in result.message
    other = 2 - row
    assert f"row {other} " not in result.message
    assert report.check_named("ring").passed


def test_cli_dummy_failure(gds):
    result = run_cli(gds(rows=without(1, 5)))
    assert result.returncode == 1
    assert "dummy" in result.stdout


# INPUT ERRORS
def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="no such GDS file"):
        check(tmp_path / "absent.gds")
    result = run_cli(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("fc_ota layout, not a stream file\n")
    with pytest.raises(LayoutCheckError, match="not a GDS file"):
        check(garbled)
    result = run_cli(garbled)
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr


def test_truncated_gds_fails(gds, tmp_path):
    data = gds().read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[: len(data) // 2])
    with pytest.raises(LayoutCheckError, match="cannot read GDS"):
        check(truncated)


def test_missing_cell_fails(gds):
    with pytest.raises(LayoutCheckError, match="no cell named fc_ota_x"):
        check(gds(), cell="fc_ota_x")


def test_several_top_cells_need_a_cell_name(gds):
    path = gds(second_top=True)
    with pytest.raises(LayoutCheckError, match="several top cells"):
        check(path)
    assert check(path, cell="fc_ota").passed


@pytest.mark.parametrize("labels, missing", [
    ({"inp": "inp_x"}, "inp"), ({"inn": None}, "inn"), ({"inp": None, "inn": None}, "inp or inn"),
])
def test_no_pair_gates_fails(gds, labels, missing):
    with pytest.raises(LayoutCheckError, match=f"no NMOS gate on net {missing}$"):
        check(gds(labels=labels))


def test_unequal_finger_count_fails(gds):
    rows = [["vss", "inp", "vss", "inn", "inp", "vss"], ARRAY[1]]
    with pytest.raises(LayoutCheckError, match="M1 has 4 fingers on inp, M2 has 3 on inn"):
        check(gds(rows=rows))


def test_shorted_labels_fail(gds):
    # A vss label on the bottom-row inp bus (met1)
    bus_y = ROW_Y[0] + WIDTH + PAD_LEVEL["inp"]
    with pytest.raises(LayoutCheckError, match="net short"):
        check(gds(extra_label=("vss", 1, FIRST_X + 2 * PITCH, bus_y)))


# TWO UNITS PER DEVICE
def test_two_unit_array_passes(gds):
    report = check(gds(rows=TWO_UNITS))
    assert report.passed, [result.line() for result in report.checks]
    assert report.fingers == {"M1": 8, "M2": 8}
    assert report.dummies == 4
    assert [[gate.net for gate in row.gates] for row in report.rows] == TWO_UNITS
    assert (report.ring_enclosed, report.ring_total) == (20, 20)
    assert report.dx == 0 and report.dy == 0


# Moving one of eight fingers by 8 s moves its device centroid by s.
@pytest.mark.parametrize("shift, dx, dy, passes", [
    ({(0, 5): (40, 0)}, 5, 0, True),
    ({(0, 5): (48, 0)}, 6, 0, False),
    ({(1, 7): (0, 40)}, 0, 5, True),
    ({(1, 7): (0, 48)}, 0, 6, False),
    ({(0, 5): (48, 0), (1, 7): (0, 16)}, 6, 2, False),
    ({(0, 5): (16, 0), (1, 7): (0, 48)}, 2, 6, False),
])
def test_two_unit_centroid_bound(gds, shift, dx, dy, passes):
    report = check(gds(rows=TWO_UNITS, shift=shift))
    assert report.dx == Fraction(dx, 1000)
    assert report.dy == Fraction(dy, 1000)
    assert report.check_named("centroid").passed is passes


@pytest.mark.parametrize("row, slot, end", [(0, 0, "left"), (1, 9, "right")])
def test_two_unit_missing_dummy_fails(gds, row, slot, end):
    report = check(gds(rows=without(row, slot, TWO_UNITS)))
    result = report.check_named("dummies")
    assert not result.passed
    assert f"row {row + 1} (" in result.message
    assert f"{end} end" in result.message
    assert report.check_named("ring").passed


# MAGIC OUTPUT
def magic_gds(folder, ring_gap, units=1):
    magic = shutil.which("magic")
    pdk_root = os.environ.get("PDK_ROOT")
    if magic is None or not pdk_root:
        pytest.fail("magic and PDK_ROOT are needed to build the Magic test layout")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    target = folder / "fc_ota.gds"
    script = folder / "run.tcl"
    script.write_text(f"set gds_file {{{target}}}\nset ring_gap {ring_gap}\nset units {units}\n"
                      f"source {{{MAGIC_CASE}}}\n")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=300,
                            stdin=subprocess.DEVNULL)
    if not target.is_file():
        pytest.fail(f"magic wrote no GDS\n{result.stdout}\n{result.stderr}")
    return target


def test_magic_layout_passes(tmp_path):
    report = check(magic_gds(tmp_path, 0))
    assert report.passed, [result.line() for result in report.checks]
    assert report.fingers == {"M1": 4, "M2": 4}
    assert report.dummies == 4
    assert len(report.rows) == 2


def test_magic_layout_with_ring_gap_fails(tmp_path):
    # One 5 nm step of p-tap erased from the right side of the ring
    report = check(magic_gds(tmp_path, 0.005))
    result = report.check_named("ring")
    assert not result.passed
    assert "guard ring" in result.message
    assert report.check_named("dummies").passed
    assert report.check_named("centroid").passed


def test_magic_two_unit_layout_passes(tmp_path):
    report = check(magic_gds(tmp_path, 0, units=2))
    assert report.passed, [result.line() for result in report.checks]
    assert report.fingers == {"M1": 8, "M2": 8}
    assert report.dummies == 4
    assert [len(row.gates) for row in report.rows] == [10, 10]


def test_magic_two_unit_layout_with_ring_gap_fails(tmp_path):
    report = check(magic_gds(tmp_path, 0.005, units=2))
    assert not report.check_named("ring").passed
    assert report.check_named("dummies").passed
    assert report.check_named("centroid").passed

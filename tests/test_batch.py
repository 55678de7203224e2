from pathlib import Path

import numpy as np
import pytest

from nascol import batch, cgm_bias, fc_ota, headroom, sweep, tables

TABLES = tables.DEFAULT_FOLDER
NETLIST = Path(__file__).resolve().parents[1] / "build" / "netlist"
KEYS = [("tt", 27.0), ("ss", 125.0), ("ff", -40.0)]


@pytest.fixture(scope="module")
def table(built):
    return built


@pytest.fixture(scope="module")
def stacks(table):
    return {device: batch.Stack(table, device, KEYS, sweep.LENGTHS) for device in ("nfet_01v8", "pfet_01v8")}


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_rows_agree_with_the_scalar_lookup(table, stacks, device):
    stack = stacks[device]
    generator = np.random.default_rng(1224)
    count = 24
    key = generator.integers(0, len(KEYS), count)
    length = generator.integers(0, len(sweep.LENGTHS), count)
    vds, vsb = generator.uniform(0.05, 1.9, count), generator.uniform(0.0, 0.6, count)
    vgs, fingers = generator.uniform(0.35, 1.5, count), generator.integers(1, 9, count)
    where = batch.place(key, length, vds, vsb)
    found = batch.lookup_rows(stack, where, fingers, vgs=vgs)
    back = batch.lookup_rows(stack, where, fingers, current=found["id"])
    assert not found.outside.any() and not back.outside.any()
    for row in range(count):
        corner, temp = KEYS[key[row]]
        scalar = table.point(device, corner, temp, sweep.LENGTHS[length[row]], vds[row], vsb[row], vgs=vgs[row])
        for name in ("id", "gm", "gds", "gmb", "cgg"):
            assert found[name][row] == pytest.approx(scalar[name] * fingers[row], rel=1e-6)
        assert found["vdsat"][row] == pytest.approx(scalar["vdsat"], abs=1e-9)
        width = fingers[row] * sweep.FINGER_WIDTH[device]
        inverse = table.point(device, corner, temp, sweep.LENGTHS[length[row]], vds[row], vsb[row],
                              id_w=found["id"][row] / width)
        assert back["vgs"][row] == pytest.approx(inverse["vgs"], abs=1e-7)


def test_rows_outside_the_tables_are_flagged(stacks):
    stack = stacks["nfet_01v8"]
    where = batch.place(np.array([0, 0, 0]), np.array([8, 8, 8]), np.array([0.3, 2.2, 0.3]), np.array([0.1, 0.1, 0.7]))
    found = batch.lookup_rows(stack, where, 1, vgs=np.array([0.8, 0.8, 0.8]))
    assert found.outside.tolist() == [False, True, True]
    found = batch.lookup_rows(stack, batch.place(np.array([0]), np.array([8]), np.array([0.3]), np.array([0.1])), 1,
                              current=np.array([1.0]))
    assert found.outside.tolist() == [True]


def test_unknown_corner_or_length_is_refused(stacks):
    with pytest.raises(batch.BatchRangeError):
        stacks["nfet_01v8"].key_index("sf", 27.0)
    with pytest.raises(batch.BatchRangeError):
        stacks["nfet_01v8"].length_index(1.234)


POINTS = [("tt", 27.0, 1.8, "nom"), ("ss", 125.0, 1.62, "high"), ("ff", -40.0, 1.98, "low")]


def test_core_and_legs_agree_with_the_scalar_solver(table, stacks):
    """The batch solve of the first-cut core on its bias legs against fc_ota and cgm_bias, one point at a time."""
    core = fc_ota.sizes_from_netlist(NETLIST / "fc_ota.spice")
    sizing = cgm_bias.sizing_from_netlist(NETLIST / "cgm_bias.spice")
    resistance = cgm_bias.kit_resistance(TABLES)
    count = len(POINTS)
    rows = batch.Rows(np.array([stacks["nfet_01v8"].key_index(p[0], p[1]) for p in POINTS]), np.array([p[2] for p in POINTS]))

    scalar, nb, pb, rcm = [], [], [], []
    for process, temp, vdd, res in POINTS:
        block = cgm_bias.predict_block(cgm_bias.devices_at(table, process, temp, vdd), core, sizing, vdd, resistance, res)
        corner = headroom.Corner(process, temp, vdd, block.lines["vcm"], 1.0)
        rest = fc_ota.operating_point(table, core, corner, lines=block.lines)
        spread = fc_ota.operating_point(table, core, corner, spread=0.5, lines=block.lines)
        scalar.append((block.lines, rest, spread))
        nb.append(block.loop.nb)
        pb.append(block.loop.pb)
        rcm.append(sizing.rcm.value(resistance, temp, res))

    def role(size):
        return batch.role(stacks[size.device], size.length, size.fingers, count)

    roles = {name: role(item) for name, item in core.items()}
    legs = {name: batch.role(stacks["nfet_01v8" if name in ("branch_sink", "pair_sink", "vcp_sink") else "pfet_01v8"],
                             cgm_bias.MIRROR_LENGTH, number, count) for name, number in cgm_bias.leg_fingers(sizing.itail, sizing.ip).items()}
    keys = [key for key, _ in sorted(stacks["nfet_01v8"].keys.items(), key=lambda item: item[1])]
    legs["vcp_diode"] = batch.role(batch.Stack(table, "pfet_01v8", keys, [sizing.vcp_length]), sizing.vcp_length, 1, count)
    legs["vcn_diode"] = batch.role(batch.Stack(table, "nfet_01v8", keys, [sizing.vcn_length]), sizing.vcn_length, 1, count)

    lines = batch.block_lines(rows, legs, roles, np.array(nb), np.array(pb), np.array(rcm))
    rest = batch.core_point(rows, roles, lines)
    spread = batch.core_point(rows, roles, lines, 0.5, rest)
    assert not rows.bad.any()
    for index, (block_lines, scalar_rest, scalar_spread) in enumerate(scalar):
        for name, value in block_lines.items():
            assert lines[name][index] == pytest.approx(value, abs=2e-6)
        assert 20 * np.log10(batch.gain(rest)[index]) == pytest.approx(fc_ota.decibels(fc_ota.gain_full(scalar_rest)), abs=0.01)
        assert 20 * np.log10(batch.gain(spread)[index]) == pytest.approx(fc_ota.decibels(fc_ota.gain_full(scalar_spread)), abs=0.01)
        assert rest.supply_current[index] == pytest.approx(scalar_rest.supply_current, rel=1e-5)
        assert spread.gate[index] == pytest.approx(scalar_spread.cmfb, abs=2e-6)

from pathlib import Path
from types import SimpleNamespace

import pytest

from nascol.layout import fc_ota
from nascol.layout.devices import Geometry
from nascol.layoutcheck import check

RELAXED = Path(__file__).resolve().parent / "cases" / "layout" / "fc_ota_relaxed.spice"
VIA = {"via2": fc_ota.VIA2, "via3": fc_ota.VIA3}


# NET ORDER

class Blocking(fc_ota.Builder):
    """Routes every net on one shape, and shuts the nets in blocked out whenever another net went first."""

    def __init__(self, nets, blocked):
        super().__init__({})
        self.terminals = [fc_ota.Terminal(net, 0, 0, width) for net, width in nets]
        self.blocked = blocked

    def route_net(self, net, terminals):
        if net in self.blocked and self.trunks:
            raise fc_ota.NoRoute(net)
        self.met3.append(((0, 0, 80, 80), net))
        self.vias.append(("via3", (0, 0, 64, 64)))
        self.trunks[net] = (0, 0, 240, 80)


def test_first_order_takes_the_narrowest_landing_first():
    builder = Blocking([("wide", 800), ("narrow", 400)], blocked=())
    assert builder.route() == ["narrow", "wide"]


def test_blocked_net_moves_to_the_head_and_the_routing_starts_again():
    builder = Blocking([("early", 400), ("late", 800)], blocked=("late",))
    assert builder.route() == ["late", "early"]
    assert [net for _, net in builder.met3] == ["late", "early"]
    assert len(builder.vias) == 2


def test_net_that_never_routes_stops_the_layout():
    builder = Blocking([("early", 400), ("late", 800), ("stuck", 1200)], blocked=("late", "stuck"))
    with pytest.raises(RuntimeError, match="^no route for net late after 3 orders$"):
        builder.route()


# CONTACT AREAS

def row(layer, *lefts, y=0):
    return [(layer, (x, y, x + VIA[layer], y + VIA[layer])) for x in lefts]


@pytest.mark.parametrize("layer", ["via2", "via3"])
def test_contact_areas_just_inside_their_spacing_are_joined(layer):
    gap = fc_ota.CUT_SPACE[layer] - 1
    size = VIA[layer]
    assert fc_ota.join_close_vias(row(layer, 0, size + gap)) == [(layer, (0, 0, 2 * size + gap, size))]
    assert fc_ota.join_close_vias(row(layer, size + gap, 0)) == [(layer, (0, 0, 2 * size + gap, size))]


@pytest.mark.parametrize("layer", ["via2", "via3"])
def test_contact_areas_at_their_spacing_stay_apart(layer):
    vias = row(layer, 0, VIA[layer] + fc_ota.CUT_SPACE[layer])
    assert fc_ota.join_close_vias(vias) == vias


def test_contact_areas_in_a_column_are_joined():
    vias = [("via3", (0, 0, 64, 64)), ("via3", (0, 70, 64, 134))]
    assert fc_ota.join_close_vias(vias) == [("via3", (0, 0, 64, 134))]


def test_three_areas_in_a_row_become_one():
    assert fc_ota.join_close_vias(row("via3", 0, 70, 140)) == [("via3", (0, 0, 204, 64))]


def test_contact_areas_out_of_line_or_on_other_layers_stay_apart():
    diagonal = [("via3", (0, 0, 64, 64)), ("via3", (70, 10, 134, 74))]
    assert fc_ota.join_close_vias(diagonal) == diagonal
    layers = [("via2", (0, 0, 64, 64)), ("via3", (70, 0, 134, 64))]
    assert fc_ota.join_close_vias(layers) == layers
    via1 = [("via1", (0, 0, 52, 52)), ("via1", (60, 0, 112, 52))]
    assert fc_ota.join_close_vias(via1) == via1


# GATE PADS

def drawn_gate(pad_rows):
    """Gate terminals and via1 centres of a two-finger device whose gate pads stand in the given rows."""
    stripes = [(x, -400, x + 46, 400) for x in (-200, -20, 160)]
    pads = [(x, bottom, x + 58, bottom + 46) for x, bottom in zip((-130, 50), pad_rows)]
    ring = [(-300, -600, 300, -554), (-300, 554, 300, 600)]
    geometry = Geometry(bbox=(-320, -620, 320, 620), diff=(-210, -400, 210, 400), stripes=stripes, pads=pads, ring=ring)
    spec = fc_ota.Spec("pfet_01v8", 4, 0.15, 2, True)
    builder = fc_ota.Builder({spec.key(): ("probe", geometry)})
    builder.draw_device("XM5", SimpleNamespace(pins=("d", "g", "s", "b")), spec, 0, 0)
    gates = [terminal for terminal in builder.terminals if terminal.net == "g"]
    vias = {((x0 + x1) // 2, (y0 + y1) // 2) for layer, (x0, y0, x1, y1) in builder.vias if layer == "via1"}
    ox, oy = builder.places[0][1:]
    missing = [pad for pad in pads if ((pad[0] + pad[2]) // 2 + ox, (pad[1] + pad[3]) // 2 + oy) not in vias]
    return gates, missing


def test_gate_pads_in_one_row_take_one_strap():
    gates, missing = drawn_gate((441, 441))
    assert len(gates) == 1
    assert missing == []


def test_gate_pads_on_both_sides_take_a_strap_each():
    gates, missing = drawn_gate((-487, 441))
    assert sorted(gate.y for gate in gates)[1] - sorted(gate.y for gate in gates)[0] == 441 + 487
    assert missing == []


# RELAXED CORE

def test_relaxed_core_routes_and_passes_the_layout_check(tmp_path):
    gds = fc_ota.build(RELAXED, tmp_path / "build")
    assert check(gds, "fc_ota").passed
    lef = (tmp_path / "build" / "lef" / "fc_ota.lef").read_text()
    assert "SIZE 122.385 BY 25.315" in lef

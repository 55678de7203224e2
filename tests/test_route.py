from pathlib import Path

import pytest

from nascol.layout import fc_ota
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


# RELAXED CORE

def test_relaxed_core_routes_and_passes_the_layout_check(tmp_path):
    gds = fc_ota.build(RELAXED, tmp_path / "build")
    assert check(gds, "fc_ota").passed
    lef = (tmp_path / "build" / "lef" / "fc_ota.lef").read_text()
    assert "SIZE 122.385 BY 25.315" in lef

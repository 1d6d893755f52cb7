import math

import klayout.db as db
import pytest

from gorse import template
from gorse.cells import frame
from gorse.cells.frame import CellDrawing
from gorse.hardening.rules import hardening_rule
from gorse.layers import layer
from gorse.pcells import library, parameters, validate
from gorse.pcells.draw import nm
from gorse.pcells.ring import draw_ring
from gorse.pcells.stack import draw_stack, strap_span
from gorse.kit_rules import rule

P_RING_HEIGHT = round(template.P_TIE_BAR.low - template.VSS_TIE.high, 3)
N_RING_HEIGHT = round(template.VDD_TIE.low - template.N_TIE_BAR.high, 3)

RINGS = [
    ("ptap1", 2.10, P_RING_HEIGHT, "bottom"),
    ("ntap1", 2.10, N_RING_HEIGHT, "top"),
    ("ptap1", 0.66, P_RING_HEIGHT, "bottom"),
    ("ntap1", 0.66, N_RING_HEIGHT, "top"),
    ("ptap1", 3.54, P_RING_HEIGHT, "bottom"),
    ("ntap1", 1.62, 1.20, "left"),
]


# Drawing helpers

def fresh_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layer(layout, name))).merged()


def ring(kind, width, height, contacted):
    layout = fresh_layout()
    draw_ring(layout.create_cell("ring"), kind, width, height, template.TIE_CONTACT_PITCH, contacted)
    return layout


def stack(kind, gates, width, length, contacted="all"):
    layout = fresh_layout()
    draw_stack(layout.create_cell("stack"), kind, gates, width, length, contacted)
    return layout


def contacts(layout):
    return [polygon.bbox() for polygon in region(layout, "Cont").each()]


def farthest_from_contact(layout):
    """Largest distance in um from a point on the Activ outline to the nearest Cont, sampled every 10 nm."""
    cuts = contacts(layout)
    assert cuts, "no Cont drawn"
    worst = 0.0
    for edge in region(layout, "Activ").edges().each():
        steps = max(1, math.ceil(edge.length() / 10))
        for k in range(steps + 1):
            x = edge.p1.x + (edge.p2.x - edge.p1.x) * k / steps
            y = edge.p1.y + (edge.p2.y - edge.p1.y) * k / steps
            nearest = min(math.hypot(max(cut.left - x, 0, x - cut.right), max(cut.bottom - y, 0, y - cut.top))
                          for cut in cuts)
            worst = max(worst, nearest)
    return worst / 1000


# Ring PCell

@pytest.mark.parametrize("kind, width, height, side", RINGS)
def test_ring_activ_is_one_closed_loop(kind, width, height, side):
    activ = region(ring(kind, width, height, side), "Activ")
    assert activ.count() == 1
    assert next(activ.each()).holes() == 1


@pytest.mark.parametrize("kind, width, height, side", RINGS)
def test_ring_contacts_are_at_most_one_pitch_apart(kind, width, height, side):
    cuts = contacts(ring(kind, width, height, side))
    along = [cut.center().x if side in ("bottom", "top") else cut.center().y for cut in cuts]
    across = {cut.center().y if side in ("bottom", "top") else cut.center().x for cut in cuts}
    assert len(cuts) >= 2 and len(across) == 1
    along.sort()
    assert max(b - a for a, b in zip(along, along[1:])) <= nm(template.TIE_CONTACT_PITCH)


@pytest.mark.parametrize("kind, width, height, side", RINGS)
def test_ring_activ_stays_near_a_contact(kind, width, height, side):
    assert farthest_from_contact(ring(kind, width, height, side)) <= hardening_rule("HR2")


@pytest.mark.parametrize("height, within", [(2.610, True), (2.615, False)])
def test_tie_distance_measure_catches_a_tall_ring(height, within):
    # Contacted at the bottom only, the far top corner sits 3.0 um from the first Cont
    # at a hole height of about 2.614 um.
    distance = farthest_from_contact(ring("ptap1", 0.66, height, "bottom"))
    assert (distance <= hardening_rule("HR2")) == within


# Stack PCell

@pytest.mark.parametrize("kind, width, length", [("n", template.WIDEST_N, template.LENGTH_N),
                                                 ("p", template.WIDEST_P, template.LENGTH_P)])
@pytest.mark.parametrize("gates", [1, 2, 3])
def test_stack_draws_gates_w_and_l(kind, gates, width, length):
    drawn = stack(kind, gates, width, length)
    channels = region(drawn, "GatPoly") & region(drawn, "Activ")
    assert channels.count() == gates
    for channel in channels.each():
        assert channel.is_box()
        assert (channel.bbox().width(), channel.bbox().height()) == (nm(length), nm(width))


@pytest.mark.parametrize("kind, limit", [("n", "Gat.a3"), ("p", "Gat.a4")])
def test_stack_accepts_length_at_the_limit(kind, limit):
    drawn = stack(kind, 1, 0.90, rule(limit))
    channels = region(drawn, "GatPoly") & region(drawn, "Activ")
    assert next(channels.each()).bbox().width() == nm(rule(limit))


def test_select_covers_a_p_stack_and_no_n_stack():
    p_stack, n_stack = stack("p", 2, 1.70, 0.40), stack("n", 2, 0.90, 0.45)
    assert not region(p_stack, "pSD").is_empty()
    assert (region(p_stack, "Activ") - region(p_stack, "pSD")).is_empty()
    assert region(n_stack, "pSD").is_empty()


@pytest.mark.parametrize("pattern, expected", [("101", [True, False, True]), ("111", [True, True, True])])
def test_stack_contacts_the_diffusions_of_its_pattern(pattern, expected):
    drawn = stack("n", 2, 0.90, 0.45, pattern)
    diffusions = sorted((region(drawn, "Activ") - region(drawn, "GatPoly")).each(), key=lambda d: d.bbox().left)
    cuts = region(drawn, "Cont")
    assert [not (cuts & db.Region(diffusion)).is_empty() for diffusion in diffusions] == expected


# Refused requests

REFUSALS = [
    pytest.param(lambda: stack("n", 1, 0.90, 0.44), r"Gat\.a3", id="n-length"),
    pytest.param(lambda: stack("p", 1, 0.90, 0.39), r"Gat\.a4", id="p-length"),
    pytest.param(lambda: stack("n", 1, 0.25, 0.45), r"Cnt\.a", id="width-without-contact"),
    pytest.param(lambda: stack("x", 1, 0.90, 0.45), "neither n nor p", id="stack-type"),
    pytest.param(lambda: stack("n", 2, 0.90, 0.45, "1x1"), "contacted pattern", id="pattern"),
    pytest.param(lambda: stack("n", 1, 0.903, 0.45), "5 nm grid", id="off-grid"),
    pytest.param(lambda: ring("ntap1", 0.20, 1.0, "bottom"), r"Act\.b", id="ntap-hole"),
    pytest.param(lambda: ring("ptap1", 0.36, 1.0, "bottom"), r"pSD\.b", id="ptap-hole"),
    pytest.param(lambda: ring("nwell", 2.10, 1.0, "bottom"), "neither ptap1 nor ntap1", id="ring-type"),
    pytest.param(lambda: ring("ptap1", 2.10, 1.0, "middle"), "unknown side 'middle'", id="side"),
    pytest.param(lambda: validate("via", {}), "no PCell via", id="pcell-name"),
    pytest.param(lambda: parameters("ring", {"radius": 1.0}), "unknown parameter 'radius'", id="parameter"),
]


@pytest.mark.parametrize("request_drawing, message", REFUSALS)
def test_bad_request_is_refused(request_drawing, message):
    with pytest.raises(ValueError, match=message):
        request_drawing()


def test_refusal_reaches_the_cell_drawing():
    drawing = CellDrawing("scratch", 2)
    with pytest.raises(ValueError, match=r"Gat\.a3"):
        drawing.place("stack", 0.0, 0.0, type="n", l=0.44)


# Numbers the generators share

def test_shared_cell_numbers_match_hand_values():
    # A 0.90 finger holds contacts at 0.20 and 0.54 above its foot, a 1.70 finger five from 0.09 to 1.45,
    # a 1.60 finger four from 0.21 to 1.23. Each strap runs 0.05 (M1.c1) past the outer contacts.
    assert frame.HALF_STRAP == pytest.approx(0.16 / 2, abs=1e-9)
    assert frame.GATE_COLUMN == pytest.approx((1.62 - 0.05, 4.06 + 0.05), abs=1e-9)
    assert frame.N_DIFFUSION_STRAP == pytest.approx((0.58 + 0.20 - 0.05, 0.58 + 0.54 + 0.16 + 0.05), abs=1e-9)
    assert frame.P_DIFFUSION_STRAP == pytest.approx((4.20 + 0.09 - 0.05, 4.20 + 1.45 + 0.16 + 0.05), abs=1e-9)
    assert frame.diffusion_strap("p", 1.60) == pytest.approx((4.20 + 0.21 - 0.05, 4.20 + 1.23 + 0.16 + 0.05), abs=1e-9)
    assert frame.VIA1_REACH == pytest.approx(0.19 / 2 + 0.05, abs=1e-9)
    assert frame.SIGNAL_TOP == pytest.approx(6.33 - 0.22, abs=1e-9)


@pytest.mark.parametrize("width", [0.30, 0.90, 1.60, 1.70])
def test_strap_span_matches_the_drawn_stack(width):
    drawn = stack("n", 1, width, 0.45)
    straps = [polygon.bbox() for polygon in region(drawn, "Metal1").each() if polygon.bbox().top <= nm(width)]
    low, high = strap_span(width)
    assert len(straps) == 2
    assert {(strap.bottom, strap.top) for strap in straps} == {(nm(low), nm(high))}


def test_strap_span_refuses_a_finger_without_contacts():
    with pytest.raises(ValueError, match="holds no diffusion contact"):
        strap_span(0.25)


def drawn_region(drawing, name):
    return db.Region(drawing.top.shapes(layer(drawing.layout, name))).merged()


def boxes(*corners):
    return db.Region([db.Box(*(nm(value) for value in corner)) for corner in corners]).merged()


def test_straight_join_covers_both_contacts():
    drawing = CellDrawing("scratch", 3)
    assert drawing.join(0.60, 0.50) == pytest.approx((0.42, 1.57, 0.68, 4.11))
    assert (drawn_region(drawing, "Metal1") ^ boxes((0.42, 1.57, 0.68, 4.11))).is_empty()


@pytest.mark.parametrize("lower, upper, expected", [
    (1.295, 0.90, [(1.215, 1.57, 1.375, 3.08), (0.82, 2.92, 1.375, 3.08), (0.82, 2.92, 0.98, 4.11)]),
    (0.90, 1.295, [(0.82, 1.57, 0.98, 3.08), (0.82, 2.92, 1.375, 3.08), (1.215, 2.92, 1.375, 4.11)]),
])
def test_join_steps_across_at_the_jog(lower, upper, expected):
    drawing = CellDrawing("scratch", 3)
    assert drawing.join(lower, upper, 3.00) == pytest.approx((0.82, 1.57, 1.375, 4.11))
    assert (drawn_region(drawing, "Metal1") ^ boxes(*expected)).is_empty()


@pytest.mark.parametrize("jog, refused", [(1.65, False), (1.645, True), (4.03, False), (4.035, True)])
def test_join_refuses_a_jog_outside_the_column(jog, refused):
    drawing = CellDrawing("scratch", 3)
    if refused:
        with pytest.raises(ValueError, match="leaves the column"):
            drawing.join(0.50, 1.00, jog)
    else:
        drawing.join(0.50, 1.00, jog)


def test_metal2_run_joins_two_vias():
    drawing = CellDrawing("scratch", 3)
    drawing.metal2_run(1.00, 0.50, 1.30)
    assert drawn_region(drawing, "Via1").count() == 2
    run = boxes((0.50 - 0.145, 0.90, 1.30 + 0.145, 1.10),
                (0.40, 1.00 - 0.145, 0.60, 1.00 + 0.145), (1.20, 1.00 - 0.145, 1.40, 1.00 + 0.145))
    assert (drawn_region(drawing, "Metal2") ^ run).is_empty()


# Registered PCells

@pytest.mark.parametrize("pcell, given", [
    ("ring", {"type": "ntap1", "inner_width": 0.66, "inner_height": N_RING_HEIGHT, "contacted": "top"}),
    ("stack", {"type": "p", "gates": 2, "w": 1.70, "l": 0.40}),
    ("tap_row", {"type": "ptap1", "length": 0.78}),
])
def test_registered_pcell_draws(pcell, given):
    library()
    layout = fresh_layout()
    cell = layout.create_cell(pcell, "gorse", given)
    assert cell is not None and cell.is_proxy()
    assert not cell.bbox().empty()
    assert not region(layout, "Activ").is_empty() and not region(layout, "Cont").is_empty()

import klayout.db as db
import pytest

from obelo import load_kit
from obelo.device import DeviceSpec, ParameterError
from obelo.pair import PairSpec, drain_diffusion, find_pairs, min_finger, pair
from obelo.wells import isolated_well, n_well


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def spec(**values):
    return PairSpec(**{"kind": "nmos", "w": 30.0, "l": 0.13, "fingers": 12, "drains": ("U", "D"), "source": "S",
                       "body": "B"} | values)


def draw(kit, **values):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, pair(kit, layout, spec(**values))


def region(layout, primitive, name, kit):
    return db.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


def test_pair_draws_two_dummies_and_every_finger(kit):
    layout, primitive = draw(kit)
    poly_on_active = region(layout, primitive, "GatPoly", kit) & region(layout, primitive, "Activ", kit)
    assert poly_on_active.count() == 2 * 12 + 2
    assert {terminal.net for terminal in primitive.terminals} == {"U", "D", "S"}


def test_odd_finger_count_is_refused(kit):
    with pytest.raises(ParameterError, match="even number"):
        draw(kit, fingers=11, w=27.5)


def test_two_fingers_are_the_least(kit):
    draw(kit, fingers=2, w=5.0)
    with pytest.raises(ParameterError, match="even number"):
        draw(kit, fingers=0)


def test_finger_just_under_the_drain_tracks_is_refused(kit):
    least = min_finger(kit)
    draw(kit, fingers=2, w=2 * least)
    with pytest.raises(ParameterError, match="both drain tracks"):
        draw(kit, fingers=2, w=2 * (least - 0.01))
    with pytest.raises(ParameterError, match="no multiple of 10 nm"):
        draw(kit, fingers=2, w=2 * (least - 0.005))


def test_finger_over_the_kit_maximum_is_refused(kit):
    draw(kit, fingers=2, w=20.0)
    with pytest.raises(ParameterError, match="nmos_maxW"):
        draw(kit, fingers=2, w=20.01)


def test_unknown_pattern_is_refused(kit):
    with pytest.raises(ParameterError, match="pattern"):
        draw(kit, pattern="AABB")


def test_drains_must_be_two_nets_apart_from_the_source(kit):
    with pytest.raises(ParameterError, match="three nets"):
        draw(kit, drains=("U", "U"))
    with pytest.raises(ParameterError, match="three nets"):
        draw(kit, drains=("U", "S"))


def test_units_alternate_in_the_pattern():
    assert spec(fingers=8).order() == list("ABBAABBA")
    assert spec(fingers=8, pattern="ABAB").order() == list("ABABABAB")
    for fingers in (2, 4, 6, 8, 10, 12):
        order = spec(fingers=fingers).order()
        assert order.count("A") == order.count("B")


def test_abba_with_a_multiple_of_four_is_common_centroid():
    order = spec(fingers=12).order()
    centre = {owner: sum(i for i, who in enumerate(order) if who == owner) / order.count(owner) for owner in "AB"}
    assert centre["A"] == centre["B"]


def test_hand_calculation_of_the_drain(kit):
    # six inner strips of 0.16 + 2 x 0.11 um by 2.5 um, each with its whole outline
    area, perimeter = drain_diffusion(kit, spec())
    assert area == pytest.approx(6 * 0.38 * 2.5)
    assert perimeter == pytest.approx(6 * 2 * (0.38 + 2.5))


def test_find_pairs_takes_crossed_devices_in_either_order():
    a = DeviceSpec("nmos", 30.0, 0.13, 12, "MN1", "U", "D", "S", "B")
    b = DeviceSpec("nmos", 30.0, 0.13, 12, "MN2", "D", "U", "S", "B")
    other = DeviceSpec("nmos", 30.0, 0.13, 12, "MN3", "X", "Y", "S", "B")
    for specs in ([a, b, other], [other, b, a]):
        pairs, left = find_pairs(specs)
        assert len(pairs) == 1 and left == [other]
        assert set(pairs[0].drains) == {"U", "D"}


def test_find_pairs_leaves_unequal_devices_apart():
    a = DeviceSpec("nmos", 30.0, 0.13, 12, "MN1", "U", "D", "S", "B")
    b = DeviceSpec("nmos", 30.0, 0.13, 10, "MN2", "D", "U", "S", "B")
    pairs, left = find_pairs([a, b])
    assert pairs == [] and left == [a, b]


def test_pairs_go_into_their_wells(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    isolated_well(kit, layout, [spec()], "B", "ISO", "GND")
    n_well(kit, layout, [spec(kind="pmos", w=60.0)], "B", "GND")


def test_a_well_refuses_the_other_kind(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ParameterError, match="NMOS only"):
        isolated_well(kit, layout, [spec(kind="pmos")], "B", "ISO", "GND")
    with pytest.raises(ParameterError, match="PMOS only"):
        n_well(kit, layout, [spec()], "B", "GND")


def test_a_well_refuses_a_pair_on_another_body(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ParameterError, match="not on the well's net"):
        n_well(kit, layout, [spec(kind="pmos", body="OUT")], "B", "GND")

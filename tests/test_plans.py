import pytest

from suwldosizer.layout import plans
from suwldosizer.layout.plans import PlanError, centroid, divider_order


@pytest.mark.parametrize("top, bottom", [(8, 12), (12, 8), (10, 10), (12, 12)])
def test_divider_interleave(top, bottom):
    order = divider_order(top, bottom)

    assert order[0] == order[-1] == "D"
    assert order.count("D") == 2
    assert (order.count("A"), order.count("B")) == (top, bottom)
    # Centroids in unit pitches: equal strings alternate, one pitch apart, and unequal ones share the centre
    assert abs(centroid(order, "A") - centroid(order, "B")) <= 1.0
    if top != bottom:
        assert centroid(order, "A") == centroid(order, "B")
    # The ports: each string's first unit among the first two, and their last units side by side at the end
    assert set(order[1:3]) == {"A", "B"} and set(order[-3:-1]) == {"A", "B"}


@pytest.mark.parametrize("a, b", [([1.0, 2.0], [3.0, 4.0]), ([3.0, 4.0], [1.0, 2.0])])
def test_centroid_check_catches_strings_side_by_side(a, b):
    # Strings A A B B (in either order) lie two pitches apart, past the bound of one
    order = ["D"] + ["A" if index in a else "B" for index in (1.0, 2.0, 3.0, 4.0)] + ["D"]
    assert abs(centroid(order, "A") - centroid(order, "B")) == 2.0


@pytest.mark.parametrize("top, bottom", [(7, 12), (8, 13), (0, 12), (12, 1)])
def test_divider_refuses_a_string_it_cannot_draw(top, bottom):
    with pytest.raises(PlanError, match="fb_divider: the (top|bottom) string has .* even count"):
        divider_order(top, bottom)


def devices(**counts):
    return {name: {"ng": ng, "w": 1e-6, "l": 1e-6, "model": "sg13_hv_nmos"} for name, ng in counts.items()}


def bias_devices(bleed):
    hold = {name: 1 for name in plans.HOLD_NMOS + plans.HOLD_PMOS}
    found = devices(MN0=1, MN1=1, MP0=1, MN2=bleed, MDN=2, MDP=2, MPSS=1, MPT1=1, MPT2=2, **hold)
    found["MNG"]["stack"] = 7
    found["MNH"]["stack"] = 2
    return found


@pytest.mark.parametrize("bleed", [16, 20, 24])
def test_bias_plan_follows_the_bleed(bleed):
    order = plans.plan("bias", bias_devices(bleed))["nmos"]

    assert order.count("MN2") == bleed
    # The bleed's fingers lie half each side of the IBIAS diode and the PB mirror
    centre = order.index("MN0")
    assert order[:centre].count("MN2") == order[centre:].count("MN2") == bleed // 2
    assert order.count("MNG") == 7


@pytest.mark.parametrize("tail", [2, 4])
def test_fast_path_plan_follows_the_tail(tail):
    fast = devices(MP1=tail, MP2=2, MP3=2, MN1=2, MN2=2, MN3=2, MN4=2, MP4=2, MP5=2, MDN=2, MDP=2, MDC=2)
    (_, well), _ = plans.plan("fast_path", fast)["wells"]

    assert well.count("MP1") == tail
    assert well == well[::-1]


def test_plan_refuses_fingers_that_the_design_does_not_give():
    found = bias_devices(20)
    found["MN2"]["ng"] = 19
    found.pop("MPU")
    with pytest.raises(PlanError, match="bias: design.json has no device 'MPU'"):
        plans.plan("bias", found)
    found = bias_devices(20)
    found["MDN"]["ng"] = 3
    with pytest.raises(PlanError, match=r"'MDN': \(2, 3\)"):
        plans.plan("bias", found)


def test_sizer_refuses_on_paper_what_the_layout_cannot_draw(built):
    import copy

    from suwldosizer.sizing import SizingError
    from suwldosizer.sizing.dual_ea import drawable

    drawable(built.design)
    odd = copy.deepcopy(dict(built.design))
    odd["fb_divider"]["units_top"] = 7
    with pytest.raises(SizingError, match="layout: fb_divider: the top string has 7 units"):
        drawable(odd)
    short = copy.deepcopy(dict(built.design))
    short["bias"]["devices"]["MDN"]["ng"] = 3
    with pytest.raises(SizingError, match=r"layout: bias: .*'MDN': \(2, 3\)"):
        drawable(short)

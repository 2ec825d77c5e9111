from conftest import ILOAD, deck, on_grid

from suwldosizer import ngspice


def test_pass_width_matches_hand_calculation(built, tmp_path):
    figures = ngspice.run(deck("pass_op.sp"), tmp_path / "pass_op", expect=("id_per_um",))
    w_hand = 1.2 * ILOAD / figures["id_per_um"] * 1e-6

    w = built.design["pass_pmos"]["w"]
    assert abs(w / w_hand - 1) <= 0.15, f"sizer W = {w * 1e6:.2f} um, hand calculation {w_hand * 1e6:.2f} um"


def test_pass_fingers_on_grid(built):
    cell = built.design["pass_pmos"]
    assert cell["ng"] % 2 == 0
    assert abs(cell["w"] - cell["ng"] * cell["w_finger"]) < 1e-12
    assert abs(cell["w"] / cell["ng"] - cell["w_finger"]) < 1e-12
    for key in ("w", "w_finger"):
        assert on_grid(cell[key]), f"pass_pmos.{key} = {cell[key]} is off the 10 nm grid"

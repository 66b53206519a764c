from pathlib import Path

import pytest

from choxstack import spice
from choxstack.study import mobility

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "build" / "study" / "sizing_chox_and4a.txt"
NFET = mobility.NFET
PFET = mobility.PFET


@pytest.fixture(scope="module")
def study():
    if not STUDY.is_file():
        pytest.fail(f"{STUDY} missing, run make study")
    figures = {}
    for number, line in enumerate(STUDY.read_text().splitlines(), start=1):
        name, _, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"{STUDY}:{number}: line not understood: {line!r}")
    return figures


def figure(study, name):
    if name not in study:
        pytest.fail(f"{STUDY} lacks {name}")
    return study[name]


def currents(**changes):
    values = {"idsat_n": 4e-4, "idsat_p": 2e-4, "charge_n": 6.6e-15, "charge_p": 3.3e-15,
              "k2_n_1": 3e-4, "k2_n_2": 1.92e-4, "k4_n_1": 3e-4, "k4_n_4": 1.08e-4, "k2_p_1": 1.5e-4, "k2_p_2": 7.5e-5}
    values.update(changes)
    return spice.Figures(values, "deck")


# FIGURES BY HAND

def test_mobility_result_by_hand():
    result = mobility.mobility_result(currents(), 3.3, True)
    assert result["r"] == pytest.approx(2.0)
    assert result["idsat_n_ua_per_um"] == pytest.approx(400 / mobility.PROBE_WIDTH_UM)
    assert result["cg_n_ff_per_um"] == pytest.approx(2.0 / mobility.PROBE_WIDTH_UM)
    assert result["cg_p_ff_per_um"] == pytest.approx(1.0 / mobility.PROBE_WIDTH_UM)
    assert (result["k2_n"], result["k4_n"], result["k2_p"]) == pytest.approx((0.64, 0.36, 0.5))


def test_missing_mobility_figure_is_an_error_not_zero():
    with pytest.raises(spice.SpiceError, match="idsat_p not printed"):
        mobility.mobility_result(spice.Figures({"idsat_n": 4e-4}, "deck"), 3.3, False)


def test_missing_stack_figure_is_an_error_not_zero():
    figures = currents()
    del figures["k4_n_4"]
    with pytest.raises(spice.SpiceError, match="k4_n_4 not printed"):
        mobility.mobility_result(figures, 3.3, False)


def test_reversed_current_fails():
    with pytest.raises(mobility.SizingError, match="idsat_p"):
        mobility.mobility_result(currents(idsat_p=-2e-4), 3.3, False)


@pytest.mark.parametrize("stacked, fails", [(2.999e-4, False), (3e-4, True), (3.3e-4, True)])
def test_stack_carrying_as_much_as_one_device_fails(stacked, fails):
    figures = currents(k2_n_2=stacked)
    if fails:
        with pytest.raises(mobility.SizingError, match="k2_n"):
            mobility.stack_ratio(figures, "k2_n")
    else:
        assert mobility.stack_ratio(figures, "k2_n") == pytest.approx(0.99967, rel=1e-4)


def test_reversed_stack_current_fails():
    with pytest.raises(mobility.SizingError, match="k2_p: stack currents"):
        mobility.stack_ratio(currents(k2_p_2=-7.5e-5), "k2_p")


def test_gate_capacitance_weights_pmos_by_r():
    assert mobility.gate_capacitance(2.0, 1.0, 2.0) == pytest.approx(4 / 3)


def test_deck_holds_each_stack_with_bodies_as_in_the_cells():
    corner = spice.find_corner("3v3", "tt")
    lines = mobility.mobility_deck(corner, False).splitlines()
    stacks = [line for line in lines if line.startswith("Xk")]
    assert len(stacks) == 1 + 2 + 1 + 4 + 1 + 2
    assert f"Xk4_n_4_0 k4_n_4_top pwr k4_n_4_1 0 {NFET} w=1 l=0.5" in stacks
    assert f"Xk4_n_4_3 k4_n_4_3 pwr 0 0 {NFET} w=1 l=0.5" in stacks
    assert f"Xk2_p_2_0 k2_p_2_1 0 k2_p_2_top pwr {PFET} w=1 l=0.5" in stacks
    assert f"Xk2_p_2_1 0 0 k2_p_2_1 pwr {PFET} w=1 l=0.5" in stacks
    assert "Vk2_p_2 pwr k2_p_2_top 0" in lines
    assert "let k4_n_4 = i(vk4_n_4)" in lines
    assert "tran 5p 6n" not in lines


# BUILT STUDY

@pytest.mark.parametrize("supply", ["3v3", "5v0"])
def test_study_prints_mobility_and_stack_ratios(study, supply):
    assert figure(study, f"mobility.r_{supply}") > 1
    k2 = figure(study, f"stack.k2_n_{supply}")
    k4 = figure(study, f"stack.k4_n_{supply}")
    assert 0.5 < k2 < 1 and 0.25 < k4 < k2
    assert 0 < figure(study, f"stack.k2_p_{supply}") < 1


# SECOND SIMULATION AT TT

CHECK_WIDTH_UM = 2.0
CHARGE_CURRENT_UA = 2.0


@pytest.fixture(scope="module")
def tt_check(study, tmp_path_factory):
    corner = spice.find_corner("3v3", "tt")
    vdd = corner.vdd
    wp = round(CHECK_WIDTH_UM * figure(study, "mobility.r_3v3"), 2)
    deck = "\n".join([
        spice.deck_header("diode-connected devices and a gate charged by a current", corner),
        "Vs s 0 0",
        "Vmn s dn 0",
        f"XMN dn dn 0 0 {NFET} w={CHECK_WIDTH_UM:g} l=0.5",
        "Vmp s sp 0",
        f"XMP 0 0 sp sp {PFET} w={CHECK_WIDTH_UM:g} l=0.5",
        f"Vpw pw 0 {vdd:g}",
        f"Iq 0 gq PWL(0 0 1n 0 1.001n {CHARGE_CURRENT_UA:g}u)",
        f"XQN qo gq 0 0 {NFET} w={CHECK_WIDTH_UM:g} l=0.5",
        f"XQP qo gq pw pw {PFET} w={wp:.2f} l=0.5",
        "Rq gq 0 1e15",
        ".control",
        f"dc Vs 0 {vdd + 0.1:g} 0.05",
        f"meas dc current_n find i(vmn) at={vdd:g}",
        f"meas dc current_p find i(vmp) at={vdd:g}",
        spice.echo_figures({"current_n": "current_n", "current_p": "current_p"}),
        "tran 10p 60n",
        f"meas tran charged when v(gq)={vdd:g} rise=1",
        spice.echo_figures({"charged": "charged"}),
        "quit",
        ".endc",
        ".end",
    ])
    figures = spice.run(tmp_path_factory.mktemp("tt_check"), deck, ["current_n", "current_p", "charged"])
    return figures, wp, vdd


def test_currents_and_r_against_dc_sweep(study, tt_check):
    figures, _, _ = tt_check
    current_n = figures["current_n"] * 1e6 / CHECK_WIDTH_UM
    current_p = figures["current_p"] * 1e6 / CHECK_WIDTH_UM
    assert figure(study, "mobility.idsat_n_3v3_ua_per_um") == pytest.approx(current_n, rel=0.02)
    assert figure(study, "mobility.idsat_p_3v3_ua_per_um") == pytest.approx(current_p, rel=0.02)
    assert figure(study, "mobility.r_3v3") == pytest.approx(current_n / current_p, rel=0.02)


def test_gate_capacitance_against_current_charging(study, tt_check):
    figures, wp, vdd = tt_check
    # The current starts halfway through its 1 ps ramp. The 1e15 ohm bias
    # resistor only sets the gate at 0 V for the operating point and takes
    # about 3 fA of the 2 uA at the top of the swing.
    charge_fc = CHARGE_CURRENT_UA * (figures["charged"] * 1e9 - 1.0005)
    cg = charge_fc / vdd / (CHECK_WIDTH_UM + wp)
    assert figure(study, "mobility.cg_ff_per_um") == pytest.approx(cg, rel=0.03)


# STACK RATIO FROM SINGLE DEVICES

SWEEP_STEP_V = 0.005


def crossing(lower, upper):
    """Middle node where the lower device (drain at the node) and the upper one
    (source at the node) carry the same current, by linear interpolation."""
    previous = None
    for (node, low), (_, high) in zip(lower, upper):
        difference = low - high
        if previous is not None and (previous[1] < 0) != (difference < 0):
            share = previous[1] / (previous[1] - difference)
            current = previous[2] + share * (low - previous[2])
            return previous[0] + share * (node - previous[0]), current
        previous = (node, difference, low)
    raise AssertionError("the two currents never cross")


def test_crossing_by_hand_in_either_order():
    lower = [(0.0, 0.0), (1.0, 2.0), (2.0, 4.0)]
    upper = [(0.0, 3.0), (1.0, 2.5), (2.0, 2.0)]
    node, current = crossing(lower, upper)
    assert node == pytest.approx(1.2) and current == pytest.approx(2.4)
    node, current = crossing(upper, lower)
    assert node == pytest.approx(1.2) and current == pytest.approx(2.4)


def single_device_deck(corner, kind):
    vdd = corner.vdd
    model, gate, body = (NFET, f"{vdd:g}", "0") if kind == "n" else (PFET, "0", f"{vdd:g}")
    # The lower device of a stack of two has the middle node above it, the
    # upper one has it below. Each sits on a node of its own, both swept alike.
    if kind == "n":
        lower = f"XL node_a g 0 b {model} w=1 l=0.5"
        upper = f"XU pwr g node_b b {model} w=1 l=0.5"
    else:
        lower = f"XL 0 g node_a b {model} w=1 l=0.5"
        upper = f"XU node_b g pwr b {model} w=1 l=0.5"
    return "\n".join([
        spice.deck_header(f"single {kind} devices for k_2 at {corner.name}", corner),
        f"Vpwr pwr 0 {vdd:g}",
        f"Vg g 0 {gate}",
        f"Vb b 0 {body}",
        "Vnode node 0 0",
        "Vlow node node_a 0",
        "Vup node node_b 0",
        lower,
        upper,
        ".control",
        f"dc Vnode 0 {vdd:g} {SWEEP_STEP_V:g}",
        "let lower = i(vlow)",
        "let upper = -i(vup)",
        "print v(node) lower upper > sweep.txt",
        "quit",
        ".endc",
        ".end",
    ])


@pytest.mark.parametrize("kind, name", [("n", "k2_n_3v3"), ("p", "k2_p_3v3")])
def test_k2_against_middle_node_of_single_devices(study, tmp_path, kind, name):
    corner = spice.find_corner("3v3", "tt")
    run_dir = tmp_path / f"single_{kind}"
    deck = single_device_deck(corner, kind)
    spice.run(run_dir, deck)
    points = []
    for line in (run_dir / "sweep.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0].isdigit():
            points.append(tuple(float(field) for field in fields[2:]))
    assert len(points) > 0.9 * corner.vdd / SWEEP_STEP_V
    lower = [(node, abs(current)) for node, current, _ in points]
    upper = [(node, abs(current)) for node, _, current in points]
    node, current = crossing(lower, upper)
    single = max(current for _, current in upper)  # the upper device with its source at 0 V
    assert 0 < node < corner.vdd
    assert figure(study, f"stack.{name}") == pytest.approx(current / single, rel=0.02)

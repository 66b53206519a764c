import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from choxstack import spice

RUNS = spice.ROOT / "build" / "runs"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

LENGTH_UM = 0.5
# Current per um changes by up to 9 % between 0.42 um and 20 um in these
# models, so the probe devices sit among the cell's own widths.
PROBE_WIDTH_UM = 1.0
MIN_WIDTH_HUNDREDTHS = 42  # 0.42 um
LOAD_FF = 10.0
RAMP_NS = 0.5
DELAY_SPEC = "and4a_delay"
SEARCH_STEPS = 200

INPUTS = "abcd"
EDGES = ("rise", "fall")
START_NS = 1.0
HOLD_NS = 5.0  # between the input edges and after the last


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Sizing:
    w0: float
    w1: float
    nand4_nmos: float
    nand4_pmos: float
    inv_nmos: float
    inv_pmos: float


# WIDTH RULES

def hundredths_up(width):
    return math.ceil(round(width * 100, 6))


def round_width(width):
    return max(hundredths_up(width), MIN_WIDTH_HUNDREDTHS) / 100


def first_unit_width(r):
    return hundredths_up(MIN_WIDTH_HUNDREDTHS / 100 / r) / 100


def unit_widths(first, steps=SEARCH_STEPS):
    start = hundredths_up(first)
    return [(start + step) / 100 for step in range(steps)]


# Equal stage efforts for the NAND4 and the inverter ("Method of Logical
# Effort" in "CMOS Technology and Logic Gates"). The NAND4 stage effort is
# g h = ((4 + r) / (1 + r)) * Cg (1 + r) W1 / (Cg (4 + r) W0) = W1 / W0, the
# inverter's is CL / (Cg (1 + r) W1), and setting them equal gives
# W1 = sqrt(W0 CL / (Cg (1 + r))).
def inverter_width(w0, r, cg_ff_per_um, load_ff=LOAD_FF):
    return math.sqrt(w0 * load_ff / (cg_ff_per_um * (1 + r)))


def size_cell(w0, r, cg_ff_per_um, load_ff=LOAD_FF):
    w1 = inverter_width(w0, r, cg_ff_per_um, load_ff)
    return Sizing(
        w0=w0,
        w1=w1,
        nand4_nmos=round_width(4 * w0),
        nand4_pmos=round_width(r * w0),
        inv_nmos=round_width(w1),
        inv_pmos=round_width(r * w1),
    )


# DELAY SEARCH

def worst_delay(delays):
    arcs = [(pin, edge) for pin in INPUTS for edge in EDGES]
    missing = [f"{pin} {edge}" for pin, edge in arcs if (pin, edge) not in delays]
    if missing:
        raise SizingError(f"delay arcs missing: {', '.join(missing)}")
    worst = max(arcs, key=lambda arc: delays[arc])
    return worst, delays[worst]


def search_unit_width(candidates, limit_ns, delay_of):
    for step in range(len(candidates)):
        delay = delay_of(step)
        if delay <= limit_ns:
            return step, delay
    raise SizingError(
        f"no unit width from {candidates[0]:.2f} to {candidates[-1]:.2f} um "
        f"meets {limit_ns} ns in {len(candidates)} steps"
    )


def delay_limit(limits=spice.LIMITS["3v3"], name=DELAY_SPEC):
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{limits}: file not found") from None
    for spec in table.get("spec", []):
        if spec.get("name") == name:
            if "max" not in spec:
                raise SizingError(f"{limits}: {name} has no max")
            return float(spec["max"])
    raise SizingError(f"{limits}: no spec {name}")


# MOBILITY DECK

def mobility_deck(corner, gate_charge):
    vdd = corner.vdd
    lines = [
        spice.deck_header(f"chox mobility at {corner.name} {vdd:g} V", corner),
        "* SATURATED DRAIN CURRENT",
        f"Vpwr pwr 0 {vdd:g}",
        f"Vnd nd 0 {vdd:g}",
        f"Vng ng 0 {vdd:g}",
        f"XMN nd ng 0 0 {NFET} w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
        "Vpd pd 0 0",
        "Vpg pg 0 0",
        f"XMP pd pg pwr pwr {PFET} w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
        "",
    ]
    if gate_charge:
        lines += [
            "* GATE CHARGE",
            f"Vin in 0 PWL(0 0 1n 0 2n {vdd:g})",
            "Vqn in gn 0",
            "Vqp in gp 0",
            f"XCN out gn 0 0 {NFET} w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
            f"XCP out gp pwr pwr {PFET} w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
            "",
        ]
    lines += [
        ".control",
        "op",
        "let idsat_n = -i(vnd)",
        "let idsat_p = i(vpd)",
        spice.echo_figures({"idsat_n": "idsat_n", "idsat_p": "idsat_p"}),
    ]
    if gate_charge:
        lines += [
            "tran 5p 6n",
            "meas tran charge_n integ i(vqn) from=0 to=6n",
            "meas tran charge_p integ i(vqp) from=0 to=6n",
            spice.echo_figures({"charge_n": "charge_n", "charge_p": "charge_p"}),
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def mobility_result(figures, vdd, gate_charge):
    names = ["idsat_n", "idsat_p"] + (["charge_n", "charge_p"] if gate_charge else [])
    values = {name: figures[name] for name in names}
    for name, value in values.items():
        if value <= 0:
            raise SizingError(f"{name} = {value} is not positive")

    result = {
        "idsat_n_ua_per_um": values["idsat_n"] * 1e6 / PROBE_WIDTH_UM,
        "idsat_p_ua_per_um": values["idsat_p"] * 1e6 / PROBE_WIDTH_UM,
    }
    result["r"] = result["idsat_n_ua_per_um"] / result["idsat_p_ua_per_um"]
    if gate_charge:
        result["cg_n_ff_per_um"] = values["charge_n"] * 1e15 / vdd / PROBE_WIDTH_UM
        result["cg_p_ff_per_um"] = values["charge_p"] * 1e15 / vdd / PROBE_WIDTH_UM
    return result


def measure_mobility(supply, gate_charge):
    corner = spice.find_corner(supply, "tt")
    figures = spice.run(RUNS / f"mobility_tt_{supply}", mobility_deck(corner, gate_charge))
    return mobility_result(figures, corner.vdd, gate_charge)


def gate_capacitance(cg_n, cg_p, r):
    # Weighted by r so that Cg (1 + r) W is the input capacitance of an
    # inverter with Wn = W and Wp = r W.
    return (cg_n + r * cg_p) / (1 + r)


# SEARCH DECK

def arc_measure(pin, edge, vdd):
    half = vdd / 2
    return (
        f"meas tran tpd_{edge}_{pin} trig v(in) val={half:g} {edge}=1 "
        f"targ v(x{pin}) val={half:g} {edge}=1"
    )


def instance_line(pin):
    inputs = ["in" if other == pin else "vpwr" for other in INPUTS]
    return f"Xdut{pin} {' '.join(inputs)} x{pin} vpwr 0 chox_and4a"


def search_deck(corner, candidates, limit_ns):
    vdd = corner.vdd
    rise = START_NS
    fall = START_NS + HOLD_NS
    stop = fall + HOLD_NS
    first = candidates[0]
    lists = {
        "nand4_nmos_w": [sizing.nand4_nmos for sizing in candidates],
        "nand4_pmos_w": [sizing.nand4_pmos for sizing in candidates],
        "inv_nmos_w": [sizing.inv_nmos for sizing in candidates],
        "inv_pmos_w": [sizing.inv_pmos for sizing in candidates],
    }
    lines = [
        spice.deck_header(f"chox_and4a unit width search at {corner.name} {vdd:g} V", corner),
        f".param nand4_nmos_w={first.nand4_nmos:.2f} nand4_pmos_w={first.nand4_pmos:.2f}"
        f" inv_nmos_w={first.inv_nmos:.2f} inv_pmos_w={first.inv_pmos:.2f}",
        "",
        "* NAND4 AND INVERTER",
        ".subckt chox_and4a A B C D X VPWR VGND",
        f"XMNA s1 A VGND VGND {NFET} w={{nand4_nmos_w}} l={LENGTH_UM:g}",
        f"XMNB s2 B s1 VGND {NFET} w={{nand4_nmos_w}} l={LENGTH_UM:g}",
        f"XMNC s3 C s2 VGND {NFET} w={{nand4_nmos_w}} l={LENGTH_UM:g}",
        f"XMND nand D s3 VGND {NFET} w={{nand4_nmos_w}} l={LENGTH_UM:g}",
        f"XMPA nand A VPWR VPWR {PFET} w={{nand4_pmos_w}} l={LENGTH_UM:g}",
        f"XMPB nand B VPWR VPWR {PFET} w={{nand4_pmos_w}} l={LENGTH_UM:g}",
        f"XMPC nand C VPWR VPWR {PFET} w={{nand4_pmos_w}} l={LENGTH_UM:g}",
        f"XMPD nand D VPWR VPWR {PFET} w={{nand4_pmos_w}} l={LENGTH_UM:g}",
        f"XMNX X nand VGND VGND {NFET} w={{inv_nmos_w}} l={LENGTH_UM:g}",
        f"XMPX X nand VPWR VPWR {PFET} w={{inv_pmos_w}} l={LENGTH_UM:g}",
        ".ends",
        "",
        "* BENCH",
        # One instance per input, so that each rising arc starts from the
        # operating point with its input low. The stack nodes above a low
        # input keep charging for microseconds, and a shorter history would
        # make the rising arcs look faster.
        f"Vpwr vpwr 0 {vdd:g}",
        f"Vin in 0 PWL(0 0 {rise:g}n 0 {rise + RAMP_NS:g}n {vdd:g}"
        f" {fall:g}n {vdd:g} {fall + RAMP_NS:g}n 0)",
        *[instance_line(pin) for pin in INPUTS],
        *[f"Cload{pin} x{pin} 0 {LOAD_FF:g}f" for pin in INPUTS],
        "",
        ".control",
        *[f"compose {name}_list values {' '.join(f'{w:.2f}' for w in widths)}"
          for name, widths in lists.items()],
        f"let count = {len(candidates)}",
        f"let limit = {limit_ns:g}n",
        "let step = 0",
        "while step < count",
    ]
    for name in lists:
        lines += [f"let width = {name}_list[step]", f"alterparam {name} = $&width"]
    arcs = [(pin, edge) for pin in INPUTS for edge in EDGES]
    lines += [
        "reset",
        "save in " + " ".join(f"x{pin}" for pin in INPUTS),
        f"tran 5p {stop:g}n",
        *[arc_measure(pin, edge, vdd) for pin, edge in arcs],
        spice.echo_figures({f"tpd_{edge}_{pin}_$&step": f"tpd_{edge}_{pin}" for pin, edge in arcs}),
        # The loop stops at the first pass only to save time. The pick is
        # made again from the printed delays.
        "compose arcs values " + " ".join(f"$&tpd_{edge}_{pin}" for pin, edge in arcs),
        "if vecmax(arcs) le limit",
        "break",
        "end",
        "destroy all",
        "let step = step + 1",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def step_delays(figures, step):
    return {
        (pin, edge): figures[f"tpd_{edge}_{pin}_{step}"] * 1e9
        for pin in INPUTS for edge in EDGES
    }


def search(r, cg_ff_per_um, limit_ns, steps=SEARCH_STEPS):
    corner = spice.find_corner("3v3", "ss")
    widths = unit_widths(first_unit_width(r), steps)
    candidates = [size_cell(w0, r, cg_ff_per_um) for w0 in widths]
    figures = spice.run(RUNS / "mobility_ss_search", search_deck(corner, candidates, limit_ns))

    def delay_of(step):
        return worst_delay(step_delays(figures, step))[1]

    step, _ = search_unit_width(widths, limit_ns, delay_of)
    return candidates[step], step_delays(figures, step), step + 1


# REPORT

def main():
    limit_ns = delay_limit()
    with ThreadPoolExecutor(max_workers=2) as pool:
        low = pool.submit(measure_mobility, "3v3", True)
        high = pool.submit(measure_mobility, "5v0", False)
        at_3v3 = low.result()
        r = at_3v3["r"]
        cg = gate_capacitance(at_3v3["cg_n_ff_per_um"], at_3v3["cg_p_ff_per_um"], r)
        sizing, delays, steps = search(r, cg, limit_ns)
        at_5v0 = high.result()

    _, delay = worst_delay(delays)
    rise = max(delays[pin, "rise"] for pin in INPUTS)
    fall = max(delays[pin, "fall"] for pin in INPUTS)

    report = [
        ("mobility.idsat_n_3v3_ua_per_um", f"{at_3v3['idsat_n_ua_per_um']:.2f}"),
        ("mobility.idsat_p_3v3_ua_per_um", f"{at_3v3['idsat_p_ua_per_um']:.2f}"),
        ("mobility.r_3v3", f"{r:.4f}"),
        ("mobility.idsat_n_5v0_ua_per_um", f"{at_5v0['idsat_n_ua_per_um']:.2f}"),
        ("mobility.idsat_p_5v0_ua_per_um", f"{at_5v0['idsat_p_ua_per_um']:.2f}"),
        ("mobility.r_5v0", f"{at_5v0['r']:.4f}"),
        ("mobility.cg_n_ff_per_um", f"{at_3v3['cg_n_ff_per_um']:.4f}"),
        ("mobility.cg_p_ff_per_um", f"{at_3v3['cg_p_ff_per_um']:.4f}"),
        ("mobility.cg_ff_per_um", f"{cg:.4f}"),
        ("sizing.limit_ns", f"{limit_ns:g}"),
        ("sizing.load_ff", f"{LOAD_FF:g}"),
        ("sizing.first_w0_um", f"{first_unit_width(r):.2f}"),
        ("sizing.steps", f"{steps}"),
        ("sizing.w0_um", f"{sizing.w0:.2f}"),
        ("sizing.w1_um", f"{sizing.w1:.4f}"),
        ("sizing.tpd_ss_ns", f"{delay:.4f}"),
        ("sizing.tpd_rise_ss_ns", f"{rise:.4f}"),
        ("sizing.tpd_fall_ss_ns", f"{fall:.4f}"),
        ("chox_and4a.nand4_nmos_w_um", f"{sizing.nand4_nmos:.2f}"),
        ("chox_and4a.nand4_pmos_w_um", f"{sizing.nand4_pmos:.2f}"),
        ("chox_and4a.inv_nmos_w_um", f"{sizing.inv_nmos:.2f}"),
        ("chox_and4a.inv_pmos_w_um", f"{sizing.inv_pmos:.2f}"),
    ]
    for name, value in report:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, SizingError) as error:
        sys.exit(f"mobility: {error}")

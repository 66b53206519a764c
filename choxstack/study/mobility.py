from choxstack import spice

RUNS = spice.ROOT / "build" / "runs"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

LENGTH_UM = 0.5
# Current per um changes by up to 9 % between 0.42 um and 20 um in these
# models, so the probe devices sit among the cell's own widths.
PROBE_WIDTH_UM = 1.0
LOAD_FF = 10.0
RAMP_NS = 0.5

# Devices in series for each stack ratio, with every gate on and the supply
# across the whole stack.
STACKS = {"k2_n": ("n", 2), "k4_n": ("n", 4), "k2_p": ("p", 2)}


class SizingError(Exception):
    pass


# DECK

def stack_lines(name, kind, count, vdd):
    # NMOS stacks run from pwr down to ground with their bodies grounded, and
    # PMOS stacks from pwr down with their bodies at pwr, as in the cells.
    model, gate, body = (NFET, "pwr", "0") if kind == "n" else (PFET, "0", "pwr")
    lines = []
    for size in (1, count):
        nodes = [f"{name}_{size}_top"] + [f"{name}_{size}_{index}" for index in range(1, size)] + ["0"]
        lines.append(f"V{name}_{size} pwr {nodes[0]} 0")
        for index in range(size):
            upper, lower = nodes[index], nodes[index + 1]
            drain, source = (upper, lower) if kind == "n" else (lower, upper)
            lines.append(f"X{name}_{size}_{index} {drain} {gate} {source} {body} {model}"
                         f" w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}")
    return lines


def mobility_deck(corner, gate_charge):
    vdd = corner.vdd
    lines = [
        spice.deck_header(f"chox mobility and stack ratios at {corner.name} {vdd:g} V", corner),
        "* SATURATED DRAIN CURRENT",
        f"Vpwr pwr 0 {vdd:g}",
        f"Vnd nd 0 {vdd:g}",
        f"Vng ng 0 {vdd:g}",
        f"XMN nd ng 0 0 {NFET} w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
        "Vpd pd 0 0",
        "Vpg pg 0 0",
        f"XMP pd pg pwr pwr {PFET} w={PROBE_WIDTH_UM:g} l={LENGTH_UM:g}",
        "",
        "* STACKS",
    ]
    for name, (kind, count) in STACKS.items():
        lines += stack_lines(name, kind, count, vdd)
    lines.append("")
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
    currents = {"idsat_n": "idsat_n", "idsat_p": "idsat_p"}
    lines += [
        ".control",
        "op",
        "let idsat_n = -i(vnd)",
        "let idsat_p = i(vpd)",
    ]
    for name, (_, count) in STACKS.items():
        for size in (1, count):
            lines.append(f"let {name}_{size} = i(v{name}_{size})")
            currents[f"{name}_{size}"] = f"{name}_{size}"
    lines.append(spice.echo_figures(currents))
    if gate_charge:
        lines += [
            "tran 5p 6n",
            "meas tran charge_n integ i(vqn) from=0 to=6n",
            "meas tran charge_p integ i(vqp) from=0 to=6n",
            spice.echo_figures({"charge_n": "charge_n", "charge_p": "charge_p"}),
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


# FIGURES

def stack_ratio(figures, name):
    count = STACKS[name][1]
    single, stacked = figures[f"{name}_1"], figures[f"{name}_{count}"]
    if single <= 0 or stacked <= 0:
        raise SizingError(f"{name}: stack currents {stacked:g} A and {single:g} A are not both positive")
    ratio = stacked / single
    if ratio >= 1:
        raise SizingError(f"{name} = {ratio:.4g}: {count} devices in series carry no less than one")
    return ratio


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
    for name in STACKS:
        result[name] = stack_ratio(figures, name)
    if gate_charge:
        result["cg_n_ff_per_um"] = values["charge_n"] * 1e15 / vdd / PROBE_WIDTH_UM
        result["cg_p_ff_per_um"] = values["charge_p"] * 1e15 / vdd / PROBE_WIDTH_UM
    return result


def measure_mobility(supply, gate_charge, runs=RUNS):
    corner = spice.find_corner(supply, "tt")
    figures = spice.run(runs / f"mobility_tt_{supply}", mobility_deck(corner, gate_charge))
    return mobility_result(figures, corner.vdd, gate_charge)


def gate_capacitance(cg_n, cg_p, r):
    # Weighted by r so that Cg (1 + r) W is the input capacitance of an
    # inverter with Wn = W and Wp = r W.
    return (cg_n + r * cg_p) / (1 + r)

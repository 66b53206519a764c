import math
import re
from pathlib import Path

import pytest

from choxstack import spice

ROOT = spice.ROOT
BENCH = ROOT / "benches" / "and4a.sp"
EXTRACTED = ROOT / "build" / "extracted" / "chox_and4a.spice"
STAND_IN = Path(__file__).parent / "cases" / "bench" / "stand_in.spice"

FIGURES = ("tpd_ns", "tpd_late_ns", "rise_fall_ratio", "sleep_pa", "cin_ff")
INPUTS = "abcd"
EDGES = ("rise", "fall")
RAMP_NS = 0.5
LOAD_FF = 10
HOLD_NS = 4.5
CHARGE_CURRENT_UA = 2.0


# BENCH RUNS

def bench_deck(corner, cell, options=None, params=(), models=True):
    title, *body = BENCH.read_text().splitlines()
    if models:
        header = spice.deck_header(title, corner, options)
    else:
        header = "\n".join([title, f".options {options or spice.read_options()}", f".temp {corner.temp:g}", ""])
    return "\n".join([header, f'.include "{cell}"', f".param vdd={corner.vdd:g}", *params, *body])


def run_bench(run_dir, corner, cell, **settings):
    return spice.run(run_dir, bench_deck(corner, cell, **settings), FIGURES)


def with_lower_gmin(options):
    match = re.search(r"\bgmin=(\S+)", options)
    if match is None:
        pytest.fail(f"[spice] options {options!r} set no gmin")
    return options.replace(match[0], f"gmin={float(match[1]) / 10:g}")


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    return EXTRACTED


@pytest.fixture(scope="module")
def tt_bench(extracted, tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("bench_tt"), spice.find_corner("3v3", "tt"), extracted)


@pytest.fixture(scope="module")
def ff_bench(extracted, tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("bench_ff"), spice.find_corner("3v3", "ff"), extracted)


def test_bench_prints_the_five_figures(tt_bench):
    assert sorted(tt_bench) == sorted(FIGURES)


def test_rival_benches_are_the_bench_of_a():
    # Every variant is measured by the same deck, so that their figures compare.
    text = BENCH.read_text()
    for rival in sorted(BENCH.parent.glob("and4*.sp")):
        cell = f"chox_{rival.stem}"
        assert rival.read_text() == text.replace("chox_and4a", cell), rival.name


def test_bench_measures_are_all_used():
    text = BENCH.read_text()
    names = re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+)", text)
    assert names
    unused = [name for name in names if len(re.findall(rf"(?i)\b{name}\b", text)) < 2]
    assert not unused


# SLEEP CURRENT AND GMIN

def test_sleep_current_holds_when_gmin_drops_a_decade(ff_bench, extracted, tmp_path):
    options = spice.read_options()
    lower = with_lower_gmin(options)
    reduced = run_bench(tmp_path / "gmin", spice.find_corner("3v3", "ff"), extracted, options=lower)["sleep_pa"]
    configured = ff_bench["sleep_pa"]
    assert configured > 0
    assert abs(reduced - configured) < 0.05 * configured, (
        f"sleep_pa at ff is {configured} pA with {options} and {reduced} pA with {lower}")


def probed_netlist(text):
    lines, probes = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            device = words[0].lower()
            for index in range(1, 5):
                if words[index].upper() == "VPWR":
                    node = f"pwr_{device}_{index}"
                    probes.append(f"V{node} VPWR {node} 0")
                    words[index] = node
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            lines += probes
        lines.append(line)
    if not probes:
        pytest.fail("no device of the extracted netlist is on VPWR")
    return "\n".join(lines), [probe.split()[0].lower() for probe in probes]


def test_sleep_current_against_sum_of_device_currents(ff_bench, extracted, tmp_path):
    corner = spice.find_corner("3v3", "ff")
    netlist, probes = probed_netlist(extracted.read_text())
    run_dir = tmp_path / "devices"
    run_dir.mkdir()
    (run_dir / "probed.spice").write_text(netlist)
    total = " + ".join(f"i(v.xsleep.{probe})" for probe in probes)
    deck = "\n".join([
        spice.deck_header("chox_and4a with every VPWR terminal on its own source", corner),
        '.include "probed.spice"',
        f"Vsupply supply 0 {corner.vdd:g}",
        "Xsleep 0 0 0 0 x supply 0 chox_and4a",
        ".control",
        "op",
        f"let devices_pa = ({total}) * 1e12",
        spice.echo_figures({"devices_pa": "devices_pa"}),
        "quit",
        ".endc",
        ".end",
    ])
    devices = spice.run(run_dir, deck, ["devices_pa"])["devices_pa"]
    assert ff_bench["sleep_pa"] == pytest.approx(devices, rel=0.02)


# SECOND SIMULATION AT TT

def instance(name, pin, node, output):
    inputs = [node if other == pin else "supply" for other in INPUTS]
    return f"{name} {' '.join(inputs)} {output} supply 0 chox_and4a"


def waveform_deck(corner, cell):
    vdd = corner.vdd
    lines = [
        spice.deck_header("chox_and4a arcs and pin charging, one instance per input", corner),
        f'.include "{cell}"',
        f"Vsupply supply 0 {vdd:g}",
        f"Vin in 0 PULSE(0 {vdd:g} 1n {RAMP_NS:g}n {RAMP_NS:g}n {HOLD_NS:g}n 40n)",
    ]
    for pin in INPUTS:
        lines += [
            instance(f"Xarc_{pin}", pin, "in", f"out_{pin}"),
            f"Carc_{pin} out_{pin} 0 {LOAD_FF:g}f",
            f"Iq_{pin} 0 q_{pin} PWL(0 0 1n 0 1.001n {CHARGE_CURRENT_UA:g}u)",
            f"Rq_{pin} q_{pin} 0 1e15",
            instance(f"Xcharge_{pin}", pin, f"q_{pin}", f"charged_{pin}"),
            f"Cq_{pin} charged_{pin} 0 {LOAD_FF:g}f",
        ]
    vectors = ["v(in)"] + [f"v(out_{pin})" for pin in INPUTS] + [f"v(q_{pin})" for pin in INPUTS]
    lines += [
        ".control",
        "set wr_singlescale",
        "tran 5p 12n",
        f"wrdata waveforms.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines), ["time"] + vectors


def read_waveforms(path, names):
    columns = [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != len(names):
            pytest.fail(f"{path}:{number}: {len(words)} columns, not {len(names)}")
        for column, word in zip(columns, words):
            column.append(float(word))
    if not columns[0]:
        pytest.fail(f"{path} holds no samples")
    return dict(zip(names, columns))


def crossing(times, values, level, edge, after=0.0):
    for index in range(1, len(times)):
        before, now = values[index - 1], values[index]
        if times[index] <= after:
            continue
        if (before < level <= now) if edge == "rise" else (before > level >= now):
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    pytest.fail(f"no {edge} through {level} V after {after} s")


@pytest.fixture(scope="module")
def tt_waveforms(extracted, tmp_path_factory):
    corner = spice.find_corner("3v3", "tt")
    run_dir = tmp_path_factory.mktemp("waveforms_tt")
    deck, names = waveform_deck(corner, extracted)
    spice.run(run_dir, deck)
    waves = read_waveforms(run_dir / "waveforms.txt", names)
    time, half = waves["time"], corner.vdd / 2

    starts = {"rise": crossing(time, waves["v(in)"], half, "rise")}
    starts["fall"] = crossing(time, waves["v(in)"], half, "fall", starts["rise"])
    delays = {
        (pin, edge): (crossing(time, waves[f"v(out_{pin})"], half, edge, starts[edge]) - starts[edge]) * 1e9
        for pin in INPUTS for edge in EDGES
    }

    # The current starts halfway through its 1 ps ramp.
    charges = {
        pin: CHARGE_CURRENT_UA * (crossing(time, waves[f"v(q_{pin})"], corner.vdd, "rise") * 1e9 - 1.0005)
        for pin in INPUTS
    }
    return delays, {pin: charge / corner.vdd for pin, charge in charges.items()}


def test_delay_against_waveforms(tt_bench, tt_waveforms):
    delays, _ = tt_waveforms
    assert tt_bench["tpd_ns"] == pytest.approx(max(delays.values()), rel=0.02)


def test_late_delay_against_waveforms(tt_bench, tt_waveforms):
    delays, _ = tt_waveforms
    assert tt_bench["tpd_late_ns"] == pytest.approx(delays["d", "rise"], rel=0.02)


def test_edge_balance_against_waveforms(tt_bench, tt_waveforms):
    delays, _ = tt_waveforms
    assert tt_bench["rise_fall_ratio"] == pytest.approx(delays["d", "rise"] / delays["d", "fall"], rel=0.02)


def test_input_capacitance_against_current_charging(tt_bench, tt_waveforms):
    _, capacitances = tt_waveforms
    assert tt_bench["cin_ff"] == pytest.approx(max(capacitances.values()), rel=0.03)


# STAND-IN CELL

TAUS_NS = {
    ("a", "rise"): 0.10, ("b", "rise"): 0.11, ("c", "rise"): 0.12, ("d", "rise"): 0.13,
    ("a", "fall"): 0.14, ("b", "fall"): 0.15, ("c", "fall"): 0.16, ("d", "fall"): 0.17,
}
SLOW_TAU_NS = 0.4
CAPS_FF = {"a": 2.0, "b": 3.0, "c": 4.0, "d": 3.5}
LEAK_OHM = 1e12


def ramp_delay_ns(tau, ramp=RAMP_NS):
    # 50 % delay of a first-order lag behind a unit ramp, by bisection
    def level(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)

    low, high = 0.0, ramp + 20 * tau
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return (low + high) / 2 - ramp / 2


# The stand-in holds no kit device, so its runs skip loading the models.
def run_stand_in(run_dir, taus=TAUS_NS, caps=CAPS_FF):
    values = [f"tau_{edge}_{pin}={tau:g}n" for (pin, edge), tau in taus.items()]
    values += [f"cin_{pin}={cap:g}f" for pin, cap in caps.items()]
    values.append(f"leak={LEAK_OHM:g}")
    corner = spice.find_corner("3v3", "tt")
    return run_bench(run_dir, corner, STAND_IN, params=[".param " + " ".join(values)], models=False)


@pytest.mark.parametrize("slow", [("a", "rise"), ("d", "rise"), ("a", "fall"), ("d", "fall")])
def test_delay_picks_slowest_arc(tmp_path, slow):
    taus = dict(TAUS_NS)
    taus[slow] = SLOW_TAU_NS
    figures = run_stand_in(tmp_path / "stand_in", taus)
    delays = {arc: ramp_delay_ns(tau) for arc, tau in taus.items()}
    assert figures["tpd_ns"] == pytest.approx(ramp_delay_ns(SLOW_TAU_NS), rel=1e-3)
    assert figures["tpd_late_ns"] == pytest.approx(delays["d", "rise"], rel=1e-3)
    assert figures["rise_fall_ratio"] == pytest.approx(delays["d", "rise"] / delays["d", "fall"], rel=1e-3)


@pytest.mark.parametrize("largest", ["a", "d"])
def test_input_capacitance_picks_largest_pin(tmp_path, largest):
    caps = dict(CAPS_FF)
    caps[largest] = 4.6
    figures = run_stand_in(tmp_path / "stand_in", caps=caps)
    assert figures["cin_ff"] == pytest.approx(4.6, rel=1e-3)


def test_sleep_current_is_the_sleep_supply_alone(tmp_path):
    figures = run_stand_in(tmp_path / "stand_in")
    vdd = spice.find_corner("3v3", "tt").vdd
    assert figures["sleep_pa"] == pytest.approx(vdd / LEAK_OHM * 1e12, rel=1e-3)


# FAILING RUNS

def test_arc_that_never_switches_fails(tmp_path):
    taus = dict(TAUS_NS)
    taus["c", "fall"] = 100.0
    with pytest.raises(spice.SpiceError, match="tpd_fall_c"):
        run_stand_in(tmp_path / "stand_in", taus)


def test_missing_cell_fails(tmp_path):
    corner = spice.find_corner("3v3", "tt")
    with pytest.raises(spice.SpiceError, match="exited with"):
        run_bench(tmp_path / "missing", corner, tmp_path / "nokit.spice", models=False)


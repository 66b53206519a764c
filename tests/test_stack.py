from pathlib import Path

import pytest

from choxstack import spice
from choxstack.cdl import Device
from choxstack.study import leakage, stack
from choxstack.study.leakage import LeakageError, Row, Table

CASES = Path(__file__).parent / "cases" / "leakage"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
VDD = 3.6
FF = spice.find_corner("3v3", "ff")


def nfet(name, drain, gate, source, w=1.0):
    return Device(name, drain, gate, source, "VGND", NFET, w, 0.5)


def pfet(name, drain, gate, source, w=1.0):
    return Device(name, drain, gate, source, "VPWR", PFET, w, 0.5)


def counted(devices, voltages):
    return [device.name for device in stack.counted_devices(devices, {**voltages, "VPWR": VDD, "VGND": 0.0}, VDD)]


# BUILT REPORT

def read_report(path):
    if not path.is_file():
        pytest.fail(f"{path} missing, run python -m choxstack.study.stack")
    lines = path.read_text().splitlines()
    settings = dict(line.split() for line in lines[:3])
    assert lines[3] == "device i_off_pa"
    header = lines.index("vector i_cell_pa i_counted_pa cell_factor i_top_pa i_stack_pa stack_factor counted")
    devices = {label: float(value) for label, value in (line.split() for line in lines[4:header])}
    vectors = {}
    for line in lines[header + 1:]:
        key, *values, names = line.split()
        entry = dict(zip(["i_cell_pa", "i_counted_pa", "cell_factor", "i_top_pa", "i_stack_pa", "stack_factor"],
                         map(float, values)))
        entry["counted"] = dict(item.split(":") for item in names.split(","))
        vectors[key] = entry
    return settings, devices, vectors


@pytest.fixture(scope="module")
def reports():
    found = {}
    for name in leakage.CORNERS:
        found[name] = read_report(stack.stack_path(name))
    return found


@pytest.fixture(scope="module")
def devices():
    if not leakage.NETLIST.is_file():
        pytest.fail(f"{leakage.NETLIST} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    return leakage.read_netlist(leakage.NETLIST)


@pytest.fixture(scope="module")
def tables():
    found = {}
    for name in leakage.CORNERS:
        path = leakage.table_path(name)
        if not path.is_file():
            pytest.fail(f"{path} missing, run python -m choxstack.study.leakage")
        found[name] = leakage.read_table(path)
    return found


def one(devices, kind, gate):
    found = [device for device in devices if leakage.kind(device) == kind and device.gate == gate]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_sleep_factor_by_hand(reports, devices, tables, name):
    # At 0000 only the inverter PMOS (X low) and the top NMOS (nand high,
    # s3 low) are off with the supply across them.
    _, currents, vectors = reports[name]
    inverter_pmos = one(devices, "pfet", "nand")
    top = one(devices, "nfet", "D")
    sleep = vectors["0000"]
    assert set(sleep["counted"]) == {inverter_pmos.name, top.name}

    by_hand = currents[f"pfet_w{inverter_pmos.w:g}_l{inverter_pmos.l:g}"] + currents[f"nfet_w{top.w:g}_l{top.l:g}"]
    cell = tables[name].rows["0000"].current
    assert sleep["i_cell_pa"] == pytest.approx(cell, rel=1e-5)
    assert sleep["cell_factor"] == pytest.approx(cell / by_hand, rel=1e-4)


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_stack_factor_by_hand(reports, devices, tables, name):
    _, currents, vectors = reports[name]
    stack_sum = sum(currents[f"nfet_w{device.w:g}_l{device.l:g}"]
                    for device in devices if leakage.kind(device) == "nfet" and device.gate in leakage.INPUTS)
    for key, row in tables[name].rows.items():
        assert vectors[key]["stack_factor"] == pytest.approx(row.top / stack_sum, rel=1e-4)


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_all_ones_current_against_single_devices(reports, devices, tables, name):
    # At 1111 the cell leaks through the inverter NMOS and the four NAND4
    # PMOS, each off with the whole supply across it.
    _, currents, _ = reports[name]
    inverter_nmos = one(devices, "nfet", "nand")
    pmos = [device for device in devices if leakage.kind(device) == "pfet" and device.gate in leakage.INPUTS]
    pmos_sum = sum(currents[f"pfet_w{device.w:g}_l{device.l:g}"] for device in pmos)
    row = tables[name].rows["1111"]
    assert len(pmos) == 4
    assert row.current == pytest.approx(currents[f"nfet_w{inverter_nmos.w:g}_l{inverter_nmos.l:g}"] + pmos_sum,
                                        rel=0.02)
    assert row.top == pytest.approx(pmos_sum, rel=0.02)


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_sleep_current_is_top_nmos_and_inverter_pmos(reports, devices, tables, name):
    _, currents, _ = reports[name]
    inverter_pmos = one(devices, "pfet", "nand")
    row = tables[name].rows["0000"]
    assert row.current == pytest.approx(row.top + currents[f"pfet_w{inverter_pmos.w:g}_l{inverter_pmos.l:g}"],
                                        rel=0.02)


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_report_lists_every_distinct_device(reports, devices, name):
    settings, currents, _ = reports[name]
    corner = spice.find_corner("3v3", name)
    assert settings == {"corner": name, "vdd_v": f"{corner.vdd:g}", "temp_c": f"{corner.temp:g}"}
    assert sorted(currents) == sorted({f"{leakage.kind(device)}_w{device.w:g}_l{device.l:g}" for device in devices})
    assert all(current > 0 for current in currents.values())


# OFF RULE ON HAND-MADE OPERATING POINTS

def test_inverter_with_input_low_counts_its_nmos():
    devices = [nfet("MN", "X", "nand", "VGND"), pfet("MP", "X", "nand", "VPWR")]
    assert counted(devices, {"nand": 0.0, "X": VDD}) == ["MN"]
    assert counted(devices, {"nand": VDD, "X": 0.0}) == ["MP"]


def test_off_pmos_beside_an_on_pmos_is_not_counted():
    devices = [pfet("MPA", "nand", "A", "VPWR"), pfet("MPB", "nand", "B", "VPWR"),
               nfet("MNA", "s1", "A", "VGND"), nfet("MNB", "nand", "B", "s1")]
    voltages = {"A": VDD, "B": 0.0, "nand": VDD, "s1": 0.0}
    assert counted(devices, voltages) == ["MNB"]


@pytest.mark.parametrize("drain, source", [("s1", "nand"), ("nand", "s1")])
def test_nmos_source_is_its_lower_end_in_either_order(drain, source):
    device = nfet("MN", drain, "D", source)
    assert counted([device], {"D": 0.0, "nand": VDD, "s1": 0.1}) == ["MN"]
    # Gate high and 2.6 V on the lower end leaves 1.0 V of drive, off.
    assert counted([device], {"D": VDD, "nand": VDD, "s1": 2.6}) == []
    assert stack.is_off(device, {"D": VDD, "nand": VDD, "s1": 2.6}, VDD)
    assert not stack.is_off(device, {"D": VDD, "nand": VDD, "s1": 0.0}, VDD)


@pytest.mark.parametrize("drain, source", [("nand", "VPWR"), ("VPWR", "nand")])
def test_pmos_source_is_its_higher_end_in_either_order(drain, source):
    device = pfet("MP", drain, "A", source)
    voltages = {"A": VDD, "nand": 0.0, "VPWR": VDD}
    assert stack.is_off(device, voltages, VDD)
    assert not stack.is_off(device, {**voltages, "A": 0.0}, VDD)


def test_gate_below_its_source_is_off():
    device = nfet("MN", "s3", "C", "s2")
    assert stack.is_off(device, {"C": 0.0, "s2": 2.3, "s3": 2.4}, VDD)


@pytest.mark.parametrize("drive, off", [(VDD / 2 - 1e-3, True), (VDD / 2 + 1e-3, False)])
def test_drive_just_either_side_of_half_supply(drive, off):
    device = nfet("MN", "nand", "A", "VGND")
    assert stack.is_off(device, {"A": drive, "nand": VDD, "VGND": 0.0}, VDD) is off


@pytest.mark.parametrize("drop, found", [(VDD / 2 + 1e-3, ["MN"]), (VDD / 2 - 1e-3, [])])
def test_voltage_across_just_either_side_of_half_supply(drop, found):
    assert counted([nfet("MN", "nand", "A", "VGND")], {"A": 0.0, "nand": drop}) == found


def test_node_missing_from_operating_point_fails():
    with pytest.raises(LeakageError, match="MN: no voltage for node s9"):
        counted([nfet("MN", "s9", "A", "VGND")], {"A": 0.0})


# FACTORS

def hand_table(rows):
    return Table("ff", VDD, 0.0, rows, "hand table")


def test_vector_factors_by_hand():
    devices = [
        nfet("MA", "s1", "A", "VGND", 2.0), nfet("MB", "s2", "B", "s1", 2.0),
        nfet("MC", "s3", "C", "s2", 2.0), nfet("MD", "nand", "D", "s3", 2.0),
        pfet("MP", "X", "nand", "VPWR"), nfet("MN", "X", "nand", "VGND"),
    ]
    voltages = {"A": 0.0, "B": 0.0, "C": 0.0, "D": 0.0, "nand": VDD, "s1": 0.01, "s2": 0.03, "s3": 0.1, "X": 0.0}
    table = hand_table({"0000": Row("0000", 0.1, 0.36, 0.09, voltages, "sleep")})
    currents = {"nfet_w2_l0.5": 2.0, "pfet_w1_l0.5": 0.5, "nfet_w1_l0.5": 3.0}
    [found] = stack.vector_factors(table, devices, currents)
    assert found.counted == ("MD", "MP")
    assert found.counted_sum == pytest.approx(2.5)
    assert found.cell_factor == pytest.approx(0.1 / 2.5)
    assert found.stack_sum == pytest.approx(8.0)
    assert found.stack_factor == pytest.approx(0.09 / 8.0)


def test_vector_with_nothing_counted_fails():
    devices = [nfet(f"M{pin}", "nand" if pin == "D" else f"s{pin}", pin, "VGND") for pin in "ABCD"]
    voltages = {"A": 0.0, "B": 0.0, "C": 0.0, "D": 0.0, "nand": 0.0, "sA": 0.0, "sB": 0.0, "sC": 0.0}
    table = hand_table({"0000": Row("0000", 0.1, 0.36, 0.09, voltages, "sleep")})
    with pytest.raises(LeakageError, match="no off device has more than VDD/2 across it at 0000"):
        stack.vector_factors(table, devices, {"nfet_w1_l0.5": 1.0})


def test_distinct_devices_keep_first_geometry_in_netlist_order():
    first = Device("X1", "nand", "A", "VPWR", "VPWR", PFET, 0.68, 0.5, drain_area=0.17)
    second = Device("X2", "nand", "B", "VPWR", "VPWR", PFET, 0.68, 0.5, drain_area=0.3675)
    other = Device("X3", "X", "nand", "VGND", "VGND", NFET, 0.77, 0.5)
    singles = stack.distinct_devices([first, other, second])
    assert [single.label for single in singles] == ["pfet_w0.68_l0.5", "nfet_w0.77_l0.5"]
    assert singles[0].geometry == (("ad", 0.17),)


# DEVICE DECK

def stub_ngspice(tmp_path, monkeypatch, *lines):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))


def test_garbled_device_output_fails_with_deck_named(tmp_path, monkeypatch, devices):
    stub_ngspice(tmp_path, monkeypatch, spice.FIGURES_BEGIN, "device0_i = ?", spice.FIGURES_END)
    with pytest.raises(LeakageError, match=r"stack_ff/deck\.spice: line 2: figure line not understood"):
        stack.measure_singles(FF, stack.distinct_devices(devices), tmp_path / "runs")


def test_missing_device_output_fails_with_deck_named(tmp_path, monkeypatch, devices):
    stub_ngspice(tmp_path, monkeypatch, spice.FIGURES_BEGIN, "device0_i = 2e-12", spice.FIGURES_END)
    with pytest.raises(LeakageError, match=r"stack_ff/deck\.spice: figures not printed: device1_i"):
        stack.measure_singles(FF, stack.distinct_devices(devices), tmp_path / "runs")


def test_non_positive_off_current_fails(devices):
    singles = stack.distinct_devices(devices)
    figures = spice.Figures({f"device{number}_i": 1e-12 for number in range(len(singles))}, "device deck")
    figures["device1_i"] = -1e-15
    with pytest.raises(LeakageError, match=f"off-current of {singles[1].label} is -0.001 pA"):
        stack.device_currents(figures, singles, "device deck")


def test_study_without_table_fails_before_ngspice(tmp_path):
    with pytest.raises(LeakageError, match=r"leakage_ff\.txt: file not found"):
        stack.study_corner(FF, study=tmp_path, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_study_with_garbled_netlist_fails_before_ngspice(tmp_path):
    (tmp_path / "leakage_ff.txt").write_text((CASES / "clean.txt").read_text())
    with pytest.raises(LeakageError, match=r"garbled\.spice:5"):
        stack.study_corner(FF, CASES / "garbled.spice", study=tmp_path, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()

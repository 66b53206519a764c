from pathlib import Path

import pytest

from choxstack import spice
from choxstack.cdl import Device
from choxstack.study import leakage, stack, topology
from choxstack.study.leakage import LeakageError, Row, Table

CASES = Path(__file__).parent / "cases" / "leakage"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
VDD = 3.6
FF = spice.find_corner("3v3", "ff")
AND4A = "chox_and4a"
AND4B = "chox_and4b"
STAND_IN = CASES / "chox_and4b.spice"


def nfet(name, drain, gate, source, w=1.0):
    return Device(name, drain, gate, source, "VGND", NFET, w, 0.5)


def pfet(name, drain, gate, source, w=1.0):
    return Device(name, drain, gate, source, "VPWR", PFET, w, 0.5)


def counted(devices, voltages):
    return [device.name for device in stack.counted_devices(devices, {**voltages, "VPWR": VDD, "VGND": 0.0}, VDD)]


# BUILT REPORT

def read_report(path, stacks=("nfet_nand",)):
    if not path.is_file():
        pytest.fail(f"{path} missing, run python -m choxstack.study.stack {path.stem.split('_', 1)[1][:-3]}")
    lines = path.read_text().splitlines()
    settings = dict(line.split() for line in lines[:4])
    assert lines[4] == "device i_off_pa"
    listed = lines.index("stack rail output devices")
    per_stack = [f"{prefix}{name}{suffix}" for name in stacks
                 for prefix, suffix in (("i_", "_pa"), ("i_", "_singles_pa"), ("", "_factor"))]
    columns = ["i_cell_pa", "i_counted_pa", "cell_factor", *per_stack]
    header = lines.index(" ".join(["vector", *columns, "counted"]))
    devices = {label: float(value) for label, value in (line.split() for line in lines[5:listed])}
    members = {}
    for line in lines[listed + 1:header]:
        name, rail, output, positions = line.split()
        members[name] = (rail, output, [tuple(position.split(":")) for position in positions.split(",")])
    assert list(members) == list(stacks)
    vectors = {}
    for line in lines[header + 1:]:
        key, *values, names = line.split()
        assert len(values) == len(columns)
        entry = dict(zip(columns, map(float, values)))
        entry["counted"] = dict(item.split(":") for item in names.split(","))
        vectors[key] = entry
    return settings, devices, vectors, members


@pytest.fixture(scope="module")
def reports():
    found = {}
    for name in leakage.CORNERS:
        found[name] = read_report(stack.stack_path(AND4A, name))[:3]
    return found


@pytest.fixture(scope="module")
def devices():
    path = leakage.netlist_path(AND4A)
    if not path.is_file():
        pytest.fail(f"{path} missing, run signoff extract signoff/choxstack_3v3.toml chox_and4a")
    return leakage.read_netlist(path, AND4A).devices


@pytest.fixture(scope="module")
def tables():
    found = {}
    for name in leakage.CORNERS:
        path = leakage.table_path(AND4A, name)
        if not path.is_file():
            pytest.fail(f"{path} missing, run python -m choxstack.study.leakage chox_and4a")
        found[name] = leakage.read_table(path)
    return found


def one(devices, kind, gate):
    found = [device for device in devices if topology.kind(device) == kind and device.gate == gate]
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
                    for device in devices if topology.kind(device) == "nfet" and device.gate in leakage.INPUTS)
    for key, row in tables[name].rows.items():
        assert vectors[key]["nfet_nand_factor"] == pytest.approx(row.stacks["nfet_nand"] / stack_sum, rel=1e-4)
        assert vectors[key]["i_nfet_nand_singles_pa"] == pytest.approx(stack_sum, rel=1e-4)


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_all_ones_current_against_single_devices(reports, devices, tables, name):
    # At 1111 the cell leaks through the inverter NMOS and the four NAND4
    # PMOS, each off with the whole supply across it.
    _, currents, _ = reports[name]
    inverter_nmos = one(devices, "nfet", "nand")
    pmos = [device for device in devices if topology.kind(device) == "pfet" and device.gate in leakage.INPUTS]
    pmos_sum = sum(currents[f"pfet_w{device.w:g}_l{device.l:g}"] for device in pmos)
    row = tables[name].rows["1111"]
    assert len(pmos) == 4
    assert row.current == pytest.approx(currents[f"nfet_w{inverter_nmos.w:g}_l{inverter_nmos.l:g}"] + pmos_sum,
                                        rel=0.02)
    assert row.stacks["nfet_nand"] == pytest.approx(pmos_sum, rel=0.02)


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_sleep_current_is_top_nmos_and_inverter_pmos(reports, devices, tables, name):
    _, currents, _ = reports[name]
    inverter_pmos = one(devices, "pfet", "nand")
    row = tables[name].rows["0000"]
    assert row.current == pytest.approx(
        row.stacks["nfet_nand"] + currents[f"pfet_w{inverter_pmos.w:g}_l{inverter_pmos.l:g}"], rel=0.02)


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_report_lists_every_distinct_device(reports, devices, name):
    settings, currents, _ = reports[name]
    corner = spice.find_corner("3v3", name)
    assert settings == {"cell": AND4A, "corner": name, "vdd_v": f"{corner.vdd:g}", "temp_c": f"{corner.temp:g}"}
    assert sorted(currents) == sorted({f"{topology.kind(device)}_w{device.w:g}_l{device.l:g}" for device in devices})
    assert all(current > 0 for current in currents.values())


@pytest.mark.parametrize("name", leakage.CORNERS)
def test_report_lists_the_nand4_stack_from_vgnd_up(devices, name):
    *_, members = read_report(stack.stack_path(AND4A, name))
    rail, output, positions = members["nfet_nand"]
    assert (rail, output) == ("VGND", "nand")
    assert positions == [(one(devices, "nfet", gate).name, gate) for gate in "ABCD"]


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

def hand_table(rows, stacks=("nfet_nand",), nodes=("nand", "s1", "s2", "s3")):
    return Table(AND4A, "ff", VDD, 0.0, stacks, nodes, rows, "hand table")


def test_vector_factors_by_hand():
    devices = [
        nfet("MA", "s1", "A", "VGND", 2.0), nfet("MB", "s2", "B", "s1", 2.0),
        nfet("MC", "s3", "C", "s2", 2.0), nfet("MD", "nand", "D", "s3", 2.0),
        pfet("MP", "X", "nand", "VPWR"), nfet("MN", "X", "nand", "VGND"),
    ]
    voltages = {"A": 0.0, "B": 0.0, "C": 0.0, "D": 0.0, "nand": VDD, "s1": 0.01, "s2": 0.03, "s3": 0.1, "X": 0.0}
    table = hand_table({"0000": Row("0000", 0.1, 0.36, {"nfet_nand": 0.09}, voltages, "sleep")})
    currents = {"nfet_w2_l0.5": 2.0, "pfet_w1_l0.5": 0.5, "nfet_w1_l0.5": 3.0}
    [found] = stack.vector_factors(table, devices, topology.find_stacks(devices), currents)
    assert found.counted == ("MD", "MP")
    assert found.counted_sum == pytest.approx(2.5)
    assert found.cell_factor == pytest.approx(0.1 / 2.5)
    assert list(found.stacks) == ["nfet_nand"]
    assert found.stacks["nfet_nand"].current == 0.09
    assert found.stacks["nfet_nand"].singles == pytest.approx(8.0)
    assert found.stacks["nfet_nand"].factor == pytest.approx(0.09 / 8.0)


def test_vector_with_nothing_counted_fails():
    devices = [nfet(f"M{pin}", "nand" if pin == "D" else f"s{pin}", pin, "VGND") for pin in "ABCD"]
    voltages = {"A": 0.0, "B": 0.0, "C": 0.0, "D": 0.0, "nand": 0.0, "sA": 0.0, "sB": 0.0, "sC": 0.0}
    table = hand_table({"0000": Row("0000", 0.1, 0.36, {"nfet_nand": 0.09}, voltages, "sleep")})
    with pytest.raises(LeakageError, match="no off device has more than VDD/2 across it at 0000"):
        stack.vector_factors(table, devices, (), {"nfet_w1_l0.5": 1.0})


def test_stack_without_a_table_column_fails():
    devices = [nfet("MA", "s1", "A", "VGND"), nfet("MB", "nand", "B", "s1")]
    table = hand_table({}, stacks=("nfet_n1",))
    with pytest.raises(LeakageError, match="hand table: no column for the stack nfet_nand"):
        stack.vector_factors(table, devices, topology.find_stacks(devices), {"nfet_w1_l0.5": 1.0})


# CHOX_AND4B STAND-IN

B_CURRENTS = {"nfet_w0.9_l0.5": 3.0, "pfet_w1.26_l0.5": 0.01, "nfet_w0.8_l0.5": 2.5, "pfet_w1.7_l0.5": 0.02}


def test_chox_and4b_factors_by_hand():
    found = leakage.read_netlist(STAND_IN, AND4B)
    table = leakage.read_table(CASES / "chox_and4b_tt.txt")
    factors = {entry.key: entry for entry in stack.vector_factors(table, found.devices, found.stacks, B_CURRENTS)}

    # At 0000 both NAND2 keep their NMOS nearest the output off with n1 and
    # n2 high, and the NOR2 PMOS nearest X holds p1 near VPWR against X low.
    sleep = factors["0000"]
    assert sleep.counted == ("X1", "X5", "X11", "X12")
    assert sleep.counted_sum == pytest.approx(2 * 3.0 + 2 * 0.02)
    assert sleep.cell_factor == pytest.approx(table.rows["0000"].current / 6.04)

    # Two single NMOS per NAND2, and two positions of two fingers in the NOR2.
    singles = {"nfet_n1": 6.0, "nfet_n2": 6.0, "pfet_X": 0.08}
    for key, entry in factors.items():
        assert list(entry.stacks) == ["nfet_n1", "nfet_n2", "pfet_X"]
        for name, total in singles.items():
            figure = entry.stacks[name]
            assert figure.singles == pytest.approx(total)
            assert figure.current == table.rows[key].stacks[name]
            assert figure.factor == pytest.approx(table.rows[key].stacks[name] / total)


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
    with pytest.raises(LeakageError, match=r"stack_chox_and4a_ff/deck\.spice: line 2: figure line not understood"):
        stack.measure_singles(AND4A, FF, stack.distinct_devices(devices), tmp_path / "runs")


def test_missing_device_output_fails_with_deck_named(tmp_path, monkeypatch, devices):
    stub_ngspice(tmp_path, monkeypatch, spice.FIGURES_BEGIN, "device0_i = 2e-12", spice.FIGURES_END)
    with pytest.raises(LeakageError, match=r"stack_chox_and4a_ff/deck\.spice: figures not printed: device1_i"):
        stack.measure_singles(AND4A, FF, stack.distinct_devices(devices), tmp_path / "runs")


def test_non_positive_off_current_fails(devices):
    singles = stack.distinct_devices(devices)
    figures = spice.Figures({f"device{number}_i": 1e-12 for number in range(len(singles))}, "device deck")
    figures["device1_i"] = -1e-15
    with pytest.raises(LeakageError, match=f"off-current of {singles[1].label} is -0.001 pA"):
        stack.device_currents(figures, singles, "device deck")


def test_study_without_table_fails_before_ngspice(tmp_path):
    with pytest.raises(LeakageError, match=r"leakage_chox_and4a_ff\.txt: file not found"):
        stack.study_corner(AND4A, FF, study=tmp_path, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_study_with_garbled_netlist_fails_before_ngspice(tmp_path):
    (tmp_path / "leakage_chox_and4a_ff.txt").write_text((CASES / "clean.txt").read_text())
    with pytest.raises(LeakageError, match=r"garbled\.spice:5"):
        stack.study_corner(AND4A, FF, CASES / "garbled.spice", study=tmp_path, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_study_on_table_of_another_cell_fails_before_ngspice(tmp_path):
    (tmp_path / "leakage_chox_and4b_ff.txt").write_text((CASES / "clean.txt").read_text())
    with pytest.raises(LeakageError, match=r"leakage_chox_and4b_ff\.txt is for chox_and4a, not chox_and4b"):
        stack.study_corner(AND4B, FF, STAND_IN, study=tmp_path, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_study_on_table_with_other_stacks_fails_before_ngspice(tmp_path):
    text = (CASES / "clean.txt").read_text().replace("cell chox_and4a", "cell chox_and4b", 1)
    (tmp_path / "leakage_chox_and4b_ff.txt").write_text(text)
    with pytest.raises(LeakageError, match=r"ff: .* has the stacks nfet_nand, .* has nfet_n1 nfet_n2 pfet_X"):
        stack.study_corner(AND4B, FF, STAND_IN, study=tmp_path, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# REPORT FILES

@pytest.fixture()
def fixed_singles(monkeypatch):
    def measure(cell, corner, singles, runs=None, options=None):
        return {single.label: B_CURRENTS[single.label] for single in singles}

    monkeypatch.setattr(stack, "measure_singles", measure)


def stand_in_study(folder):
    for name in leakage.CORNERS:
        (folder / f"leakage_chox_and4b_{name}.txt").write_text((CASES / f"chox_and4b_{name}.txt").read_text())


def test_write_reports_reads_back(tmp_path, fixed_singles, capsys):
    stand_in_study(tmp_path)
    stack.write_reports(AND4B, tmp_path, tmp_path / "runs", STAND_IN)
    printed = capsys.readouterr().out
    for name in leakage.CORNERS:
        path = stack.stack_path(AND4B, name, tmp_path)
        assert path.name == f"stack_chox_and4b_{name}.txt"
        assert path.read_text() in printed
        settings, currents, vectors, members = read_report(path, ("nfet_n1", "nfet_n2", "pfet_X"))
        table = leakage.read_table(CASES / f"chox_and4b_{name}.txt")
        assert settings["cell"] == AND4B and settings["corner"] == name
        assert currents == B_CURRENTS
        assert members == {
            "nfet_n1": ("VGND", "n1", [("X0", "A"), ("X1", "B")]),
            "nfet_n2": ("VGND", "n2", [("X4", "C"), ("X5", "D")]),
            "pfet_X": ("VPWR", "X", [("X10+X13", "n1"), ("X11+X12", "n2")]),
        }
        assert sorted(vectors) == sorted(table.rows)
        assert set(vectors["0000"]["counted"]) == {"X1", "X5", "X11", "X12"}
        for key, entry in vectors.items():
            assert entry["i_cell_pa"] == pytest.approx(table.rows[key].current, rel=1e-5)
            assert entry["i_pfet_X_pa"] == pytest.approx(table.rows[key].stacks["pfet_X"], rel=1e-5)
            assert entry["pfet_X_factor"] == pytest.approx(table.rows[key].stacks["pfet_X"] / 0.08, rel=1e-5)


def test_write_reports_writes_nothing_when_a_corner_fails(tmp_path, fixed_singles):
    stand_in_study(tmp_path)
    (tmp_path / "leakage_chox_and4b_ff.txt").unlink()
    with pytest.raises(LeakageError, match=r"leakage_chox_and4b_ff\.txt: file not found"):
        stack.write_reports(AND4B, tmp_path, tmp_path / "runs", STAND_IN)
    assert not stack.stack_path(AND4B, "tt", tmp_path).exists()


@pytest.mark.parametrize("arguments, cell", [([], AND4A), ([AND4B], AND4B)])
def test_main_names_its_cell_and_exits_on_failure(monkeypatch, arguments, cell):
    def failing(name):
        raise LeakageError(f"stack study of {name} stopped")

    monkeypatch.setattr(stack, "write_reports", failing)
    with pytest.raises(SystemExit, match=f"stack: stack study of {cell} stopped"):
        stack.main(arguments)

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from choxstack import spice

CASES = Path(__file__).parent / "cases"
DECKS = CASES / "spice"


def run_case(tmp_path, name, figures=()):
    return spice.run(tmp_path / name, (DECKS / f"{name}.spice").read_text(), figures)


# GOOD DECK

def test_good_deck_returns_figures_of_rc_step(tmp_path):
    figures = run_case(tmp_path, "rc_step", ["delay", "settled"])
    assert figures["delay"] == pytest.approx(1e-9 * math.log(2), rel=1e-3)
    assert figures["settled"] == pytest.approx(1 - math.exp(-4), rel=1e-3)
    assert (tmp_path / "rc_step" / "deck.log").is_file()


# FAILING RUNS

def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown_model"):
        run_case(tmp_path, "unknown_model", ["delay"])


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        run_case(tmp_path, "failed_measure", ["delay"])


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="settled = fast"):
        run_case(tmp_path, "garbled_figure", ["delay"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="rise_time"):
        run_case(tmp_path, "rc_step", ["delay", "rise_time"])


def test_unclosed_figures_block_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="open_block"):
        run_case(tmp_path, "open_block", ["delay"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        run_case(tmp_path, "rc_step", ["delay"])


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    stub = tools / "ngspice"
    stub.write_text("#!/bin/sh\nexit 3\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        run_case(tmp_path, "rc_step", ["delay"])


# LOG READING

def log_of(*lines):
    return "\n".join(lines)


def test_figures_across_blocks():
    figures = spice.read_figures(log_of(
        "No. of Data Rows : 1",
        spice.FIGURES_BEGIN, "a = 1.5", spice.FIGURES_END,
        "Reset re-loads circuit",
        spice.FIGURES_BEGIN, "b_3 = -2E-10", spice.FIGURES_END,
    ), "deck")
    assert figures == {"a": 1.5, "b_3": -2e-10}


def test_unread_figure_is_an_error_not_zero():
    figures = spice.read_figures(log_of(spice.FIGURES_BEGIN, "a = 1", spice.FIGURES_END), "deck")
    with pytest.raises(spice.SpiceError, match="figure b not printed"):
        figures["b"]


@pytest.mark.parametrize("line", ["a = ", "a = nan", "a = 1.5 V", "a 1.5", "Warning: a = 1"])
def test_unparsed_line_in_block_fails(line):
    with pytest.raises(spice.SpiceError, match="not understood"):
        spice.read_figures(log_of(spice.FIGURES_BEGIN, line, spice.FIGURES_END), "deck")


def test_infinite_figure_fails():
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.read_figures(log_of(spice.FIGURES_BEGIN, "a = 1e999", spice.FIGURES_END), "deck")


def test_figure_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.read_figures(log_of(
            spice.FIGURES_BEGIN, "a = 1", spice.FIGURES_END,
            spice.FIGURES_BEGIN, "a = 2", spice.FIGURES_END,
        ), "deck")


@pytest.mark.parametrize("line", [
    "Error: measure  tpd  trig(TARG) : out of interval",
    " meas tran tpd trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1 failed!",
    "tarn: no such command available in ngspice",
    "Warning: 'r1 a b' is not a valid resistor instance line, ignored!",
])
def test_fault_outside_block_fails(line):
    with pytest.raises(spice.SpiceError, match="line 1"):
        spice.read_figures(log_of(line, spice.FIGURES_BEGIN, "a = 1", spice.FIGURES_END), "deck")


def test_log_ending_inside_block_fails():
    with pytest.raises(spice.SpiceError, match="not closed"):
        spice.read_figures(log_of(spice.FIGURES_BEGIN, "a = 1"), "deck")


def test_stray_block_end_fails():
    with pytest.raises(spice.SpiceError, match="without opening"):
        spice.read_figures(log_of(spice.FIGURES_END), "deck")


def test_block_opened_twice_fails():
    with pytest.raises(spice.SpiceError, match="opened twice"):
        spice.read_figures(log_of(spice.FIGURES_BEGIN, spice.FIGURES_BEGIN), "deck")


# CONFIGURATION

def test_options_come_from_configuration():
    with open(spice.CONFIG, "rb") as handle:
        expected = tomllib.load(handle)["spice"]["options"]
    assert spice.read_options() == expected


def test_configuration_without_options_fails():
    with pytest.raises(spice.SpiceError, match="no \\[spice\\] options"):
        spice.read_options(CASES / "signoff" / "no_options.toml")


@pytest.mark.parametrize("supply", sorted(spice.LIMITS))
def test_corners_come_from_limits(supply):
    with open(spice.LIMITS[supply], "rb") as handle:
        table = tomllib.load(handle)["corner"]
    corners = spice.read_corners(spice.LIMITS[supply])
    assert [corner.name for corner in corners.values()] == [entry["name"] for entry in table]
    for entry in table:
        corner = corners[entry["name"]]
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])


def test_corner_without_vdd_fails():
    with pytest.raises(spice.SpiceError, match="corner 1"):
        spice.read_corners(CASES / "signoff" / "corner_without_vdd.limits.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit.limits.toml"):
        spice.read_corners(tmp_path / "nokit.limits.toml")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="no corner nokit"):
        spice.find_corner("3v3", "nokit")


# MODELS

def test_missing_model_library_names_path(tmp_path):
    expected = tmp_path / "nokit" / spice.MODEL_LIBRARY
    with pytest.raises(spice.SpiceError, match=re.escape(str(expected))):
        spice.model_library(tmp_path / "nokit")


def test_model_library_follows_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.model_library()


def test_deck_header_selects_corner():
    corner = spice.find_corner("3v3", "ss")
    header = spice.deck_header("title", corner).splitlines()
    assert header[0] == "title"
    assert header[1] == f'.lib "{spice.model_library()}" {corner.process}'
    assert header[2] == f".options {spice.read_options()}"
    assert header[3] == f".temp {corner.temp:g}"


# RETRIED TRANSIENTS

ABORTED = "tran simulation(s) aborted"


def test_fault_cleared_by_retry_mark_passes():
    figures = spice.read_figures(log_of(
        'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vd#branch"',
        ABORTED, spice.RETRY,
        spice.FIGURES_BEGIN, "a = 1", spice.FIGURES_END,
    ), "deck")
    assert figures == {"a": 1.0}
    assert figures.retries == 1


def test_fault_without_retry_fails_before_figures():
    with pytest.raises(spice.SpiceError, match=f"line 1: {re.escape(ABORTED)}"):
        spice.read_figures(log_of(ABORTED, spice.FIGURES_BEGIN, "a = 1", spice.FIGURES_END), "deck")


def test_fault_at_end_without_retry_fails():
    with pytest.raises(spice.SpiceError, match="line 4: "):
        spice.read_figures(log_of(spice.FIGURES_BEGIN, "a = 1", spice.FIGURES_END, ABORTED), "deck")


def test_retry_that_fails_again_fails():
    with pytest.raises(spice.SpiceError, match="line 3: "):
        spice.read_figures(log_of(ABORTED, spice.RETRY, ABORTED,
                                  spice.FIGURES_BEGIN, "a = 1", spice.FIGURES_END), "deck")


def test_second_fault_before_retry_fails_on_the_first():
    with pytest.raises(spice.SpiceError, match="line 1: "):
        spice.read_figures(log_of(ABORTED, "Error: measure  tpd  trig(TRIG) : out of interval", spice.RETRY), "deck")


def test_retry_without_fault_fails():
    with pytest.raises(spice.SpiceError, match="retry with no failed run"):
        spice.read_figures(log_of(spice.RETRY, spice.FIGURES_BEGIN, "a = 1", spice.FIGURES_END), "deck")


def test_fault_inside_block_is_not_held():
    with pytest.raises(spice.SpiceError, match="line 2: "):
        spice.read_figures(log_of(spice.FIGURES_BEGIN, ABORTED, spice.FIGURES_END, spice.RETRY), "deck")


def test_transient_reruns_a_short_run_with_the_other_step(tmp_path):
    # The first run is cut to half its stop time here, as an abort at the
    # first time points would leave it, so the retry must run the whole stop.
    lines = spice.transient(10, 2, (20, 30)).splitlines()
    assert lines[0] == "tran 20p 10n 0 2p"
    lines[0] = "tran 20p 5n 0 2p"
    deck = "\n".join([
        "retry of a cut transient",
        "V1 a 0 PWL(0 0 1n 1)",
        "R1 a b 1k",
        "C1 b 0 1p",
        ".control",
        *lines,
        "let stop_ns = vecmax(time) * 1e9",
        'echo "stop_ns = $&stop_ns"',
        "quit",
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.spice").write_text(deck + "\n")
    log = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert spice.RETRY in log.splitlines()
    assert "tran 30p 10n 0 2p" in lines
    assert re.search(r"^stop_ns = 10$", log, re.MULTILINE)

# ============================================================================
# test_model_sv.py      known-answer tests of the real-number model and runner
# ============================================================================

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ["model/pfd_model.sv", "model/pll_core.sv", "model/pll_model.sv"]

PS = 1e-12
NS = 1e-9

def load_runner():
    spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def compile_model(tmp_path_factory, name, testbench):
    """The model's sources and one testbench, compiled by Icarus."""
    image = tmp_path_factory.mktemp(name) / f"{name}.vvp"
    sources = [str(ROOT / path) for path in MODEL + [testbench]]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    return image


@pytest.fixture(scope="module")
def step_image(tmp_path_factory):
    return compile_model(tmp_path_factory, "step", "model/pll_step_tb.sv")


def params_text(**changes):
    """The nominal case table with some lines replaced."""
    lines = []
    for line in (CASES / "logic_nominal.txt").read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} {changes[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_step(image, folder, text, step_ps=50.0, cycles=3, dt_ps=100.0, band=16):
    params = folder / "params.txt"
    params.write_text(text)
    trace = folder / "trace.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+band={band}",
                             "+vstart=0.575", f"+step_ps={step_ps}", "+step_cycle=1",
                             f"+cycles={cycles}", f"+trace={trace}", f"+dt_ps={dt_ps}"],
                            capture_output=True, text=True, cwd=folder)
    return result, trace


# ----------------------------------------------------------------------------
# Filter step, against the matrix exponential of the same network
# ----------------------------------------------------------------------------
def reference_vctrl(times, start, width, current, r1=18e3, c1=16e-12, c_node=1.1e-12,
                    r_dec=1000.0, c_dec=0.5e-12, volts=0.575):
    """vctrl after a pump pulse of `width` starting at `start`, nodes vctrl, czero, tune."""
    if r_dec > 0:
        g = np.array([[1 / r1 + 1 / r_dec, -1 / r1, -1 / r_dec],
                      [-1 / r1, 1 / r1, 0.0],
                      [-1 / r_dec, 0.0, 1 / r_dec]])
        c = np.array([c_node, c1, c_dec])
    else:
        g = np.array([[1 / r1, -1 / r1], [-1 / r1, 1 / r1]])
        c = np.array([c_node + c_dec, c1])
    nodes = len(c)
    a = -g / c[:, None]
    b = np.zeros(nodes)
    b[0] = current / c[0]

    # augmented with the constant input
    augmented = np.zeros((nodes + 1, nodes + 1))
    augmented[:nodes, :nodes] = a
    augmented[:nodes, nodes] = b
    state = np.append(np.full(nodes, volts), 1.0)
    during = expm(augmented * width) @ state
    values = []
    for t in times:
        values.append(volts if t < start else
                      (expm(augmented * (t - start)) @ state)[0] if t < start + width else
                      (expm(a * (t - start - width)) @ during[:nodes])[0])
    return np.array(values)


@pytest.mark.parametrize("r_dec", [1000.0, 0.0])
def test_phase_step_kick_matches_network(step_image, tmp_path, r_dec):
    """A 50 ps early edge gives a 50 ps up pulse of 250 uA, the currents cancel in the reset pulse."""
    result, trace = run_step(step_image, tmp_path, params_text(i_offset="0", r_dec=f"{r_dec:g}"),
                             cycles=2, dt_ps=250.0)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(trace)
    edge = 8 * NS + 8 * NS - 50 * PS
    window = (data[:, 0] > edge + 1 * NS) & (data[:, 0] < edge + 7 * NS)
    expected = reference_vctrl(data[window, 0], edge, 50 * PS, 250e-6, r_dec=r_dec)
    rise = expected - 0.575
    assert rise.min() > 1e-3
    assert np.allclose(data[window, 1] - 0.575, rise, rtol=1e-3, atol=2e-6)


def test_late_edge_gives_opposite_kick(step_image, tmp_path):
    result, trace = run_step(step_image, tmp_path, params_text(i_offset="0"), step_ps=-50.0,
                             cycles=2, dt_ps=250.0)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(trace)
    late = data[data[:, 0] > 18 * NS, 1]
    assert late.max() < 0.575 - 1e-3


# ----------------------------------------------------------------------------
# Parameter file and assertions
# ----------------------------------------------------------------------------
def test_nominal_table_has_no_assertion(step_image, tmp_path):
    result, _ = run_step(step_image, tmp_path, params_text(), cycles=1)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "assert_overlap = 0" in result.stdout


def test_band_gap_raises_overlap_assertion(step_image, tmp_path):
    """Band 9 moved 4 % up leaves no overlap with band 10, and with band 8 on the other side."""
    lines = params_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["band", "9"]:
            lines[index] = "band 9 " + " ".join(f"{float(value) * 1.04:.6e}" for value in words[2:])
    result, _ = run_step(step_image, tmp_path, "\n".join(lines) + "\n", cycles=1)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "assert_overlap = 2" in result.stdout


@pytest.mark.parametrize("changes", [
    {"r1": "18k"},
    {"c1": None},
    {"band": None},
    {"vgrid": "0 0.35 0.35 1.2"},
])
def test_garbled_or_missing_parameter_fails(step_image, tmp_path, changes):
    text = params_text(**{key: value for key, value in changes.items() if key != "band"})
    if "band" in changes:
        text = "\n".join(line for line in text.splitlines() if not line.startswith("band 7 ")) + "\n"
    result, _ = run_step(step_image, tmp_path, text, cycles=1)
    assert result.returncode != 0


def test_missing_parameter_file_fails(step_image, tmp_path):
    result = subprocess.run(["vvp", "-n", str(step_image), f"+params={tmp_path / 'none.txt'}", "+band=16",
                             "+vstart=0.575", "+step_ps=0", "+step_cycle=1", "+cycles=1",
                             f"+trace={tmp_path / 'trace.txt'}", "+dt_ps=100"],
                            capture_output=True, text=True)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def test_verdict_lines():
    runner = load_runner()
    output = "case edge_8_up        PASS  band 8\ncase edge_8_upper     FAIL  x\n"
    assert runner.case_verdict("edge_8_up", output).startswith("case edge_8_up")
    assert " FAIL " in runner.case_verdict("edge_8_upper", output)
    assert runner.case_verdict("edge_16_up", output) is None
    assert runner.case_verdict("edge_8_up", output + output) is None
    assert runner.case_verdict("edge_8_up", "case edge_8_up garbled\n") is None


LISTED = {"gap+0": "reason"}


def test_tally_counts_a_listed_miss_apart():
    runner = load_runner()
    runs = [("gap+0", "case gap+0  FAIL  no lock\n", None),
            ("edge+0", "case edge+0  FAIL  band 7\n", None),
            ("edge-300", "case edge-300  PASS  band 8\n", None)]
    lines, failures, misses, broken = runner.tally(runs, LISTED)
    assert (failures, misses, broken) == (1, 1, [])
    assert "listed miss, not counted: reason" in lines[1]


def test_tally_counts_an_unlisted_failure_in_either_order():
    runner = load_runner()
    runs = [("edge+0", "case edge+0  FAIL  band 7\n", None), ("gap+0", "case gap+0  PASS  lock\n", None)]
    lines, failures, misses, broken = runner.tally(runs, LISTED)
    assert (failures, misses) == (1, 0)
    assert lines[-1].endswith("a listed miss passed: take it off the list")
    lines, failures, misses, _ = runner.tally(list(reversed(runs)), LISTED)
    assert (failures, misses) == (1, 0)


@pytest.mark.parametrize("output, error", [("", None), ("case gap+0 garbled\n", None),
                                           ("case gap+0  FAIL  x\n", "gap+0: time-out after 120 s")])
def test_tally_fails_a_run_without_a_verdict_even_when_listed(output, error):
    runner = load_runner()
    lines, failures, misses, broken = runner.tally([("gap+0", output, error)], LISTED)
    assert (failures, misses, len(broken)) == (1, 0, 1)
    assert "did not run to a verdict" in lines[0]


def test_listed_misses_name_runs_of_the_bench():
    runner = load_runner()
    labels = {runner.label(name, skew) for name, _ in runner.LOCK_CASES for skew in runner.SKEWS}
    labels |= {runner.label(name, 0) for name, _ in runner.OTHER_CASES}
    assert set(runner.LISTED_MISSES) <= labels


def test_fault_runs_are_runs_of_the_bench():
    runner = load_runner()
    cases = dict(runner.LOCK_CASES) | dict(runner.OTHER_CASES)
    assert len(runner.FAULT_RUNS) == len({(name, skew) for name, _, skew in runner.FAULT_RUNS})
    for name, table, skew in runner.FAULT_RUNS:
        assert cases[name] == table, name
        assert skew in runner.SKEWS, name


def test_fault_bench_counts_listed_names_as_failures():
    runner = load_runner()
    runs = [("end_low+0", "case end_low+0  FAIL  band 27\n", None),
            ("end_high+0", "case end_high+0  PASS  band 31\n", None)]
    _, failures, misses, broken = runner.tally(runs, {})
    assert (failures, misses, broken) == (1, 0, [])


def test_scans_cover_the_alignment_entry_and_every_window():
    runner = load_runner()
    runs = runner.scan_runs()
    gaps = {(name, skew) for scan, name, _, skew, _ in runs if scan.startswith("gap")}
    for skew in runner.SKEWS:
        for offset in range(-4, 5):
            assert (f"gap_w7k{offset}", skew) in gaps and (f"gap_w7k{offset}_high", skew) in gaps
        for window in range(1, 7):
            assert (f"gap_w{window}k0", skew) in gaps
    keys = [(scan, name, skew, extra) for scan, name, _, skew, extra in runs]
    assert len(keys) == len(set(keys))


def test_position_scan_covers_one_step_evenly_at_both_supplies():
    runner = load_runner()
    for supply in (114, 126):
        shifts = [float(extra[0].split("=")[1]) for scan, name, table, _, extra in runner.scan_runs()
                  if scan == f"position_{supply}"]
        assert len(shifts) == 32
        positions = [17.5625 + shift for shift in shifts]
        assert positions[0] == pytest.approx(17.5 + 1 / 64, abs=1e-5)
        assert positions[-1] == pytest.approx(18.5 - 1 / 64, abs=1e-5)
        assert np.allclose(np.diff(positions), 1 / 32, atol=2e-5)


def test_case_tables_match_generator():
    spec = importlib.util.spec_from_file_location("logic_cases", CASES / "logic_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    for name, (position, comment) in cases.CASES.items():
        assert (CASES / f"logic_{name}.txt").read_text() == cases.table(position, comment), name


# ----------------------------------------------------------------------------
# Window monitor: enable, absolute thresholds, reference start
# ----------------------------------------------------------------------------
MONITOR_STATES = {
    "off": (0, 0), "start": (1, 0), "up": (0, 0), "inside": (0, 0),
    "high": (1, 0), "disabled": (0, 0), "high_again": (1, 0), "high_hysteresis": (1, 0), "high_fresh": (0, 0),
    "low": (0, 1), "low_hysteresis": (0, 1), "low_fresh": (0, 0),
}


@pytest.fixture(scope="module")
def monitor_image(tmp_path_factory):
    return compile_model(tmp_path_factory, "monitor", "tests/cases/monitor_tb.sv")


def run_monitor(image, folder, text):
    params = folder / "params.txt"
    params.write_text(text)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True, cwd=folder)
    states = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[1] == "above":
            states[fields[0]] = (int(fields[2]), int(fields[4]))
    return result, states


@pytest.mark.parametrize("vdd", ["1.14", "1.26"])
def test_monitor_thresholds_stay_put_over_the_supply(monitor_image, tmp_path, vdd):
    result, states = run_monitor(monitor_image, tmp_path, params_text(vdd=vdd))
    assert result.returncode == 0, result.stdout
    assert states == MONITOR_STATES


def test_monitor_reads_afresh_after_the_enable(monitor_image, tmp_path):
    _, states = run_monitor(monitor_image, tmp_path, params_text())
    assert states["high_hysteresis"] == (1, 0) and states["high_fresh"] == (0, 0)
    assert states["low_hysteresis"] == (0, 1) and states["low_fresh"] == (0, 0)


def test_monitor_swapped_thresholds_fail(monitor_image, tmp_path):
    result, states = run_monitor(monitor_image, tmp_path, params_text(vmon_high="0.365", vmon_low="0.785"))
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert not states

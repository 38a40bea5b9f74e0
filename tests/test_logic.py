# ==============================================================================
# test_logic.py : decoder logic in Icarus, Yosys and ngspice d_cosim
# ==============================================================================

import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from liaripple import sndr

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import ideal_quantiser as ideal  # noqa: E402

RTL = ROOT / "rtl" / "liaripple_logic.sv"
COSIM = ROOT / "benches" / "cosim" / "liaripple_cosim.sv"
TESTBENCH = ROOT / "tests" / "logic" / "liaripple_logic_tb.sv"

CLOCK_PS = 5000
STAGE_PS = 781.25
RESET_RELEASE_PS = 11000
STOP_NS = 300
RECORD_STOP_NS = 1520
BRIDGE_PS = 10
VALID_EDGES = 6
RESET_PULSE_NS = (151, 161)


def run(command, cwd, timeout=300):
    # A short TMPDIR keeps Yosys's abc from hanging where TERM is unset.
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True,
                            timeout=timeout)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.M)}


def thermometer(position):
    return sum(1 << ((position - i) % 16) for i in range(8))


# ------------------------------------------------------------------------------
# Icarus testbench
# ------------------------------------------------------------------------------

def test_testbench_passes(tmp_path):
    image = tmp_path / "tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TESTBENCH)], tmp_path)
    found = figures(run(["vvp", "-n", str(image)], tmp_path))
    assert found["failures"] == 0
    assert found["unknown_outputs"] == 0
    assert found["phase_wraps"] >= 5
    assert found["checks"] > 30000
    assert found["rejected_codes"] == 18
    assert found["valid_edges_high_release"] == VALID_EDGES
    assert found["valid_edges_low_release"] == VALID_EDGES


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def synthesise(folder):
    netlist = folder / "logic.json"
    log = run(["yosys", "-p", f"read_slang {RTL}; synth -top liaripple_logic; stat; write_json {netlist}"],
              folder, timeout=120)
    return log, json.loads(netlist.read_text())["modules"]["liaripple_logic"]


def test_rtl_is_synthesisable(tmp_path):
    source = RTL.read_text()
    assert not re.search(r"\binitial\b", source)
    assert not re.search(r"#\s*\(?\s*\d", source)
    log, _ = synthesise(tmp_path)
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(\$_\w+)", log, re.M))
    assert cells.get("$_DFF_NN0_") == 16, "the sampler word must be 16 falling-edge registers"
    rising = sum(count for name, count in cells.items() if re.match(r"\$_DFFE?_PN0", name))
    assert rising == 49
    assert not any("LATCH" in name for name in cells)


def test_half_cycle_path_has_no_logic(tmp_path):
    """Each falling-edge register drives one rising-edge register and nothing else."""
    _, module = synthesise(tmp_path)
    sinks = {}
    for name, cell in module["cells"].items():
        for port, bits in cell["connections"].items():
            if cell["port_directions"][port] == "input":
                for bit in bits:
                    sinks.setdefault(bit, []).append((cell["type"], port))
    outputs = {bit for port in module["ports"].values() if port["direction"] == "output"
               for bit in port["bits"]}
    falling = [cell for cell in module["cells"].values() if cell["type"] == "$_DFF_NN0_"]
    assert len(falling) == 16
    for cell in falling:
        (bit,) = cell["connections"]["Q"]
        assert bit not in outputs
        assert sinks.get(bit) == [("$_DFF_PN0_", "D")]
    ph_bits = set(module["ports"]["ph"]["bits"])
    for bit in ph_bits:
        assert sinks.get(bit) == [("$_DFF_NN0_", "D")]


# ------------------------------------------------------------------------------
# ngspice d_cosim
# ------------------------------------------------------------------------------

def rotating_sources():
    return "\n".join(
        f"vp{k} p{k} 0 pulse(0 1.2 {k * STAGE_PS:.2f}p 20p 20p {8 * STAGE_PS - 20:.2f}p {16 * STAGE_PS:.2f}p)"
        for k in range(16))


def ring_sources(stop_ns):
    """PWL phases of the closed-form ring, p[k] high while (steps - k) mod 16 < 8."""
    time_ps = np.arange(0, stop_ns * 1000 + 1, 1.0)
    steps = ideal.ring_steps(time_ps * 1e-12)
    sources = []
    for k in range(16):
        half = np.floor((steps - k) / 8).astype(np.int64)
        points = ["0 1.2" if half[0] % 2 == 0 else "0 0"]
        for index in np.nonzero(np.diff(half))[0]:
            centre = time_ps[index] + 0.5
            low, high = (0, 1.2) if half[index + 1] % 2 == 0 else (1.2, 0)
            points.append(f"{centre - 10:.1f}p {low} {centre + 10:.1f}p {high}")
        sources.append(f"vp{k} p{k} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(sources)


def reset_wave(pulse_ns=None):
    points = f"0 0 {RESET_RELEASE_PS}p 0 {RESET_RELEASE_PS + 50}p 1.2"
    if pulse_ns:
        low, high = pulse_ns
        points += f" {low}n 1.2 {low + 0.05}n 0 {high}n 0 {high + 0.05}n 1.2"
    return f"pwl({points})"


def cosim_deck(image, sources, stop_ns, reset_pulse_ns=None):
    phases = " ".join(f"p{k}" for k in range(16))
    bits = " ".join(f"ph{k}" for k in range(16))
    most_first = " ".join(f"ph{k}" for k in reversed(range(16)))
    return f"""logic in d_cosim driven by ideal ring phases

vclk clka 0 pulse(0 1.2 0 50p 50p 2.45n 5n)
vrst rsta 0 {reset_wave(reset_pulse_ns)}
{sources}

.model bin adc_bridge in_low=0.6 in_high=0.6 rise_delay={BRIDGE_PS}p fall_delay={BRIDGE_PS}p
.model bout dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={BRIDGE_PS}p

aclk [clka rsta] [clk rst_n] bin
aph [{phases}] [{bits}] bin
alogic [clk rst_n {most_first}] [valid rejected code3 code2 code1 code0] logic
aout [valid rejected] [valida rejecteda] bout

.control
tran 10p {stop_ns}n
meas tran valid_end find v(valida) at={stop_ns - 1}n
meas tran rejected_end find v(rejecteda) at={stop_ns - 1}n
.endc
.end
"""


def run_cosim(folder, sources, stop_ns, reset_pulse_ns=None):
    image = folder / "liaripple_cosim.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(COSIM)], folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "cosim.sp").write_text(cosim_deck(image, sources, stop_ns, reset_pulse_ns))
    log = run(["ngspice", "-b", "cosim.sp"], folder)
    assert re.search(r"valid_end\s*=\s*1\.2", log), log[-2000:]
    assert re.search(r"rejected_end\s*=\s*0", log), log[-2000:]


def read_phase_record(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "# time_ps ph phase code valid rejected"
    rows = [line.split() for line in lines[1:]]
    assert all(len(row) == 6 for row in rows)
    columns = np.array([[int(row[0]), int(row[1], 16)] + [int(value) for value in row[2:]] for row in rows])
    return {name: columns[:, index] for index, name in
            enumerate(("time", "word", "phase", "code", "valid", "rejected"))}


def test_cosim_in_ngspice(tmp_path):
    run_cosim(tmp_path, rotating_sources(), STOP_NS)
    record = read_phase_record(tmp_path / "phase.txt")

    # every clock from reset, valid from the sixth rising edge after the
    # release, which is stamped with the fourth
    assert np.all(np.abs(np.diff(record["time"]) - CLOCK_PS) < 50)
    valid = record["valid"] == 1
    assert np.all(valid[np.argmax(valid):])
    first_stamp = (RESET_RELEASE_PS // CLOCK_PS + VALID_EDGES - 2) * CLOCK_PS
    assert abs(record["time"][valid][0] - first_stamp) < 100
    assert np.all(record["code"][~valid] == 0)

    time, word, phase, code = (record[name][valid] for name in ("time", "word", "phase", "code"))
    assert len(time) >= 50
    assert np.all(record["rejected"][valid] == 0)

    # clean words, decoded position in phase[3:0]
    assert all(w == thermometer(p % 16) for w, p in zip(word, phase))

    # word captured on the falling edge before each stamp
    capture = time - CLOCK_PS / 2
    steps = capture / STAGE_PS
    clear = np.abs(steps - np.round(steps)) * STAGE_PS > 3 * BRIDGE_PS
    expected = np.floor(steps).astype(int) % 16
    assert np.count_nonzero(clear) > 40
    assert np.all((phase % 16)[clear] == expected[clear])

    # first difference and its mean
    assert np.all(np.diff(phase) % 65536 == code[1:])
    assert set(code[1:]) <= {6, 7}
    advance = (phase[-1] - phase[0]) / (len(phase) - 1)
    assert abs(advance - CLOCK_PS / STAGE_PS) < 0.05


def test_cosim_reset_in_the_record_fails_the_window(tmp_path):
    run_cosim(tmp_path, rotating_sources(), STOP_NS, reset_pulse_ns=RESET_PULSE_NS)
    record = sndr.read_record(tmp_path / "phase.txt")
    assert np.all(np.abs(np.diff(record["time"]) - CLOCK_PS) < 50)

    # Assertion clears the outputs of the edge before it, stamped two clocks
    # earlier still, and valid returns six edges after the release.
    valid = record["valid"] == 1
    low = np.nonzero(~valid[np.argmax(valid):])[0] + np.argmax(valid)
    assert np.all(np.diff(low) == 1)
    assert abs(record["time"][low[0]] - 140_000) < 100
    assert abs(record["time"][low[-1]] - 175_000) < 100
    with pytest.raises(sndr.SndrError, match="not valid"):
        sndr.select_window(record, start_ps=100_000, length=30)
    assert sndr.select_window(record, start_ps=200_000, length=15) > 0


def test_cosim_record_reads_the_ideal_quantiser(tmp_path):
    run_cosim(tmp_path, ring_sources(RECORD_STOP_NS), RECORD_STOP_NS)
    record = sndr.read_record(tmp_path / "phase.txt")
    valid = record["valid"] == 1
    assert not np.any(record["rejected"][valid])

    # word captured on the falling edge before each stamp
    steps = ideal.ring_steps((record["time"][valid] - CLOCK_PS / 2) * 1e-12)
    wrong = (record["phase"][valid] - np.floor(steps).astype(np.int64)) % 16 != 0
    near = np.abs(steps - np.round(steps)) < 0.02
    assert np.all(near[wrong])

    found = sndr.measure(tmp_path / "phase.txt", ideal.AMPLITUDE_V * 1000)
    first = int(np.nonzero(record["time"] >= sndr.START_PS)[0][0])
    window = slice(first, first + sndr.LENGTH)
    steps = ideal.ring_steps((record["time"] - CLOCK_PS / 2) * 1e-12)
    expected = sndr.figures_of(sndr.shaped_spectrum(np.floor(steps[window])), ideal.AMPLITUDE_V * 1000)
    # One sample that crosses a step moves a noise-free record by a dB or
    # more (DR4), and the event times here carry a few ps of step jitter.
    assert found["sndr_db"] == pytest.approx(expected["sndr_db"], abs=3.0)
    assert found["gain_counts_per_mv"] == pytest.approx(ideal.expected_gain(), rel=0.01)
    assert found["mean_steps"] == pytest.approx(6.4, abs=0.02)
    assert found["rejected_words"] == 0

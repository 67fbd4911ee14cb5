import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_release  # noqa: E402
import harness  # noqa: E402
import measure  # noqa: E402

TAPS = core_release.TAPS


def edge_netlist(drop=None):
    """An edge path netlist in the generator's form, with its tap and HOLD0 nets and one unrelated cell."""
    lines = [".subckt edge_path TAPP0 VDD VSS"]
    for tap in TAPS:
        lines += [f"Cwire_{tap}_source {tap} VSS 1e-15", f"Rwire_{tap} {tap} {tap}_wire 10",
                  f"Cwire_{tap}_load {tap}_wire VSS 1e-15"]
        if tap != drop:
            lines.append(f"Xcounter_buffer_{tap} {tap}_wire VSS VSS VDD VDD counter_{tap}_wire sky130_fd_sc_hd__clkbuf_4")
    for name, select in (("start", "ssel"), ("end", "esel")):
        for polarity in ("p", "n"):
            for pair in ("01", "23"):
                inputs = " ".join(f"TAP{polarity.upper()}{tap}_wire" for tap in pair)
                lines.append(f"X{name}_mux_{polarity}{pair} {inputs} {select}0_wire VSS VSS VDD VDD "
                             f"{name}_{polarity}{pair}_b_wire sky130_fd_sc_hd__mux2i_2")
    lines += [
        "Xhold_and_0 armed hsel0_wire VSS VSS VDD VDD hold_gate0_wire sky130_fd_sc_hd__and2b_1",
        "Xhold_and_1 armed hsel1_wire VSS VSS VDD VDD hold_gate1_wire sky130_fd_sc_hd__and2b_1",
        "Xhold_buffer_0 hold_gate0 VSS VSS VDD VDD HOLD0_wire sky130_fd_sc_hd__buf_2",
        "Xpwm_inverter pwm_gate VSS VSS VDD VDD PWM_wire sky130_fd_sc_hd__inv_8",
        "Cwire_hold_gate0_source hold_gate0_wire VSS 3e-16",
        "Rwire_hold_gate0 hold_gate0_wire hold_gate0 13",
        "Cwire_hold_gate0_load hold_gate0 VSS 3e-16",
        "Cwire_HOLD0_source HOLD0_wire VSS 5e-16",
        "Rwire_HOLD0 HOLD0_wire HOLD0 29",
        "Cwire_HOLD0_load HOLD0 VSS 5e-16",
        "Cwire_PWM_source PWM_wire VSS 4e-15",
        "Rwire_PWM PWM_wire PWM 37",
        ".ends edge_path",
    ]
    return "\n".join(lines) + "\n"


def test_edge_side_keeps_the_tap_inputs_and_the_hold_path(tmp_path, monkeypatch):
    netlist = tmp_path / "edge_path.sp"
    netlist.write_text(edge_netlist())
    monkeypatch.setattr(core_release, "EDGE_PATH", netlist)
    lines = core_release.edge_side()
    cells = [line.split() for line in lines if line.startswith("X")]
    assert len(cells) == 8 + 8 + 2
    names = {cell[0] for cell in cells}
    assert {"Xhold_and_0", "Xhold_buffer_0"} <= names
    assert "Xhold_and_1" not in names and "Xpwm_inverter" not in names
    hold_and = next(cell for cell in cells if cell[0] == "Xhold_and_0")
    assert hold_and[1:3] == ["RUN", "VDD"]
    # the muxes select tap 0
    for cell in cells:
        if "mux2i" in cell[-1]:
            assert cell[3] == "VSS"
    assert not any("PWM" in line for line in lines)
    assert sum(line.startswith("Rwire_") for line in lines) == len(TAPS) + 2


def test_edge_side_fails_on_a_tap_without_its_inputs(tmp_path, monkeypatch):
    netlist = tmp_path / "edge_path.sp"
    netlist.write_text(edge_netlist(drop="TAPN2"))
    monkeypatch.setattr(core_release, "EDGE_PATH", netlist)
    with pytest.raises(harness.BenchError):
        core_release.edge_side()
    monkeypatch.setattr(core_release, "EDGE_PATH", tmp_path / "missing.sp")
    with pytest.raises(harness.BenchError):
        core_release.edge_side()


def test_deck_takes_only_codes_that_end_on_tapp(tmp_path, monkeypatch):
    netlist = tmp_path / "edge_path.sp"
    netlist.write_text(edge_netlist())
    driver = tmp_path / "hold_driver.so"
    driver.write_text("")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ring_core A\n.ends\n.subckt trim_dac A\n.ends\n.subckt rail_reg A\n.ends\n")
    monkeypatch.setattr(core_release, "EDGE_PATH", netlist)
    monkeypatch.setattr(core_release, "DRIVER", driver)
    corner = harness.Corner(1.8, 27, "", cells, tmp_path)
    deck, starts = core_release.deck(corner, 27, (200, 200, 8, 8), 400e-9, None, core_release.SAVED)
    assert starts == pytest.approx([10e-9, 110e-9, 210e-9, 310e-9])
    # 200 is 11001000 and 8 is 00001000: bit 7 falls and bit 3 stays set
    code7 = next(line for line in deck.splitlines() if line.startswith("vcode7 "))
    code3 = next(line for line in deck.splitlines() if line.startswith("vcode3 "))
    assert code7.split("pwl(")[1].split()[:2] == ["0", "1.8"] and code7.rstrip(")").endswith(" 0")
    assert "pwl(0 1.8)" in code3
    for code in (0, 4, 100, 255):
        with pytest.raises(measure.MeasureError):
            core_release.deck(corner, 27, (code, code), 200e-9, None, core_release.SAVED)


def driver_deck(library, codes, tap_period, delay):
    """The hold driver alone, with an ideal free-running tap, for its count."""
    code_lines = []
    for bit in range(3, 8):
        points = harness.pwl([(0.0, (codes[0] >> bit) & 1)]
                             + [(index * 100e-9 - 40e-9, (code >> bit) & 1) for index, code in enumerate(codes) if index],
                             1.8)
        code_lines.append(f"vcode{bit} code{bit} 0 pwl({points})")
    bits = " ".join(f"code{bit}" for bit in range(7, 2, -1))
    digital = " ".join(f"d_code{bit}" for bit in range(7, 2, -1))
    return "\n".join([
        "* hold driver count",
        *code_lines,
        "vclock clock 0 pulse(0 1.8 10n 10p 10p 50n 100n)",
        f"vtap tap 0 pulse(0 1.8 11.3n 10p 10p {tap_period / 2:.6g} {tap_period:.6g})",
        f"aread [{bits} tap clock] [{digital} d_tap d_clock] to_driver",
        f"adriver [{digital} d_tap d_clock] [d_run] hold_driver",
        "awrite [d_run] [run] to_run",
        "rrun run 0 1meg",
        ".model to_driver adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p",
        f'.model hold_driver d_cosim simulation="{library}" delay={delay:.6g}',
        ".model to_run dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=1p t_fall=1p",
        f".tran 10p {len(codes) * 100e-9:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata waves.txt v(run) v(tap) v(clock)",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def driver_library():
    done = subprocess.run(["make", "-C", str(ROOT), "hold_driver"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return core_release.DRIVER


def run_driver(folder, library, codes, tap_period, delay=1.5e-9):
    folder.mkdir()
    (folder / "run.sp").write_text(driver_deck(library, codes, tap_period, delay))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    time, columns = harness.load_waves(folder / "waves.txt", ["run", "tap", "clock"])
    return (measure.crossings(time, columns["run"], 0.9, True), measure.crossings(time, columns["run"], 0.9, False),
            measure.crossings(time, columns["tap"], 0.9, True), measure.crossings(time, columns["clock"], 0.9, True))


def test_hold_driver_ends_on_the_code_tapp_rise(tmp_path, driver_library):
    codes = (200, 8, 128)
    delay = 1.5e-9
    starts, ends, taps, clocks = run_driver(tmp_path / "count", driver_library, codes, 2.4e-9, delay)
    assert len(starts) == len(ends) == len(codes)
    for code, clock, start, end in zip(codes, clocks, starts, ends):
        assert start - clock == pytest.approx(delay, abs=20e-12)
        counted = taps[taps > clock]
        # edge 50 of code 200 is its 26th TAPP rise, edge 2 of code 8 its second
        assert end - counted[code // 8] == pytest.approx(delay, abs=20e-12)


def test_hold_driver_skips_a_clock_while_running(tmp_path, driver_library):
    # 26 rises 5 ns apart outlast the period, so the second clock starts nothing
    starts, ends, taps, clocks = run_driver(tmp_path / "long", driver_library, (200, 8, 8), 5e-9)
    assert len(starts) == len(ends) == 2
    assert starts[1] - clocks[2] == pytest.approx(1.5e-9, abs=20e-12)
    assert ends[0] - taps[taps > clocks[0]][25] == pytest.approx(1.5e-9, abs=20e-12)

"""edge_path alone, its taps driven as the running ring drives them: the end flop's clock must follow
every rising edge of each end mux input."""

import numpy as np

import delays
import harness
import measure

TAPS = delays.TAPS
# The step at each process corner's own supply and temperature with its production trim code
# (function bench, whole circuit), so the taps run at the ring's own half period of four steps.
STEP = {"tt": 302e-12, "ss": 329e-12, "ff": 272e-12}
# converter output edge and its drive
TAP_EDGE = 150e-12
TAP_RESISTANCE = 300
# ring laps a case, of which the first is left out while the selects settle
CASE_LAPS = 4
FIRST_CASE = 5e-9
PRINT_STEP = 20e-12
CASES = [(tap, polarity) for polarity in ("p", "n") for tap in range(TAPS)]
NODES = ["end_clock", *[f"tap{polarity}{tap}" for polarity in ("p", "n") for tap in range(TAPS)]]


def deck(corner, step):
    vdd = corner.vdd
    half = 4 * step
    lap = 2 * half
    case_length = CASE_LAPS * lap
    starts = [FIRST_CASE + index * case_length for index in range(len(CASES))]
    stop = starts[-1] + case_length

    def select(bits):
        return harness.pwl([(0.0, bits[0])] + list(zip(starts[1:], bits[1:])), vdd)

    lines = [
        "* edge path alone, taps at the ring's own half period",
        corner.header,
        f".include {corner.netlist}",
        f".include {harness.ROOT / 'build' / 'spice' / 'edge_path.sp'}",
        f"vdd vdd 0 {vdd}",
        # armed rises once and stays high, because the match stays low and the end flop never sets
        f"vclkin clkin_src 0 pulse(0 {vdd} 3n 100p 100p 50n 200n)",
        "rclkin clkin_src clkin 50",
        "xclkin_buffer clkin 0 0 vdd vdd clkin_core sky130_fd_sc_hd__buf_2",
        f"vresetb resetb 0 pwl(0 0 1.5n 0 1.6n {vdd})",
        "vmatch match 0 0",
        f"vcode_nz code_nz 0 {vdd}",
        "vssel0 ssel0 0 0",
        "vssel1 ssel1 0 0",
        "vssel2 ssel2 0 0",
        f"vhsel0 hsel0 0 {vdd}",
        "vhsel1 hsel1 0 0",
        "vhsel2 hsel2 0 0",
    ]
    pins = {f"esel{bit}": [(tap >> bit) & 1 for tap, _ in CASES] for bit in range(2)}
    pins["esel2"] = [int(polarity == "n") for _, polarity in CASES]
    for name, bits in pins.items():
        lines += [f"v{name} {name}_src 0 pwl({select(bits)})", f"r{name} {name}_src {name} 1k", f"c{name} {name} 0 5f"]
    for tap in range(TAPS):
        delay = 1e-9 + 2 * tap * step
        for polarity, (low, high) in (("p", (0, vdd)), ("n", (vdd, 0))):
            lines += [f"v{polarity}{tap} tap{polarity}{tap}_src 0 pulse({low} {high} {delay:.6g} {TAP_EDGE:.6g} "
                      f"{TAP_EDGE:.6g} {half - TAP_EDGE:.6g} {lap:.6g})",
                      f"r{polarity}{tap} tap{polarity}{tap}_src tap{polarity}{tap} {TAP_RESISTANCE}"]
    lines += [
        *delays.edge_instance(),
        harness.SOLVER,
        f".tran {PRINT_STEP:.6g} {stop:.6g} 0 {PRINT_STEP:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata waves.txt " + " ".join(f"v(xedge.{name})" if name == "end_clock" else f"v({name})" for name in NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", starts, case_length, lap


def edge_clock(corner):
    if corner.process not in STEP:
        raise harness.BenchError(f"no ring step for process {corner.process}")
    text, starts, case_length, lap = deck(corner, STEP[corner.process])
    folder = harness.run_ngspice(corner.folder / "edge_clock", text)
    time, columns = harness.load_waves(folder / "waves.txt", NODES)
    level = corner.vdd / 2
    clock = columns["end_clock"]
    rises = measure.crossings(time, clock, level, True)
    falls = measure.crossings(time, clock, level, False)

    missed, edges, phases = 0, 0, []
    for start, (tap, polarity) in zip(starts, CASES):
        begin, end = start + lap, start + case_length
        # the last lap's edges may reach the clock after the next case's selects
        causes = measure.crossings(time, columns[f"tap{polarity}{tap}"], level, True)
        causes = causes[(causes > begin) & (causes < end - lap)]
        count = measure.missed_edges(causes, rises[rises > begin], lap)
        try:
            phase = measure.narrowest_phase(rises, falls, begin, end)
        except measure.MeasureError:
            phase = 0.0
        print(f"end mux input {polarity} {tap}: {causes.size} edges, {count} missed, narrowest clock phase "
              f"{phase * 1e12:.0f} ps", file=harness.sys.stderr)
        missed += count
        edges += causes.size
        phases.append(phase)
    return {
        "missed_edges": missed,
        "edges": edges,
        "clock_phase_ps": float(np.min(phases)) * 1e12,
        "tap_half_period_ps": 4 * STEP[corner.process] * 1e12,
    }


if __name__ == "__main__":
    harness.main(edge_clock)

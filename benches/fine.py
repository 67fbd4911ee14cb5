import sys

import numpy as np

import harness
import measure

TRIM = 16
HOLD_TIME = 6e-9
RUN_TIME = 6e-9
EDGES = 9
TAPS = [f"{polarity}{tap}" for tap in range(4) for polarity in ("tapp", "tapn")]


def deck(corner):
    vdd = corner.vdd
    window = HOLD_TIME + RUN_TIME
    holds = []
    for start in range(3):
        points = ["0 0"]
        if start == 0:
            points = [f"0 {vdd}"]
        begin, end = start * window, start * window + HOLD_TIME
        if start > 0:
            points += [f"{begin:.6g} 0", f"{begin + 100e-12:.6g} {vdd}"]
        points += [f"{end:.6g} {vdd}", f"{end + 100e-12:.6g} 0"]
        holds.append(f"vhold{start} hold{start}_src 0 pwl({' '.join(points)})")
        holds.append(f"rhold{start} hold{start}_src hold{start} 1k")
    lines = [
        "* ring core alone, fine steps from each start",
        corner.header,
        f".include {corner.netlist}",
        # the row is judged on the schematic, so the ring comes from its netlists even once drawn
        *[f".include {harness.ROOT / path}" for path in harness.BLOCK_FILES["ring_core"]],
        f"vdd vdd 0 {vdd}",
        "vrail rail_src 0 1.45",
        "rrail rail_src vrail 1",
        "iref vdd iref 10u",
        *[f"vtrim{bit} trim{bit} 0 {vdd if (TRIM >> bit) & 1 else 0}" for bit in range(5)],
        "xdac iref trim0 trim1 trim2 trim3 trim4 vbn vbc vba vdd 0 trim_dac",
        "cvba vba 0 10f",
        *holds,
        "xring hold0 hold1 hold2 tapp0 tapn0 tapp1 tapn1 tapp2 tapn2 tapp3 tapn3 vbn vbc vrail vdd 0 ring_core",
        *[f"c{name} {name} 0 10f" for name in TAPS],
        f".tran 20p {3 * window:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in TAPS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fine_steps(time, columns, vdd, releases):
    """Intervals between successive tap edges after each release, in order of start."""
    edges = np.sort(np.concatenate([measure.crossings(time, columns[name], vdd / 2, True) for name in TAPS]))
    found = []
    for release in releases:
        after = edges[edges > release][:EDGES]
        if after.size < EDGES:
            raise harness.BenchError(f"only {after.size} tap edges after the release at {release * 1e9:.1f} ns")
        found.append(np.diff(after))
    return found


def fine(corner):
    folder = harness.run_ngspice(corner.folder / "fine", deck(corner))
    time, columns = harness.load_waves(folder / "waves.txt", TAPS)
    window = HOLD_TIME + RUN_TIME
    steps = fine_steps(time, columns, corner.vdd, [start * window + HOLD_TIME for start in range(3)])
    lsb = float(np.mean(np.concatenate(steps)))
    worst = max(float(np.max(np.abs(each - lsb))) for each in steps) / lsb
    for start, each in enumerate(steps):
        print(f"start {start}: " + " ".join(f"{value * 1e12:.1f}" for value in each) + " ps", file=sys.stderr)
    return {"error_lsb": worst, "lsb_ps": lsb * 1e12}


if __name__ == "__main__":
    harness.main(fine)

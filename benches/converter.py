"""Tap converters on a running ring at 150 ps a stage: tap-to-tap delay spread, DCD and front-end current."""

import argparse
import dataclasses
import re
import sys

import numpy as np

import harness
import measure
import ring_map

# laps left out while the released ring settles, then laps measured
SETTLE_LAPS = 2
LAPS = 4
STEP = 5e-12
TAP_STAGES = (1, 3, 5, 7)


def rise_delays(crossings, rises, begin, end, longest):
    """Delay from every crossing inside (begin, end) to the first rise after it.

    A crossing with no rise within longest fails, because the converter has then missed an edge or
    fallen more than half a ring period behind it.
    """
    crossings = np.asarray(crossings, dtype=float)
    rises = np.sort(np.asarray(rises, dtype=float))
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(rises))):
        raise measure.MeasureError("an edge time is not a number")
    crossings = crossings[(crossings > begin) & (crossings < end)]
    if crossings.size == 0:
        raise measure.MeasureError(f"no ring crossing between {begin:g} s and {end:g} s")
    delays = []
    for crossing in crossings:
        later = rises[rises > crossing]
        if later.size == 0 or later[0] - crossing > longest:
            raise measure.MeasureError(f"no converter rise within {longest * 1e12:.0f} ps of the crossing at "
                                       f"{crossing * 1e9:.3f} ns")
        delays.append(float(later[0] - crossing))
    return delays


def spread_and_dcd(tapp, tapn):
    """Worst tap-to-tap spread of either output's mean delay, and worst TAPP against TAPN difference of a tap.

    tapp and tapn map each tap to its list of rise delays.
    """
    if not tapp or set(tapp) != set(tapn) or len(tapp) < 2:
        raise measure.MeasureError("spread and DCD need both outputs of two or more taps")
    means = {}
    for polarity, found in (("p", tapp), ("n", tapn)):
        for tap, delays in found.items():
            delays = np.asarray(delays, dtype=float)
            if delays.size == 0 or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
                raise measure.MeasureError(f"tap {tap} has no usable {polarity} delay")
            means[polarity, tap] = float(delays.mean())
    spread = max(max(means[polarity, tap] for tap in tapp) - min(means[polarity, tap] for tap in tapp)
                 for polarity in ("p", "n"))
    dcd = max(abs(means["p", tap] - means["n", tap]) for tap in tapp)
    return spread, dcd, means


def tap_conv_text(tail_width):
    """tap_conv with both front-end tails at another width, with their areas."""
    text = (ring_map.CELLS / "tap_conv.sp").read_text()
    lines = text.splitlines()
    changed = 0
    for index, line in enumerate(lines):
        if line.lower().startswith(("xta ", "xtb ")):
            device = line.split("$")[0].rstrip()
            values = {"w": tail_width, "ad": 0.29 * tail_width, "as": 0.29 * tail_width,
                      "pd": 2 * (tail_width + 0.29), "ps": 2 * (tail_width + 0.29)}
            for key, value in values.items():
                device = re.sub(rf"\b{key}=[0-9.]+", f"{key}={value:.4g}", device, count=1)
            lines[index] = device
            changed += 1
    if changed != 2:
        raise harness.BenchError("tap_conv no longer has the two tails xta and xtb")
    return "\n".join(lines) + "\n"


def deck(corner, includes, itail):
    period = 16 * ring_map.TARGET
    stop = ring_map.RELEASE + (SETTLE_LAPS + LAPS + 0.5) * period
    nodes = [f"xdut.{side}{stage}" for stage in TAP_STAGES for side in ("p", "n")]
    saved = [f"v({node})" for node in nodes + ring_map.TAPS] + ["i(vconv)"]
    lines = [
        "* tap converters on a running ring",
        *ring_map.preamble(corner, includes),
        f".param itail={itail:.6g}",
        f"vconv vconv 0 {corner.vdd}",
        *ring_map.fixture(corner.vdd, 0, converter_supply="vconv"),
        f".tran {STEP:.6g} {stop:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata waves.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", nodes


def measure_converters(corner, name, includes, itail):
    folder = corner.folder / name
    ring_map.write_tap_load(folder)
    text, nodes = deck(corner, includes, itail)
    harness.run_ngspice(folder, text)
    names = nodes + ring_map.TAPS + ["i(vconv)"]
    time, columns = harness.load_waves(folder / "waves.txt", names)

    # ring crossings of each tap stage, and the measured window after the settling laps
    level = corner.vdd / 2
    rising, falling = {}, {}
    for tap, stage in enumerate(TAP_STAGES):
        difference = columns[f"xdut.p{stage}"] - columns[f"xdut.n{stage}"]
        rising[tap] = measure.crossings(time, difference, 0.0, True)
        falling[tap] = measure.crossings(time, difference, 0.0, False)
    first = rising[0][rising[0] > ring_map.RELEASE]
    if first.size < SETTLE_LAPS + LAPS:
        raise harness.BenchError(f"{name}: the ring ran {first.size} laps, not {SETTLE_LAPS + LAPS}")
    begin = first[SETTLE_LAPS - 1]
    period = measure.ring_period(first, begin, LAPS - 1)
    end = time[-1] - period / 2

    tapp, tapn = {}, {}
    for tap in range(4):
        tapp[tap] = rise_delays(rising[tap], measure.crossings(time, columns[f"tapp{tap}"], level, True),
                                begin, end, period / 2)
        tapn[tap] = rise_delays(falling[tap], measure.crossings(time, columns[f"tapn{tap}"], level, True),
                                begin, end, period / 2)
    spread, dcd, means = spread_and_dcd(tapp, tapn)
    inside = (time > begin) & (time < end)
    current, instants = columns["i(vconv)"][inside], time[inside]
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(instants))
    supply = -float(charge / (instants[-1] - instants[0]))
    return {
        "spread_ps": spread * 1e12,
        "dcd_ps": dcd * 1e12,
        "delay_ps": float(np.mean(list(means.values()))) * 1e12,
        "supply_ua": supply * 1e6,
        "stage_delay_ps": period / 16 * 1e12,
    }


def tail_current(corner, includes):
    point = ring_map.search(corner, "itail", includes, 0, 200e-6, held_and_running=False)
    if not point["reached"]:
        raise harness.BenchError("no tail current gives a 150 ps stage")
    print(f"tail current for 150 ps: {point['itail'] * 1e6:.1f} uA", file=sys.stderr)
    return point["itail"]


def with_mismatch(corner, seed):
    """The corner with the kit's mismatch switched on under a seed of its own, in a folder of its own."""
    header, switched = re.subn(r"(?im)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", corner.header)
    header, seeded = re.subn(r"(?im)^\.option seed=\d+\s*$", f".option seed={seed}", header)
    if (switched, seeded) != (1, 1):
        raise harness.BenchError("the header no longer has one mismatch switch and one seed")
    return dataclasses.replace(corner, header=header, folder=corner.folder / f"seed{seed}")


def compare_tails(corner, widths, seeds):
    """Figures of every width, at each seed's mismatch sample or at none, and the worst over the samples."""
    figures = {}
    for seed in seeds or [None]:
        sample = corner if seed is None else with_mismatch(corner, seed)
        prefix = "" if seed is None else f"seed{seed}_"
        for key, value in converter(sample, widths).items():
            figures[prefix + key] = value
    if seeds:
        for width in widths:
            label = f"{width:g}".replace(".", "p")
            for key in ("spread_ps", "dcd_ps", "delay_ps"):
                figures[f"tail{label}_worst_{key}"] = max(figures[f"seed{seed}_tail{label}_{key}"] for seed in seeds)
    return figures


def converter(corner, widths):
    if not widths:
        includes = [corner.netlist, *corner.includes(["ring_core"])]
        itail = tail_current(corner, includes)
        figures = measure_converters(corner, "converters", includes, itail)
        figures["itail_ua"] = itail * 1e6
        return figures

    # the same ring with other front-end tails, schematic
    itail = tail_current(corner, ring_map.SCHEMATIC)
    figures = {"itail_ua": itail * 1e6}
    for width in widths:
        variant = corner.folder / f"tail{width:g}".replace(".", "p") / "tap_conv.sp"
        variant.parent.mkdir(parents=True, exist_ok=True)
        variant.write_text(tap_conv_text(width))
        includes = [ring_map.CELLS / "ring_core.sp", ring_map.CELLS / "ring_stage.sp", variant]
        found = measure_converters(corner, variant.parent.name, includes, itail)
        label = f"{width:g}".replace(".", "p")
        for key, value in found.items():
            figures[f"tail{label}_{key}"] = value
        print(f"tail width {width:g}: " + ", ".join(f"{key} {value:.2f}" for key, value in found.items()),
              file=sys.stderr)
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--tail-widths", default="", help="front-end tail widths in um to compare, schematic")
    parser.add_argument("--seeds", default="", help="mismatch samples for the comparison, one seed each")
    arguments = parser.parse_args()
    chosen = [float(width) for width in arguments.tail_widths.split(",") if width]
    seeds = [int(seed) for seed in arguments.seeds.split(",") if seed]
    if seeds and not chosen:
        parser.error("--seeds needs --tail-widths")
    harness.main(lambda corner: compare_tails(corner, chosen, seeds) if chosen else converter(corner, []))

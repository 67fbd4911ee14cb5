import math
import sys

import delays
import harness
from harness import measure

PERIODS = 48


def dnl(corner):
    import model_sim

    edge = delays.edge_delays(corner, "corner_edge")
    code = delays.model_trim(corner, sys.stderr, edge)
    # a start's release and launch delays move every code from that start alike, which the
    # average over starts turns into an offset, so one start serves the DNL
    ring = delays.ring_delays(corner, code, "corner_ring", starts=1)
    # each tap edge's delay from its stage's crossing; their spread across the eight edges is what
    # the three starts average over only three of eight intervals
    converters = [*ring["conv_p"], *ring["conv_n"]]
    spread = (max(converters) - min(converters)) * 1e12
    print("converter delays (ps), TAPP0 to TAPP3 then TAPN0 to TAPN3: "
          + " ".join(f"{value * 1e12:.1f}" for value in converters) + f", spread {spread:.1f}", file=sys.stderr)
    path = delays.write_file(corner.folder / "corner_delays.txt", {code: ring}, edge)
    averaged = model_sim.sweep(path, corner.folder / "model_sweep", code, PERIODS)
    with (corner.folder / "widths.txt").open("w") as table:
        for each, width in sorted(averaged.items()):
            table.write(f"{each} {'none' if width is None else f'{width * 1e12:.4f}'}\n")

    # A code without one finished pulse a period (one that outlasts CLKIN, or whose end edge the
    # logic misses) has no averaged width, so the row gets no value. The codes below the first such
    # code are judged for the record where there are at least two of them.
    missing = sorted(each for each, width in averaged.items() if width is None)
    last = min(missing) - 1 if missing else 255
    figures = {"trim_code": code, "missing_codes": len(missing), "converter_spread_ps": spread}
    if last >= 2:
        steps, falling, lsb = measure.dnl(averaged, last=last)
        worst = max(steps, key=lambda each: abs(steps[each]))
        print(f"trim {code}: lsb {lsb * 1e12:.2f} ps, worst dnl {steps[worst]:+.3f} LSB at code {worst} of 1 to {last}, "
              f"codes not rising: {falling or 'none'}", file=sys.stderr)
        figures.update({"dnl_abs_max_lsb": abs(steps[worst]), "nonmonotonic_codes": len(falling), "lsb_ps": lsb * 1e12})
    if missing:
        print(f"trim {code}: codes without one pulse a period: {missing}", file=sys.stderr)
        if "dnl_abs_max_lsb" in figures:
            figures["dnl_below_missing_lsb"] = figures["dnl_abs_max_lsb"]
            figures["nonmonotonic_below_missing"] = figures["nonmonotonic_codes"]
        figures["dnl_abs_max_lsb"] = math.nan
        figures["nonmonotonic_codes"] = math.nan
    return figures


if __name__ == "__main__":
    harness.main(dnl)

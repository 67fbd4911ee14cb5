"""Equivalent wiring of the drawn ring: the grounded capacitance a node that gives the schematic its tail current."""

import math
import sys

import harness
import measure
import ring_map

FIRST_WIRING = 10
WIRING_STEP = 10
WIRING_LIMIT = 50


def equivalent_wiring(wiring, currents, drawn):
    """Wiring at which the schematic needs the drawn ring's current, by linear interpolation.

    wiring (fF) and currents (A) are the schematic's searches, in any order. A drawn current outside
    the range they span fails rather than being extrapolated.
    """
    if len(wiring) != len(currents) or len(wiring) < 2:
        raise measure.MeasureError("equivalent wiring needs two or more schematic points, each with a current")
    values = [float(value) for value in [*wiring, *currents, drawn]]
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("equivalent wiring got a value that is not a number")
    pairs = sorted(zip(wiring, currents))
    for (low_wire, low_current), (high_wire, high_current) in zip(pairs, pairs[1:]):
        if high_wire <= low_wire or high_current <= low_current:
            raise measure.MeasureError("the schematic's current must rise with its wiring")
    if not pairs[0][1] <= drawn <= pairs[-1][1]:
        raise measure.MeasureError(f"the drawn ring's {drawn * 1e6:.1f} uA lies outside the schematic's "
                                   f"{pairs[0][1] * 1e6:.1f} to {pairs[-1][1] * 1e6:.1f} uA")
    for (low_wire, low_current), (high_wire, high_current) in zip(pairs, pairs[1:]):
        if drawn <= high_current:
            return low_wire + (high_wire - low_wire) * (drawn - low_current) / (high_current - low_current)
    raise measure.MeasureError("equivalent wiring found no interval")


def ring_wiring(corner):
    if (corner.process, corner.vdd, corner.temp) != ("tt", 1.8, 27):
        raise harness.BenchError("the equivalent wiring is defined at tt, 1.8 V and 27 C only")
    if ".subckt ring_stage" in corner.netlist.read_text().lower():
        raise harness.BenchError("signoff handed the schematic ring_core; the equivalent wiring needs the extraction")

    drawn = ring_map.search(corner, "extracted", [corner.netlist], 0, 250e-6, held_and_running=False)
    if drawn["flat"]:
        raise harness.BenchError("the drawn ring's delay no longer follows its tail current at tt")
    figures = {"itail_extracted_ua": drawn["itail"] * 1e6}
    print(f"extracted: {drawn['itail'] * 1e6:.1f} uA", file=sys.stderr)

    # schematic searches 10 fF apart until two of them bracket the drawn ring's current
    found = {}
    wire = FIRST_WIRING
    while 0 <= wire <= WIRING_LIMIT:
        includes = [ring_map.CELLS / "ring_core.sp", ring_map.CELLS / "ring_stage.sp", ring_map.CELLS / "tap_conv.sp"]
        point = ring_map.search(corner, f"schematic_wire{wire}", includes, wire, ring_map.guess_for(wire, found),
                                held_and_running=False)
        if point["flat"]:
            raise harness.BenchError(f"the schematic with {wire} fF is flat at tt")
        found[wire] = point["itail"]
        figures[f"itail_wire{wire}_ua"] = point["itail"] * 1e6
        print(f"schematic with {wire} fF: {point['itail'] * 1e6:.1f} uA", file=sys.stderr)
        if min(found.values()) <= drawn["itail"] <= max(found.values()):
            break
        wire = max(found) + WIRING_STEP if drawn["itail"] > max(found.values()) else min(found) - WIRING_STEP
    else:
        raise harness.BenchError(f"no schematic wiring from 0 to {WIRING_LIMIT} fF needs "
                                 f"{drawn['itail'] * 1e6:.1f} uA")

    figures["equivalent_ff"] = equivalent_wiring(list(found), list(found.values()), drawn["itail"])
    return figures


if __name__ == "__main__":
    harness.main(ring_wiring)

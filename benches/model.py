import sys

import delays
import harness
from harness import Period

CODE = 64
# The whole circuit's usual time steps make code 64 about 0.2 LSB long at tt against a 20 ps bound,
# which is as fine as the block runs that the model takes its delays from. The bound holds in the
# held intervals too, because ngspice takes one largest step for the whole run.
STEP = 20e-12


def model(corner):
    import model_sim

    edge = delays.edge_delays(corner, "corner_edge")
    code = delays.model_trim(corner, sys.stderr, edge)
    ring = delays.ring_delays(corner, code, "corner_ring", laps=delays.PULSE_LAPS)
    path = delays.write_file(corner.folder / "corner_delays.txt", {code: ring}, edge)

    # code 64 from each start, then the tester's two codes for the model's own step
    periods = [Period(CODE, True, start) for start in range(3)] + [Period(8, True, 0), Period(200, True, 0), Period(0, True, 0)]
    modelled = model_sim.widths(path, corner.folder / "model_widths", code, periods)
    step = harness.measure.tester_step(modelled[4][1], modelled[5][1])

    # The empty first period after reset gives the rail 100 ns to settle from the operating point,
    # which is enough here, so no longer reset is added at this fine step.
    # code 8 from start 0 as well, so that the error splits into step and offset
    run = harness.simulate(corner, "code64", periods[:4] + [Period(0, True, 0)], code, step=STEP, largest=STEP,
                           last_pulse=True)
    measured = run.widths()
    worst = 0.0
    for start in range(3):
        simulated, width = measured[start + 1], modelled[start + 1][1]
        if simulated is None or width is None:
            raise harness.BenchError(f"code {CODE} from start {start} gave no single pulse")
        if run.starts[start + 1] != start or modelled[start + 1][0] != start:
            raise harness.BenchError(f"period {start + 1} did not run from start {start}")
        error = (width - simulated) / step
        print(f"code {CODE} start {start}: transistors {simulated * 1e9:.4f} ns, model {width * 1e9:.4f} ns, "
              f"{error:+.3f} LSB", file=sys.stderr)
        worst = max(worst, abs(error))
    short, model_short = measured[4], modelled[4][1]
    if short is None or model_short is None or run.starts[4] != 0:
        raise harness.BenchError("code 8 from start 0 gave no single pulse")
    step_error, offset_error = harness.measure.error_split((8, model_short - short), (CODE, modelled[1][1] - measured[1]))
    print(f"start 0: model step {100 * step_error / step:+.3f}% against the transistors, offset "
          f"{offset_error * 1e12:+.2f} ps ({offset_error / step:+.3f} LSB)", file=sys.stderr)
    return {"code64_error_lsb": worst, "trim_code": code, "model_step_ps": step * 1e12,
            "step_error_pct": 100 * step_error / step, "offset_error_lsb": offset_error / step,
            "first_tap_ps": min(ring["first_tap"]) * 1e12}


if __name__ == "__main__":
    harness.main(model)

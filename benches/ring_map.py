"""Tail current for a 150 ps stage against ring-node wiring and stage sizes, with headroom and rail load."""

import argparse
import math
import os
import re
import sys

import harness

TARGET = 150e-12
# the search stops within this of 150 ps, and fails beyond the wider bound
CLOSE = 0.002
ACCEPT = 0.01
PASSES = 8
# a tail beyond this is far outside any stage the trim DAC could serve
CEILING = 2e-3
# delay falling no faster than this power of the current: the tail has left saturation
FLAT_SLOPE = -0.2
RELEASE = 3e-9
LOAD_WIDTH = 8.0
CROSS_WIDTH = 2.4
RING_NODES = [f"{side}{stage}" for stage in range(8) for side in ("p", "n")]
TAPS = [f"tap{polarity}{tap}" for tap in range(4) for polarity in ("p", "n")]
TAIL = "w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54"
CELLS = harness.ROOT / "spice"
SCHEMATIC = [CELLS / "ring_core.sp", CELLS / "ring_stage.sp", CELLS / "tap_conv.sp"]
TAP_LOAD = "sky130_fd_sc_hd__mux2i_2"


def sized_device(line, width):
    """A device line of the stage at another total width, its diffusion areas and perimeters scaled to match."""
    fingers = int(re.search(r"\bnf=(\d+)", line).group(1)) if re.search(r"\bnf=", line) else 1
    values = {key: float(re.search(rf"\b{key}=([0-9.]+)", line).group(1)) for key in ("w", "ad", "as", "pd", "ps")}
    ratio = width / values["w"]
    edge = (width / fingers + 0.29) / (values["w"] / fingers + 0.29)
    scaled = {"w": width, "ad": values["ad"] * ratio, "as": values["as"] * ratio,
              "pd": values["pd"] * edge, "ps": values["ps"] * edge}
    for key, value in scaled.items():
        line = re.sub(rf"\b{key}=[0-9.]+", f"{key}={value:.4g}", line, count=1)
    return line


def stage_text(load_width=LOAD_WIDTH, cross_width=CROSS_WIDTH):
    """ring_stage with its diode loads and cross-coupled pair at the given widths."""
    lines = (CELLS / "ring_stage.sp").read_text().splitlines()
    changed = {"xload": 0, "xcross": 0}
    for index, line in enumerate(lines):
        for prefix, width in (("xload", load_width), ("xcross", cross_width)):
            if line.lower().startswith(prefix):
                lines[index] = sized_device(line.split("$")[0].rstrip(), width)
                changed[prefix] += 1
    if changed != {"xload": 2, "xcross": 2}:
        raise harness.BenchError(f"ring_stage no longer has two loads and two cross-coupled devices: {changed}")
    return "\n".join(lines) + "\n"


def tap_load_text():
    library = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = open(library).read()
    found = re.search(rf"^\.subckt {TAP_LOAD} .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise harness.BenchError(f"{TAP_LOAD} is not in {library}")
    return found.group(0) + "\n"


def fixture(vdd, cwire, converter_supply="vdd"):
    """Rail, ideal tail bias through trim_dac's diode, hold of start 0, tap loads and node wiring."""
    hold = f"pulse({vdd} 0 {RELEASE:.6g} 50p 50p 1 2)"
    lines = [
        f"vdd vdd 0 {vdd}",
        "vrail railsrc 0 1.45",
        "rrail railsrc vrail 2",
        # trim_dac with its reference off, so that its own diode takes the tail bias; the
        # ring tails are 100/37.8 of that diode
        "iref vdd iref 0",
        *[f"vt{bit} t{bit} 0 0" for bit in range(5)],
        "xdac iref t0 t1 t2 t3 t4 vbn vbc vba vdd 0 trim_dac",
        "ibn vdd vbn {itail*37.8/100}",
        "ibc vdd vbc 10u",
        f"vh0 hsrc0 0 {hold}",
        "rh0 hsrc0 hold0 200",
        "rh1 hold1 0 200",
        "rh2 hold2 0 200",
        f"xdut hold0 hold1 hold2 {' '.join(TAPS)} vbn vbc vrail {converter_supply} 0 ring_core",
    ]

    # two mux2i data inputs on every tap output
    for tap in TAPS:
        for copy in ("a", "b"):
            lines.append(f"xm{tap}{copy} {tap} 0 0 0 0 vdd vdd m{tap}{copy} {TAP_LOAD}")

    # grounded wiring on every ring node
    if cwire > 0:
        lines += [f"cw{node} xdut.{node} 0 {cwire * 1e-15:.6g}" for node in RING_NODES]
    return lines


def tail_copies():
    """A copy of each stage's tail with its drain on that stage's tail node, for vdsat.

    The copies' gates follow VBN through a source of their own, because on VBN itself their gate
    capacitance and the drain swing coupled through it move the real tails' bias (3% of the delay at
    ss, 1.62 V, -40 C).
    """
    lines = ["bgate rgate 0 v = v(vbn)"]
    for stage in range(8):
        lines.append(f"bd{stage} rd{stage} 0 v = v(xdut.xs{stage}.tail)")
        lines.append(f"xr{stage} rd{stage} rgate 0 0 sky130_fd_pr__nfet_01v8 {TAIL}")
    return lines


SEARCH = """
let target = {target}
let i1 = 0
let d1 = 0
let i2 = {guess}
let d2 = 0
let dnow = 0
let k = -0.5
let slope = 0
let known = 0
let good = 0
let best = 0
let dbest = 1
let stopped = 0
let pass = 0
let tstop = 30e-9

* secant steps on log delay against log current, with the slope and the step clamped
while pass < {passes}
  let inow = i2
  if good > 0
    if good > 1
      if abs(ln(i2/i1)) > 1e-6
        let k = ln(d2/d1)/ln(i2/i1)
      end
      if k > -0.2
        let k = -0.2
      end
      if k < -1.5
        let k = -1.5
      end
    end
    let inow = i2*exp(ln(target/d2)/k)
    if inow > 2*i2
      let inow = 2*i2
    end
    if inow < 0.5*i2
      let inow = 0.5*i2
    end

    * the second pass moves at least 3%, so that the slope is known
    if known = 0
      if abs(ln(inow/i2)) < 0.03
        let inow = i2*1.03
        if d2 > target
          let inow = i2/1.03
        end
      end
    end
    let slowdown = i2/inow
    if slowdown < 1
      let slowdown = 1
    end
    let tstop = 6e-9 + 1.2*48*d2*slowdown^1.5
  end

  * A measure that fails leaves no vector in the new plot, and the name then falls back to
  * these markers in the constants plot: the ring has stopped at this current.
  let ra = -1
  let rc = -1
  alterparam itail = $&inow
  reset
  tran 20p $&tstop
  let th = 0.5*v(vdd)[0]
  meas tran ra when v(tapp0)=$&th rise=1 td=6n
  meas tran rc when v(tapp0)=$&th rise=3 td=6n
  let const.dnow = (rc-ra)/32
  if ra < 0
    let const.dnow = -1
  end
  if rc < 0
    let const.dnow = -1
  end
  setplot const
  let pass = pass + 1
  if dnow < 0
    let stopped = inow
    echo "map_pass = $&pass current $&inow stopped"
    if good > 0
      break
    end
    let i2 = 0.5*inow
  else
    if good > 0
      if abs(ln(inow/i2)) > 0.01
        let slope = ln(dnow/d2)/ln(inow/i2)
        let known = 1
      end
    end
    let i1 = i2
    let d1 = d2
    let i2 = inow
    let d2 = dnow
    let good = good + 1
    if good = 1
      let best = i2
      let dbest = d2
    end
    if d2 < dbest
      let best = i2
      let dbest = d2
    end
    echo "map_pass = $&pass current $&i2 delay $&d2"
    if known > 0
      if abs(d2/target - 1) < {close}
        break
      end
    end
    if i2 > {ceiling}
      break
    end
  end
end

if good = 0
  echo "map_failed = the ring ran at no current tried"
  quit 1
end
let found = i2*exp(ln(target/d2)/k)
if found > {ceiling}
  let found = i2
end
if stopped > 0
  let found = best
end
echo "map_itail = $&found"
echo "map_searched_delay = $&d2"
echo "map_least_delay = $&dbest"
echo "map_least_delay_current = $&best"
echo "map_stopped = $&stopped"
echo "map_slope = $&slope"
echo "map_known = $&known"
echo "map_passes = $&pass"
"""

HELD_AND_RUNNING = """
* held current before the release, then two periods after the first lap
tran 20p {stop}
let th = 0.5*v(vdd)[0]
meas tran held_a avg i(vrail) from=1n to={held_end}
meas tran lap_start when v(tapp0)=$&th rise=2 td={release}
meas tran lap_end when v(tapp0)=$&th rise=4 td={release}
meas tran running_a avg i(vrail) from=$&lap_start to=$&lap_end
{headroom}
let least = vector(8)
foreach stage 0 1 2 3 4 5 6 7
  meas tran least$stage min headroom$stage from=$&lap_start to=$&lap_end
  let least[$stage] = least$stage
end
let margin = 1000*vecmin(least)
let held = -1e6*held_a
let running = -1e6*running_a
let delay = (lap_end - lap_start)/32
echo "map_margin_mv = $&margin"
echo "map_held_ua = $&held"
echo "map_running_ua = $&running"
echo "map_delay = $&delay"
"""


def preamble(corner, includes):
    """Models and cells; the tap load cell is written into the run's folder by write_tap_load."""
    return [corner.header, *[f".include {path}" for path in includes], f".include {CELLS / 'trim_dac.sp'}",
            ".include tap_load.sp"]


def write_tap_load(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tap_load.sp").write_text(tap_load_text())


def search_deck(corner, includes, cwire, guess):
    control = SEARCH.format(target=TARGET, guess=f"{guess:.6g}", passes=PASSES, close=CLOSE, ceiling=CEILING)
    lines = [
        "* ring tail current for a 150 ps stage",
        *preamble(corner, includes),
        ".param itail=100u",
        *fixture(corner.vdd, cwire),
        ".save v(tapp0) v(vdd)",
        ".control",
        control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_deck(corner, includes, cwire, itail, delay):
    # net names are written out in full, as signoff maps only literal names to an extraction
    headroom = "\n".join(
        f"let headroom{stage} = v(xdut.xs{stage}.tail) - @m.xr{stage}.msky130_fd_pr__nfet_01v8[vdsat]"
        for stage in range(8))
    control = HELD_AND_RUNNING.format(release=RELEASE, held_end=RELEASE - 50e-12, headroom=headroom,
                                      stop=RELEASE + 1.2 * 5 * 16 * max(delay, TARGET))
    saved = ["v(tapp0)", "v(vdd)", "i(vrail)"] + [f"v(xdut.xs{stage}.tail)" for stage in range(8)]
    saved += [f"@m.xr{stage}.msky130_fd_pr__nfet_01v8[vdsat]" for stage in range(8)]
    lines = [
        "* ring held and running at one tail current",
        *preamble(corner, includes),
        f".param itail={itail:.6g}",
        *fixture(corner.vdd, cwire),
        *tail_copies(),
        ".save " + " ".join(saved),
        ".control",
        control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(log, names):
    """The map_ lines of a run log as numbers; any failed measure or missing value fails."""
    figures = {}
    for line in log.splitlines():
        found = re.match(r"^map_(\w+) = (\S+)$", line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise harness.BenchError(f"unreadable value in '{line}'") from None
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise harness.BenchError(f"the run printed no {name}")
    return figures


def search(corner, name, includes, cwire, guess, held_and_running=True):
    """Runs one point: the search, then with held_and_running the held and running ring at its current.

    Returns itail (A), flat (whether the delay had stopped following the current), and the rest. The
    tail copies of the second run are left out of the search, because they move its time steps
    enough to shift the current by about 1%.
    """
    folder = corner.folder / name
    write_tap_load(folder)
    harness.run_ngspice(folder, search_deck(corner, includes, cwire, guess))
    log = (folder / "run.log").read_text()
    figures = parse(log, ("itail", "searched_delay", "least_delay", "least_delay_current", "stopped", "slope",
                          "known", "passes"))

    # only the measures of a pass at which the ring stopped may fail
    if re.search(r"\bfailed\b", log, re.I) and not figures["stopped"] > 0:
        raise harness.BenchError(f"{name}: a measure failed")
    figures["flat"] = figures["slope"] > FLAT_SLOPE if figures["known"] else figures["stopped"] > 0
    reached = abs(figures["searched_delay"] / TARGET - 1) < ACCEPT and not figures["stopped"] > 0
    if not reached and not figures["flat"]:
        raise harness.BenchError(f"{name}: the search ended at {figures['searched_delay'] * 1e12:.1f} ps "
                                 f"with the delay still following the current")
    figures["reached"] = reached
    if held_and_running:
        held = folder / "held"
        write_tap_load(held)
        harness.run_ngspice(held, held_deck(corner, includes, cwire, figures["itail"], figures["least_delay"]))
        figures.update(parse((held / "run.log").read_text(), ("margin_mv", "held_ua", "running_ua", "delay")))
        if reached and abs(figures["delay"] / TARGET - 1) > 2 * ACCEPT:
            raise harness.BenchError(f"{name}: {figures['delay'] * 1e12:.1f} ps at the found current")
    return figures


def point_name(load_width, cross_width, cwire):
    return f"load{load_width:g}_cross{cross_width:g}_wire{cwire:g}".replace(".", "p")


# present stage at every wiring value; other sizes at fewer, on the trim corners only
PRESENT_WIRING = (0, 5, 6, 10, 15, 20, 30)
SIZE_WIRING = (0, 6, 10, 20)
SIZES = [(6.0, 1.8), (10.0, 3.0), (8.0, 1.6), (8.0, 3.2)]


def points(sizes):
    """(load, cross, wire) of every point; sizes is the list of (load, cross) pairs, or empty for the present stage."""
    if sizes:
        return [(load, cross, wire) for load, cross in sizes for wire in SIZE_WIRING]
    return [(LOAD_WIDTH, CROSS_WIDTH, wire) for wire in PRESENT_WIRING]


def guess_for(wire, found):
    """Starting current: the nearest wiring already found at these sizes, else the tt map's slope."""
    if found:
        nearest = min(found, key=lambda done: abs(done - wire))
        return found[nearest] * (1 + 0.02 * (wire - nearest))
    return 170e-6 + 4.5e-6 * wire


def ring_map(corner, sizes):
    figures, failed = {}, []
    rows = []
    for load, cross in dict.fromkeys((load, cross) for load, cross, _ in points(sizes)):
        found = {}
        for wire in [wire for l, c, wire in points(sizes) if (l, c) == (load, cross)]:
            name = point_name(load, cross, wire)
            stage = corner.folder / name / "ring_stage.sp"
            stage.parent.mkdir(parents=True, exist_ok=True)
            stage.write_text(stage_text(load, cross))
            includes = [CELLS / "ring_core.sp", stage, CELLS / "tap_conv.sp"]
            try:
                point = search(corner, name, includes, wire, guess_for(wire, found))
            except harness.BenchError as failure:
                print(f"{name}: {failure}", file=sys.stderr)
                failed.append(name)
                continue
            if point["reached"]:
                found[wire] = point["itail"]
            figures[f"itail_{name}_ua"] = point["itail"] * 1e6
            figures[f"flat_{name}"] = int(point["flat"])
            figures[f"reached_{name}"] = int(point["reached"])
            figures[f"least_delay_{name}_ps"] = point["least_delay"] * 1e12
            figures[f"margin_{name}_mv"] = point["margin_mv"]
            figures[f"held_{name}_ua"] = point["held_ua"]
            figures[f"running_{name}_ua"] = point["running_ua"]
            step = 100 * (point["running_ua"] - point["held_ua"]) / point["held_ua"]
            figures[f"load_step_{name}_pct"] = step
            rows.append(f"{load:g},{cross:g},{wire:g},{point['itail'] * 1e6:.1f},{int(point['flat'])},"
                        f"{int(point['reached'])},{point['least_delay'] * 1e12:.1f},{point['stopped'] * 1e6:.0f},"
                        f"{point['slope']:.3f},{point['margin_mv']:.1f},{point['held_ua']:.1f},"
                        f"{point['running_ua']:.1f},{step:.2f}")
            print(f"{name}: {rows[-1]}", file=sys.stderr)
    (corner.folder / "map.csv").write_text(
        "load_um,cross_um,wire_ff,itail_ua,flat,reached,least_delay_ps,stopped_ua,slope,margin_mv,held_ua,"
        "running_ua,load_step_pct\n"
        + "".join(row + "\n" for row in rows))
    return figures, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", action="store_true", help="the other load widths and cross-coupled ratios")
    parser.add_argument("--stage", help="one stage as load,cross widths in um, at the other sizes' wiring")
    arguments = parser.parse_args()
    sizes = SIZES if arguments.sizes else []
    if arguments.stage:
        sizes = [tuple(float(width) for width in arguments.stage.split(","))]
    try:
        figures, failed = ring_map(harness.Corner.from_environment(), sizes)
    except harness.BenchError as failure:
        print(f"bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)

    # every point found is printed, and a point without a result still fails the run
    harness.print_figures(figures)
    if failed:
        print(f"no result for {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

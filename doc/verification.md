# Verification

Every row of the specification is judged by `signoff run signoff/dalpwm.toml` against the locked limits, at the three corners of the configuration (tt at 1.8 V and 27 C, ss at 1.62 V and −40 C with resistors and capacitors high, ff at 1.98 V and 125 C with both low). ring_core is a drawn cell of that configuration, so every bench simulates its C-only extraction, while trim_dac and rail_reg are simulated from their schematics. The whole-circuit benches are Python commands that write their own ngspice decks around the cells that signoff hands them. The block benches are plain decks.

A second configuration, signoff/ring.toml of kind analog, judges ring_core alone: DRC in the PDK's KLayout deck and Magic's full rules, LVS against spice/ring_core.sp, C-only extraction, the row ring_step_supply from the ring_supply bench, and the project's row equivalent_wiring from the ring_wiring bench.

## Whole-circuit testbench

The testbench instantiates the macro netlist (spice/dalpwm.sp) with every analog block in transistors, the edge path as its kit cells extracted from their layouts (junction areas and wiring inside each cell) with its routed wires, and the control logic as a Verilator model inside ngspice's d_cosim. Signals cross between the two through adc_bridge and dac_bridge with 1 ps delays, and each control output drives the edge path through a kit buffer. The control answers its clock after the routed control's delay to the rise of the match at the flow's library nearest the corner (typical for tt, slow for ss, fast for ff, flow/control_answer.txt), which d_cosim takes as its output delay, because the end flop's clock comes about 1.8 ns after its tap edge at ss and would take a match that came at once on the edge before its own.

| Pin | Drive |
|---|---|
| VDD, VDDA | ideal sources at the corner's supply (VDDA feeds the analog core only, so its current is the analog power) |
| VREF | 0.90 V through 1 kOhm |
| IREF | 10 uA from VDDA |
| CLKIN | 10 MHz pulse with 100 ps edges through 50 Ohm |
| CODE, START_FORCE, START_SEL | PWL with 200 ps edges through 1 kOhm and 5 fF, settled half a period before each CLKIN rise |
| TRIM | DC through 1 kOhm |
| RESETB | low until 6 ns before the first CLKIN rise; the function and linearity benches hold the part in reset for 200 ns first |
| PWM | 20 fF load |

CODE registered at one CLKIN rise is applied in the next period, and the first period after reset is empty. The operating point is found with the control's outputs undefined and no stage held, so VRAIL starts about 50 mV off once HOLD0 asserts. A part after power-up has sat in reset with the ring held long before its first CLKIN (the rail_startup bench shows VRAIL settling from a supply ramp), so the benches that judge the first periods keep RESETB low for 200 ns. The sources put breakpoints at every CLKIN and pin edge, and the time step is bounded at 300 ps, a bound that only the held ring reaches, because the running ring's own steps stay below 60 ps. Widths are taken at VDD/2 on PWM by linear interpolation, and the start of each period is read from the HOLD line that is high just before its CLKIN rise.

## Trim

The production procedure applies codes 8 and 200, computes step = (W200 − W8)/192 and sets the five TRIM bits by successive approximation from the top. A higher code gives more tail current and a shorter step, so a bit is kept while the step it gives is still at or above 300 ps.

A part is trimmed once, at test, at 1.8 V and 27 C. The trim bench runs the procedure's five search steps there on dalpwm_core releases (Release benches), then codes 8 and 200 on the whole circuit at the picked code, each twice and taken from its second period, from one forced start (start 0), and step_trimmed is judged on that whole-circuit step. Every other bench that needs a trimmed part takes its code from the model's trim task. It runs ring_core with trim_dac and rail_reg at 1.8 V and 27 C on its process corner at two codes that bracket the process's production code (8 and 16 on tt, 24 and 31 on ss, 0 and 8 on ff), released from start 0. Both trim codes end on TAPP of their start tap, so the edge path drops out of the step but for the mix of starts in each code's periods, and the trim task takes round edge-path delays (2 ns start and end paths) in place of an edge-path block run, except in the model and dnl benches, which run the edge path at their own corner and give the trim task those delays. Start-to-start differences of 100 ps in the edge path move the model's step by about 0.1 ps, far below one trim code. The model interpolates every ring delay between the two codes as a + b/(26 + TRIM), because the tail current is 26 + TRIM units, and the trim task averages 48 periods of each code with LFSR starts, as the tester averages duty. The bench then runs the whole circuit at the corner's own supply and temperature with that code, and judges widths against the step and offset that codes 8 and 200 give there.

## Model

The model (model/dalpwm_model.sv) instantiates the control RTL unchanged and models the ring, the converters and the edge path with real delays. Stage k takes its input's new value after its own rise or fall delay, and stage 0 takes stage 7 crossed. The held start s holds OUTP of stage 2s low with its input high. On release that OUTP crosses after the release delay, and the next two stages switch after their launch delays, which the block runs show near half of a running stage delay at tt, because the held stage sits only a few tens of mV from its crossing. Tap k reads stage 2k + 1. Its TAPP rises conv_p after that stage's OUTP rises, and TAPN rises conv_n after it falls, except for the start tap's first edge, which TAPP gives first_conv after the release. PWM rises start_path after TAPP of the start tap, and falls end_path after the end mux input, which is TAPP or TAPN of the end tap.

| Delay | From | To | Block run |
|---|---|---|---|
| stage_rise, stage_fall | input crossing | output crossing, every lap after the first | ring_core, trim_dac, rail_reg |
| release | HOLD falling at VDD/2 | OUTP of the held stage crossing OUTN | same |
| launch | each crossing of the two stages after the held one, in the first lap | next crossing | same |
| conv_p, conv_n | OUTP crossing up or down | TAPP or TAPN rising at VDD/2 | same, 10 fF on each output |
| first_conv | OUTP of the held stage crossing OUTN | first TAPP rise of the start tap | same |
| start_path, end_path | mux input rising | PWM rising or falling | edge_path, its kit cells as extracted from their layouts |
| arm_path, stop_path | CLKIN rising, end mux input rising | HOLD falling, HOLD rising | same |

Each start is released in a run of its own from a held operating point, because a release after a hold of a few ns at ss comes on a rail that has not recovered and slows the launch by about 40%. The block runs use a 20 ps time step. Against a 20 ps step, the whole circuit's usual steps (up to about 55 ps while the ring runs) make code 64 about 0.2 LSB long at tt, so the model bench bounds every step of its transistor reference at 20 ps.

## Benches

| Bench | Figure | Measures |
|---|---|---|
| function | bad_periods, history_lsb, vrail_spread_mv | the model's trim code, then LFSR starts over codes 0, 1, 4, 7, 128, 255, 64 and the sequences 0 to 1, 1 to 4 and 7 to 7, then START_SEL 0, 1, 2, 3 under START_FORCE, then the history case from forced start 0 (code 255 after code 255, then code 255 after code 0); a period is bad with no pulse, an extra pulse, a code-0 pulse or a width more than 1 LSB from CODE × step + offset. history_lsb is the difference of the two code-255 widths of the history case, and vrail_spread_mv the spread of VRAIL at every release of the run (each HOLD line's falling edge) |
| linearity | error_lsb | the model's trim code, then codes 4, 5, 6, 7, 64 and 200 from each forced start; worst distance of any width from the line through the start-averaged widths of codes 4 and 200, in units of that line's slope |
| trim | step_ps | the tester's search on dalpwm_core releases at 1.8 V and 27 C, then the whole circuit's step from codes 8 and 200 at the picked code, each from the second of two periods |
| supply | step_change_pct | the model's trim code, then the release step of dalpwm_core at 1.62 V and at 1.98 V, change relative to the 1.62 V step |
| ring_supply | step_change_pct | ring.toml: the code whose ring step (period / 8) is nearest 300 ps at 1.8 V and 27 C, by a block search of ring_core with trim_dac and rail_reg in the tester's bit order, then the ring step of ring_core alone (extracted, with trim_dac and rail_reg from their schematics) at 1.62 V and 1.98 V |
| ring_wiring | equivalent_ff | ring.toml, tt: the tail current for a 150 ps stage on the extracted ring, and on the schematic ring with 10 fF and 20 fF grounded on every ring node, interpolated to the wiring at which the schematic needs the extraction's current |
| power | analog_mw | the model's trim code, then dalpwm_core's VDD current averaged over one code-128 period after another, released and held by the hold driver, times VDD |
| temperature | step_deviation_pct | the model's trim code, then the release step at 27 C, −40 C and 125 C with that code, at 1.8 V |
| stage_hysteresis | hysteresis_mv | three ring stages in cascade from an ideal 1.45 V rail, the first driven by a differential sweep about 0.9 V up and then down; shift of the middle stage's output crossing between the two, at tails of 100, 200 and 350 uA |
| model | code64_error_lsb | the model's trim code; block runs at the corner with that code (each start released for nine laps at 500 ps a step, which code 64 spans at ss); the model's width of code 64 from each forced start against the whole circuit at a 20 ps step, in LSB of the model's own step from codes 8 and 200 |
| dnl | dnl_abs_max_lsb, nonmonotonic_codes | one mismatch sample a run: the model's trim code on that sample, block runs at the corner with that code (start 0 alone, because a start's release and launch delays move every code from it alike and the average over starts turns that into an offset), then the model over codes 0 to 255, 48 periods each with LFSR starts. DNL is taken over codes 1 to 255 against the end-point line, because code 0 is gated to no pulse rather than to the offset. A code with a period that has no single finished pulse leaves the row without a value, and the DNL below it is printed for the record. Each sample also prints its eight converter delays from the block run, from each stage's crossing to its tap edge, and their spread (converter_spread_ps) |
| edge_clock | missed_edges, clock_phase_ps | edge_path alone with its routed wires, the taps driven through 300 Ohm with 150 ps edges at the ring's own half period (four steps of 302, 329 and 272 ps at tt, ss and ff, the step of the function bench at each corner), the end flop's match held low so that armed stays high, and each of the eight end mux inputs selected for four ring laps; the selected input's rising edges after the first lap that the end flop's clock does not follow within a ring period, and the narrowest high or low phase of that clock |
| logic | failures, unknown_outputs | the self-checking bench around the model on a delay set of equal stages (every code from every forced start, a new code every period, START_FORCE with START_SEL 0 to 3, LFSR starts, code 0, RESETB in the middle of a pulse and the first period after reset), and the reset test in Icarus on the RTL with the kit's cell models, counting X or Z on PWM, HOLD and the control's outputs after reset |
| flow | route_violations, slow_slack_ns, fast_slack_ns, logic_power_mw | the stock OpenROAD flow on sky130hd (flow/run.sh), with the reset-removal margin folded into each corner's slack and the routed edge-path spread checked, as described below |
| fine | error_lsb | ring_core alone with TRIM 16 and a mismatch sample, released from each start; worst deviation of the first eight tap-to-tap intervals from their mean, in units of that mean |
| rail_loop | phase_margin_deg, crossing_margin_deg | loop gain of rail_reg with the held ring and trim_dac as load, broken at SENSE by an inductor and driven through a capacitor. phase_margin_deg is the worse margin of TRIM 0 and 31 at the corner's own supply and temperature. For crossing_margin_deg the deck sets its own supply and temperature, 1.62 and 1.98 V with −40 and 125 C on the corner's process, at TRIM 0 and 31 and at the production codes of the three processes (3, 13, 28 and 29; a deck can't tell its process), and takes the worst margin; each run prints its margin, crossover and loop gain at dc |
| tail_headroom | margin_mv | ring_core from trim_dac at TRIM 0 and 31 on an ideal 1.45 V rail, released from start 0; the least tail Vds − Vdsat of any stage over a running lap, with Vdsat from a replica of the tail in the deck (instance parameters of an extraction can't be probed), and the held and running rail currents |
| rail_history | vrail_spread_mv | ring_core, trim_dac and rail_reg with the HOLD lines replaying nine releases 100 ns apart after runs of 95, 50, 15, 1, 95, 95, 30 and 1 ns; spread of VRAIL at the releases, TRIM 0 and 31 |
| rail_startup | vrail_settled_v, ring_edges | VDD ramped from 0 in 3 us with HOLD0 following it, release at 8 us; VRAIL before the release and TAPP0 edges in the 20 ns after it |
| rail_supply_step | vrail_step_mv | dalpwm_core released once from start 0 with the ring left running, at TRIM 0 and 31. VDD steps by 100 mV in 2 ns 80 ns after the release and back 80 ns later, down from the tt and ff supplies and up from 1.62 V, with the TRIM lines following it. The figure is the largest excursion of VRAIL from its average over the 10 ns before the first step, and there is none unless TAPP0 swings by more than half the supply in the 10 ns before each step and before the end, at both codes |
| rail_impedance | no row | rail_reg with trim_dac and the held ring at TRIM 31: VRAIL for an ac current drawn from it and for an ac source on VDD, 1 kHz to 1 GHz, as a diagnostic of the rail's memory and supply rejection |

Every command bench also prints cpu_s, the CPU time of its ngspice runs.

## Release benches

The trim search, the supply and temperature steps and the analog power do not depend on the logic or the edge path, so they run on dalpwm_core alone (ring_core as extracted, trim_dac and rail_reg from their schematics), released at start 0 (benches/core_release.py). Codes 8 and 200 both end on TAPP of the start tap through the same mux input and flop, so in the whole circuit W200 − W8 is the time from edge 2 to edge 50 of that tap, and the start edge and the edge path cancel. Edges at tap 0 alternate between TAPP0 and TAPN0 rises, and edge 0 is the first TAPP0 rise after the release, so edge 2m is TAPP0 rise m of the release, counted from 0.

The rail remembers the hold before each release, and the tester averages many periods of each code, so HOLD0 is driven as the code's own periods drive it. A hold driver of the testbench (benches/hold_driver.sv, built into d_cosim by Verilator with `make hold_driver`) releases the ring at each 100 ns period start and asserts HOLD0 again after the code's end edge, which it counts in TAPP0 rises: the 26th for code 200, the 2nd for code 8 and the 17th for code 128. Its output stands for armed and drives the edge path's own HOLD0 gate and buffer with their routed wires.

| Item | Release testbench |
|---|---|
| Release delay | the driver's output rises 0.69 ns after each period start (CLKIN to armed in the model bench's edge-path block run at tt) |
| Stop delay | d_cosim delay of 2.03 ns (end edge to armed falling in the same run) |
| HOLD0 at the pin | through the edge path's own HOLD0 gate and buffer, which in the same run fall 1.07 ns after CLKIN and rise 2.45 ns after the end edge |
| HOLD1, HOLD2 | 200 Ohm to ground |
| Tap loads | the edge path's input cells (a clkbuf_4 and two mux2i_2 data inputs on every tap, selects on tap 0) with their routed wires, on a supply of their own |
| VDD | dalpwm_core alone, so its current is the analog power |
| IREF | 10 uA from a supply of its own |
| VREF, TRIM | as in the whole-circuit testbench |

The release step runs codes 200, 200, 8 and 8 in four periods, takes W200 from the second release and W8 from the fourth, and gives step = (W200 − W8)/192. The run ends once HOLD0 asserts after the last end edge. In every release HOLD0 must rise at least the stop delay after the end edge and less than the stop delay after the next TAPP0 rise, which the ring may give while the stop is on its way, so a driver that stopped on another edge fails the run. The hold driver ignores a period start while the ring still runs.

The largest time step is 1 ns, so the held ring costs little, and reltol is 3e-4. With the default reltol the running ring's time steps make the release step 0.7% long at tt against a 20 ps bound (302.5 ps against 300.3 ps at TRIM 7 on one extraction), while the whole circuit, whose logic events shorten its steps, gave 300.4 ps. A reltol of 3e-4 gives 300.5 ps at about 1.4 times the CPU time of the default.

| Bench | Runs a corner |
|---|---|
| trim | the tester's five search steps on releases at 1.8 V and 27 C; then codes 8, 8, 200 and 200 on the whole circuit from forced start 0 at the picked code, each taken from its second period, with the run ending as the last pulse falls. The figure is that whole-circuit step, and release_step_ps prints the release step of the picked code beside it. `trim.py --here` runs the same at the corner's own supply and temperature |
| supply | the model's trim code, then the release step at 1.62 V and 1.98 V at the corner's temperature |
| temperature | the model's trim code, then the release step at 27 C, −40 C and 125 C at 1.8 V |
| power | the model's trim code, then codes 128 and 128; VDD current of dalpwm_core averaged over exactly the second period, from its start for 100 ns, times VDD |

### Release step against the whole circuit

The trim bench prints both steps at the same code, from one run and one extraction. It was run once with `signoff sim signoff/dalpwm.toml trim --corner tt` and `signoff sim benches/crossings.toml trim_here --corner ss` (and ff, ff_low_supply), on the working tree during the fourth drawing of ring_core (around commit 731c70f), extracted. tt and ff share one extraction, and ss and ff_low_supply a later one.

| Corner | Supply, temperature | Code | Whole circuit | Release | Difference |
|---|---|---|---|---|---|
| tt | 1.8 V, 27 C | 3 | 302.463 ps | 302.570 ps | +0.107 ps, +0.035% |
| ss | 1.62 V, −40 C | 31 | 351.871 ps | 351.224 ps | −0.647 ps, −0.18% |
| ff | 1.98 V, 125 C | 0 | 232.319 ps | 232.391 ps | +0.072 ps, +0.031% |
| ff_low_supply | 1.62 V, 125 C | 0 | 234.516 ps | 234.594 ps | +0.078 ps, +0.033% |

At ss the rail's memory is large. The whole circuit's code-200 pulse is 70.83 ns after a code-8 period and 70.17 ns after a code-200 period, so it ends about 72 ns after CLKIN and leaves a hold of about 28 ns before the next release. No pulse runs into the next period. The release testbench differs from the whole circuit there in two ways that the rail can remember: it uses the delays of tt (0.51 ns from the period start to armed and 1.26 ns from the end edge, against 0.84 ns and 2.07 ns in the whole circuit at ss), and its first release comes from an operating point with the ring held, where the whole circuit's comes after two code-8 periods. Which of the two gives the 0.65 ps was not separated. At tt, ff and ff_low_supply the two steps agree within 0.11 ps.

## CPU time

Every ngspice and model run prints its own CPU time into the bench's log, and a bench's cpu_s is their sum. These measures cut CI's CPU time without moving a figure by more than the scatter that the time steps give it. With the edge muxes as mux2i_2 trees and the kit cells extracted, CI is over its budget again (README, "CPU time").

| Measure | Runs | Why the figures hold |
|---|---|---|
| KLU in place of ngspice's default solver (Sparse 1.3) | every deck that a command bench writes | a block run keeps its time points, and its waveforms agree to rounding. In the whole circuit the rounding moves the time steps, and so a width, within their scatter |
| time step bounded at 300 ps in place of 100 ps | whole circuit, except the model bench's code-64 run, which keeps 20 ps | the running ring's own steps (17 ps median, 56 ps at most in the function run at tt) reach neither bound, so only the held ring's steps grow, and that run falls from 20,200 to 8,700 held time points. A bound of 1 ns moved the widths at ss by twice their scatter (design failure note "Whole circuit held at a 1 ns time step moved the ss widths") |
| edge-path cases 9 ns apart (the stop path reaches 4.2 ns at ss), with the selects set 1 ns before CLKIN and CLKIN high for 4.5 ns | model, dnl | every step of that run sits at its 20 ps bound, so its cost follows its length. At 20 ps its delays lie within 4 ps of a run at 5 ps at tt and ss, while a bound of 60 to 200 ps, with or without trtol 1 or reltol 1e-4, moved them by up to 60 ps |
| round edge-path delays in the trim task | function, linearity, supply, temperature, power | both trim codes end on TAPP of their start tap (Trim) |

Each bench was run with `signoff sim signoff/dalpwm.toml BENCH --corner tt` (dnl with `--samples 2 -j 1`, ring_supply from signoff/ring.toml) on the extracted ring, before the measures on commit ec6f74b, whose simulations are those of 8b56f2b, and after them on commit f5b89c7 (function, linearity, trim), fab6a23 (supply, temperature, power) or 33558c6 (model, dnl) and f5b89c7 (ring_supply), which differ only where those benches do not reach. Other runs shared the 8-core machine, so a CPU time scatters by about 15% from one run to the next.

| Bench at tt | Figure | Before | After | cpu_s before | cpu_s after |
|---|---|---|---|---|---|
| function | bad_periods, history_lsb, vrail_spread_mv | 0, 0.0124, 2.4424 | 0, 0.0002, 2.4408 | 1007 | 498 |
| linearity | error_lsb | 0.33675 | 0.33538 | 704 | 339 |
| trim | step_ps (TRIM) | 302.081 (13) | 302.056 (13) | 593 | 424 |
| temperature | step_deviation_pct | 9.2461 | 9.2476 | 245 | 212 |
| supply, −40 C / 125 C | step_change_pct | 1.9436 / 1.1031 | 1.9472 / 1.1018 | 234 / 186 | 168 / 144 |
| power | analog_mw | 3.6201 | 3.6201 | 80 | 63 |
| model | code64_error_lsb | 0.20123 | 0.20122 | 259 | 190 |
| ring_supply (ring.toml), −40 C / 125 C | step_change_pct | 1.9629 / 1.2654 | 1.9629 / 1.2654 | 65 / 59 | 55 / 54 |
| dnl, two samples | dnl_abs_max_lsb | 0.10185, 0.11015 | 0.10180, 0.11013 | 32, 38 | 33, 30 |

The scatter was measured by rerunning linearity and function on commit ec6f74b with the print step, and so the bound on the time step, at 99 ps in place of 100 ps. At tt the 18 linearity widths moved by −1.6 to +2.6 ps (after the economies −3.7 to +2.9 ps) and error_lsb by −0.0002 LSB (after them −0.0014 LSB). The function widths moved by −3 to +6 ps (after them −4 to +6 ps), history_lsb went from 0.0124 to 0.0023 LSB (after them 0.0002 LSB) and vrail_spread_mv from 2.4424 to 2.4406 mV (after them 2.4408 mV). At ss the widths follow VRAIL at release and scatter more. Bounds of 99 ps and 101 ps moved the linearity widths by −3.6 to +6.1 ps and −8.5 to +7.9 ps, and error_lsb from 0.6169 to 0.6201 and 0.6114 LSB. After the economies the widths moved by −7.5 to +7.5 ps and error_lsb to 0.6058 LSB (commit fab6a23 with the bound of commit f5b89c7). The function bench at ss moved its widths by −17 to +12 ps (the offset from −86.9 to −73.9 ps), history_lsb from 0.987 to 0.934 LSB and vrail_spread_mv from 21.454 to 21.442 mV, and kept its two bad periods, code 255 after code 200 and after code 255 at −1.07 and −1.47 LSB before and −1.00 and −1.36 LSB after. With a 99 ps bound on commit ec6f74b the same widths moved by −14 to +8 ps (rms 5.4 ps against 8.4 ps after the economies), history_lsb went to 0.933 LSB, vrail_spread_mv to 21.460 mV and the two periods to −1.09 and −1.45 LSB. The first of them sits on the row's 1 LSB limit, so the count of bad periods at ss can change with the time steps alone.

## Definitions

Converter duty-cycle distortion is taken between the two rising edges that a tap converter delivers: the interval from TAPP rising to TAPN rising, against half a ring period. The logic uses no other edge of the converter.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| miller_cap_width | the regulator's Miller capacitor drawn 4 um wide in place of 42 um | rail_phase_margin |
| start_selects_crossed | the macro netlist crosses the two low start select bits where it connects edge_path, so start 1 opens on tap 2 and start 2 on tap 1; the model's block runs never pass through the macro netlist, so model.code64_error_lsb moves at every corner (6.64 LSB at tt, `signoff sim` of the model bench on the patched copy of commit 0453cf2) | model_agreement |
| target_rounded_down | the control rounds the count of other-polarity edges down, so every code whose half-lap count is odd and at least 3 ends a ring period early | logic_bench |
| tap_on_wrong_stage | the drawing script lands the tap 3 converter on stage 6 in place of stage 7 (ring.toml) | lvs |

A patch is applied to a copy of the project by signoff, never to the product. An earlier model-moving slip, TRIM2 and TRIM3 swapped in the macro netlist, was dropped before it entered the configuration, because at the production trim codes (13, 29 and 3) bits 2 and 3 differ only at ff, so it moved the model figure at one corner alone.

## Project rows

The configuration holds these rows of its own beside the specification's.

| Row | Figure | Limit |
|---|---|---|
| history_width | function.history_lsb | 0.1 LSB |
| history_rail | function.vrail_spread_mv | 1 mV |
| tail_headroom | tail_headroom.margin_mv | at least 50 mV |
| rail_history_spread | rail_history.vrail_spread_mv | 1 mV |
| rail_startup_level | rail_startup.vrail_settled_v | 1.44 to 1.46 V |
| rail_startup_ring | rail_startup.ring_edges | at least 4 |
| stage_hysteresis | stage_hysteresis.hysteresis_mv | 1 mV |
| dnl_ss_samples | dnl.dnl_abs_max_lsb at ss over 60 mismatch samples, the specification's 30 among them | 0.5 LSB |
| rail_phase_margin_crossings | rail_loop.crossing_margin_deg, the worst over 1.62 and 1.98 V with −40 and 125 C on each process, at TRIM 0, 31 and the production codes | at least 55 deg |
| equivalent_wiring (ring.toml) | ring_wiring.equivalent_ff | 10 fF |

## Crossings

`make crossings` runs each block's shortest bench (tail_headroom, bias, rail_loop, rail_history, rail_startup and the ring deck) at ss with 1.62 V and −40 C, ff with 1.62 V and 125 C, ss with resistors and capacitors low, and ff with them high, and the tester's procedure itself at ss with 1.62 V and −40 C and at ff with 1.62 V and 125 C. Its configuration, benches/crossings.toml, adds those corners to the sign-off configuration. The figures are kept in doc/crossings.md. It is not part of CI.

## Flow of the logic

flow/run.sh runs the stock OpenROAD flow on rtl/dalpwm_logic.sv (dalpwm_control, edge_path and the buffers of the macro netlist) on sky130hd, with both edges of the four 417 MHz taps clocked at a 2.4 ns period, CLKIN at 100 ns and the two asynchronous. Every edge_path instance is kept as written and its nets unbuffered, and the bench checks the routed netlist for it. Timing is judged at the slow (ss, 1.60 V, −40 C) and fast (ff, 1.95 V, 100 C) libraries with a 5% derate, because the kit has no 1.62 V, 1.98 V or 125 C views.

Two rules of the edge path are checked beside STA, which leaves both paths out because CLKIN and the taps are asynchronous, and two files that the benches take from the route are held to it. STA checks no pulse width on the edge path, which the edge_clock bench measures on transistors.

- Reset removal. At each corner, the latest arrival of armed at the edge flops' and counters' resets plus recovery is compared with the earliest first tap edge after the same armed rise: the routed HOLD path, plus the release and converter delay of ring_core from the model bench's block runs (flow/first_edge.tcl, generated by `make first_edge`), plus the tap port to clock pin latency. The margin enters the corner's reported slack. The budget is 0.3 ns at the slow corner.
- Edge-path spread. The routed delays from the eight end mux inputs to PWM must lie within 30 ps of each other, and the start path within 50 ps of the end path, at both corners. The bench stops with the figures printed when either is exceeded. It writes the routed delays into its run folder.
- The control's answer. For each of the eight hit flops the flow times the delay from its clock pin to the rise of the end flop's D, nominal, at the slow, fast and typical libraries, and writes their means (flow/control_answer.txt, committed, `make control_answer`), which the whole-circuit benches give the cosimulated control. The match rises once a period and falls only as armed clears the end flop, so the rise is what sets the end flop's timing in the benches, while STA times both. The flow bench fails when its own figures differ from the committed file by more than 20 ps.
- Routed wires into the transistor view. tools/edge_wires.py reads the flow's SPEF and writes, for every net on an edge_path pin, its wire capacitance (to ground and coupling, the coupling taken to ground) and its worst Elmore delay from driver to pin (flow/edge_wires.txt, committed, `make edge_wires`). tools/edge_path_spice.py draws each such net as a pi in the transistor view of edge_path: half the capacitance at the source, half at the loads, and the resistance that gives the same Elmore delay between them. The model's edge-path block runs and every whole-circuit bench therefore carry the routed wires. The pins of the control's cells on shared nets (the counter taps, armed, the selects) are not in that view; the control runs through d_cosim. The flow bench fails when the capacitance of any net of its own route differs from the committed file by more than 0.1 fF and 5%, or a net is added or missing.

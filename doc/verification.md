# Verification

Every row of the specification is judged by `signoff run signoff/dalpwm.toml` against the locked limits, at the three corners of the configuration (tt at 1.8 V and 27 C, ss at 1.62 V and −40 C with resistors and capacitors high, ff at 1.98 V and 125 C with both low). ring_core is a drawn cell of that configuration, so every bench simulates its C-only extraction, while trim_dac and rail_reg are simulated from their schematics. The whole-circuit benches are Python commands that write their own ngspice decks around the cells that signoff hands them. The block benches are plain decks.

A second configuration, signoff/ring.toml of kind analog, judges ring_core alone: DRC in the PDK's KLayout deck and Magic's full rules, LVS against spice/ring_core.sp, C-only extraction, and the row ring_step_supply from the ring_supply bench.

## Whole-circuit testbench

The testbench instantiates the macro netlist (spice/dalpwm.sp) with every analog block in transistors, the edge path as the kit's transistor netlists of its cells, and the control logic as a Verilator model inside ngspice's d_cosim. Signals cross between the two through adc_bridge and dac_bridge with 1 ps delays, and each control output drives the edge path through a kit buffer.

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

CODE registered at one CLKIN rise is applied in the next period, and the first period after reset is empty. The operating point is found with the control's outputs undefined and no stage held, so VRAIL starts about 50 mV off once HOLD0 asserts. A part after power-up has sat in reset with the ring held long before its first CLKIN (the rail_startup bench shows VRAIL settling from a supply ramp), so the benches that judge the first periods keep RESETB low for 200 ns. The sources put breakpoints at every CLKIN and pin edge, and the print step of 100 ps is the only bound on the time step, so the held ring costs little. Widths are taken at VDD/2 on PWM by linear interpolation, and the start of each period is read from the HOLD line that is high just before its CLKIN rise.

## Trim

The production procedure applies codes 8 and 200, computes step = (W200 − W8)/192 and sets the five TRIM bits by successive approximation from the top. A higher code gives more tail current and a shorter step, so a bit is kept while the step it gives is still at or above 300 ps.

A part is trimmed once, at test, at 1.8 V and 27 C. The trim bench runs the procedure on the whole circuit there, from one forced start (start 0), with each trim run ending as PWM falls in its last period, and step_trimmed is judged on that code. Every other bench that needs a trimmed part takes its code from the model's trim task. It runs ring_core with trim_dac and rail_reg at 1.8 V and 27 C on its process corner at two codes that bracket the process's production code (23 and 31 on tt and ss, 0 and 8 on ff), released from start 0, and runs the edge path at the bench's own corner. The model interpolates every ring delay between the two codes as a + b/(52 + TRIM), because the tail current is 52 + TRIM units, and the trim task averages 48 periods of each code with LFSR starts, as the tester averages duty. The bench then runs the whole circuit at the corner's own supply and temperature with that code, and judges widths against the step and offset that codes 8 and 200 give there.

## Model

The model (model/dalpwm_model.sv) instantiates the control RTL unchanged and models the ring, the converters and the edge path with real delays. Stage k takes its input's new value after its own rise or fall delay, and stage 0 takes stage 7 crossed. The held start s holds OUTP of stage 2s low with its input high. On release that OUTP crosses after the release delay, and the next two stages switch after their launch delays, which the block runs show near half of a running stage delay at tt, because the held stage sits only a few tens of mV from its crossing. TAPP of tap k rises conv_p after stage 2k's OUTP rises, and TAPN rises conv_n after it falls. PWM rises start_path after TAPP of the start tap, and falls end_path after the end mux input, which is TAPP or TAPN of the end tap.

| Delay | From | To | Block run |
|---|---|---|---|
| stage_rise, stage_fall | input crossing | output crossing, every lap after the first | ring_core, trim_dac, rail_reg |
| release | HOLD falling at VDD/2 | OUTP of the held stage crossing OUTN | same |
| launch | each crossing of the two stages after the held one, in the first lap | next crossing | same |
| conv_p, conv_n | OUTP crossing up or down | TAPP or TAPN rising at VDD/2 | same, 10 fF on each output |
| start_path, end_path | mux input rising | PWM rising or falling | edge_path on the kit's transistors |
| arm_path, stop_path | CLKIN rising, end mux input rising | HOLD falling, HOLD rising | same |

Each start is released in a run of its own from a held operating point, because a release after a hold of a few ns at ss comes on a rail that has not recovered and slows the launch by about 40%. The block runs use a 20 ps time step. Against a 20 ps step, the whole circuit's usual 100 ps step makes code 64 about 0.2 LSB long at tt, so the model bench runs its transistor reference at 20 ps.

## Benches

| Bench | Figure | Measures |
|---|---|---|
| function | bad_periods, history_lsb, vrail_spread_mv | the model's trim code, then LFSR starts over codes 0, 1, 4, 7, 128, 255, 64 and the sequences 0 to 1, 1 to 4 and 7 to 7, then START_SEL 0, 1, 2, 3 under START_FORCE, then the history case from forced start 0 (code 255 after code 255, then code 255 after code 0); a period is bad with no pulse, an extra pulse, a code-0 pulse or a width more than 1 LSB from CODE × step + offset. history_lsb is the difference of the two code-255 widths of the history case, and vrail_spread_mv the spread of VRAIL at every release of the run (each HOLD line's falling edge) |
| linearity | error_lsb | the model's trim code, then codes 4, 5, 6, 7, 64 and 200 from each forced start; worst distance of any width from the line through the start-averaged widths of codes 4 and 200, in units of that line's slope |
| trim | step_ps | the step at the code that the tester's procedure picks on the whole circuit, at 1.8 V and 27 C |
| supply | step_change_pct | the code whose ring step (period / 8) is nearest 300 ps at 1.8 V and 27 C, by a block search of ring_core with trim_dac and rail_reg in the tester's bit order; then the whole circuit's step from codes 8 and 200 at 1.62 V and at 1.98 V, change relative to the 1.62 V step |
| ring_supply | step_change_pct | ring.toml: the same block search, then the ring step of ring_core alone (extracted, with trim_dac and rail_reg from their schematics) at 1.62 V and 1.98 V |
| power | analog_mw | the model's trim code, then the average VDDA current over a whole CLKIN period at code 128, times VDD (IREF included) |
| temperature | step_deviation_pct | the model's trim code, then the step at −40 C and 125 C with that code, at 1.8 V |
| model | code64_error_lsb | the model's trim code; block runs at the corner with that code (each start released for nine laps at 500 ps a step, which code 64 spans at ss); the model's width of code 64 from each forced start against the whole circuit at a 20 ps step, in LSB of the model's own step from codes 8 and 200 |
| dnl | dnl_abs_max_lsb, nonmonotonic_codes | one mismatch sample a run: the model's trim code on that sample, block runs at the corner with that code (start 0 alone, because a start's release and launch delays move every code from it alike and the average over starts turns that into an offset), then the model over codes 0 to 255, 48 periods each with LFSR starts. DNL is taken over codes 1 to 255 against the end-point line, because code 0 is gated to no pulse rather than to the offset. A code with a period that has no single finished pulse leaves the row without a value, and the DNL below it is printed for the record |
| logic | failures, unknown_outputs | the self-checking bench around the model on a delay set of equal stages (every code from every forced start, a new code every period, START_FORCE with START_SEL 0 to 3, LFSR starts, code 0, RESETB in the middle of a pulse and the first period after reset), and the reset test in Icarus on the RTL with the kit's cell models, counting X or Z on PWM, HOLD and the control's outputs after reset |
| flow | route_violations, slow_slack_ns, fast_slack_ns, logic_power_mw | the stock OpenROAD flow on sky130hd (flow/run.sh), with the reset-removal margin folded into each corner's slack and the routed edge-path spread checked, as described below |
| fine | error_lsb | ring_core alone with TRIM 16 and a mismatch sample, released from each start; worst deviation of the first eight tap-to-tap intervals from their mean, in units of that mean |
| rail_loop | phase_margin_deg | loop gain of rail_reg with the held ring and trim_dac as load, broken at SENSE by an inductor and driven through a capacitor, at TRIM 0 and 31; the worse margin |
| tail_headroom | margin_mv | ring_core from trim_dac at TRIM 0 and 31 on an ideal 1.45 V rail, released from start 0; the least tail Vds − Vdsat of any stage over a running lap, with Vdsat from a replica of the tail in the deck (instance parameters of an extraction can't be probed), and the held and running rail currents |
| rail_history | vrail_spread_mv | ring_core, trim_dac and rail_reg with the HOLD lines replaying nine releases 100 ns apart after runs of 95, 50, 15, 1, 95, 95, 30 and 1 ns; spread of VRAIL at the releases, TRIM 0 and 31 |
| rail_startup | vrail_settled_v, ring_edges | VDD ramped from 0 in 3 us with HOLD0 following it, release at 8 us; VRAIL before the release and TAPP0 edges in the 20 ns after it |

Every command bench also prints cpu_s, the CPU time of its ngspice runs.

## Definitions

Converter duty-cycle distortion is taken between the two rising edges that a tap converter delivers: the interval from TAPP rising to TAPN rising, against half a ring period. The logic uses no other edge of the converter.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| miller_cap_width | the regulator's Miller capacitor drawn 4 um wide in place of 42 um | rail_phase_margin |
| trim_bits_swapped | the macro netlist swaps TRIM2 and TRIM3 where it connects dalpwm_core; the model's block runs drive dalpwm_core directly, so model.code64_error_lsb moves at every trim code whose bits 2 and 3 differ (tt, TRIM 27 runs as 23) | model_agreement, once that row is met at every corner; until then the entry is kept out of the configuration and listed as pending |
| target_rounded_down | the control rounds the count of other-polarity edges down, so every code whose half-lap count is odd and at least 3 ends a ring period early | logic_bench |
| tap_on_wrong_stage | the drawing script lands the tap 3 converter on stage 7 in place of stage 6 (ring.toml) | lvs |

A patch is applied to a copy of the project by signoff, never to the product. Because signoff can judge a fault only on a row that passes without it, trim_bits_swapped waits on the pending list.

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

## Crossings

`make crossings` runs each block's shortest bench (tail_headroom, bias, rail_loop, rail_history, rail_startup and the ring deck) at ss with 1.62 V and −40 C, ff with 1.62 V and 125 C, ss with resistors and capacitors low, and ff with them high, and the tester's procedure itself at ss with 1.62 V and −40 C and at ff with 1.62 V and 125 C. Its configuration, benches/crossings.toml, adds those corners to the sign-off configuration. The figures are kept in doc/crossings.md. It is not part of CI.

## Flow of the logic

flow/run.sh runs the stock OpenROAD flow on rtl/dalpwm_logic.sv (dalpwm_control, edge_path and the buffers of the macro netlist) on sky130hd, with both edges of the four 417 MHz taps clocked at a 2.4 ns period, CLKIN at 100 ns and the two asynchronous. Every edge_path instance is kept as written and its nets unbuffered, and the bench checks the routed netlist for it. Timing is judged at the slow (ss, 1.60 V, −40 C) and fast (ff, 1.95 V, 100 C) libraries with a 5% derate, because the kit has no 1.62 V, 1.98 V or 125 C views.

Two rules of the edge path are checked beside STA, which leaves both paths out because CLKIN and the taps are asynchronous.

- Reset removal. At each corner, the latest arrival of armed at the edge flops' and counters' resets plus recovery is compared with the earliest first tap edge after the same armed rise: the routed HOLD path, plus the release and converter delay of ring_core from the model bench's block runs (flow/first_edge.tcl, generated by `make first_edge`), plus the tap port to clock pin latency. The margin enters the corner's reported slack. The budget is 0.3 ns at the slow corner.
- Edge-path spread. The routed delays from the eight end mux inputs to PWM must lie within 30 ps of each other, and the start path within 50 ps of the end path, at both corners. The bench stops with the figures printed when either is exceeded. It writes the routed delays into its run folder.
- Routed wires into the transistor view. tools/edge_wires.py reads the flow's SPEF and writes, for every net on an edge_path pin, its wire capacitance (to ground and coupling, the coupling taken to ground) and its worst Elmore delay from driver to pin (flow/edge_wires.txt, committed, `make edge_wires`). tools/edge_path_spice.py draws each such net as a pi in the transistor view of edge_path: half the capacitance at the source, half at the loads, and the resistance that gives the same Elmore delay between them. The model's edge-path block runs and every whole-circuit bench therefore carry the routed wires. The pins of the control's cells on shared nets (the counter taps, armed, the selects) are not in that view; the control runs through d_cosim. The flow bench fails when the capacitance of any net of its own route differs from the committed file by more than 0.1 fF and 5%, or a net is added or missing.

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

## Tester trim

The trim follows the production procedure from one forced start (start 0): codes 8 and 200, step = (W200 − W8)/192, and the five TRIM bits set by successive approximation from the top. A higher code gives more tail current and a shorter step, so a bit is kept while the step it gives is still at or above 300 ps. A trim run ends as PWM falls in its last period.

A part is trimmed once, at test, at 1.8 V and 27 C. Every bench that needs a trimmed part therefore runs the procedure at 1.8 V and 27 C on its process corner, then runs at the corner's own supply and temperature with that code. Widths there are judged against the step and offset that codes 8 and 200 give at the corner's own supply and temperature.

## Benches

| Bench | Figure | Measures |
|---|---|---|
| function | bad_periods, history_lsb, vrail_spread_mv | production trim, then LFSR starts over codes 0, 1, 4, 7, 128, 255, 64 and the sequences 0 to 1, 1 to 4 and 7 to 7, then START_SEL 0, 1, 2, 3 under START_FORCE, then the history case from forced start 0 (code 255 after code 255, then code 255 after code 0); a period is bad with no pulse, an extra pulse, a code-0 pulse or a width more than 1 LSB from CODE × step + offset. history_lsb is the difference of the two code-255 widths of the history case, and vrail_spread_mv the spread of VRAIL at every release of the run (each HOLD line's falling edge) |
| linearity | error_lsb | production trim, then codes 4, 5, 6, 7, 64 and 200 from each forced start; worst distance of any width from the line through the start-averaged widths of codes 4 and 200, in units of that line's slope |
| trim | step_ps | the step at the code that the tester trim picks, at 1.8 V and 27 C |
| supply | step_change_pct | the code whose ring step (period / 8) is nearest 300 ps at 1.8 V and 27 C, by a block search of ring_core with trim_dac and rail_reg in the tester's bit order; then the whole circuit's step from codes 8 and 200 at 1.62 V and at 1.98 V, change relative to the 1.62 V step |
| ring_supply | step_change_pct | ring.toml: the same block search, then the ring step of ring_core alone (extracted, with trim_dac and rail_reg from their schematics) at 1.62 V and 1.98 V |
| power | analog_mw | production trim, then the average VDDA current over a whole CLKIN period at code 128, times VDD (IREF included) |
| temperature | step_deviation_pct | tester trim at 27 C, then the step at −40 C and 125 C with that code |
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
| tap_on_wrong_stage | the drawing script lands the tap 3 converter on stage 7 in place of stage 6 (ring.toml) | lvs |

A patch is applied to a copy of the project by signoff, never to the product.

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

## Parts not built yet

The real-number model, the logic bench and reset test and the OpenROAD flow of the logic are not built, and their rows stand on the pending list. These rules are part of their description:

- The flow compares the latest arrival of the counter and edge-flop resets, plus their recovery time, with the earliest first tap edge after CLKIN (HOLD path plus the simulated release and converter delay), at the slow and the fast corner, and reports the margin in its slack. The budget is 0.3 ns at the slow corner. STA alone leaves this path out, because CLKIN and the taps are asynchronous.
- The flow keeps every edge_path net unbuffered, fails when the routed spread over the eight end-mux inputs exceeds 30 ps or the start path differs from the end path by more than 50 ps, and hands the routed delays to the model and the linearity bench.

# Verification

Every row of the specification is judged by `signoff run signoff/dalpwm.toml` against the locked limits, at the three corners of the configuration (tt at 1.8 V and 27 C, ss at 1.62 V and −40 C with resistors and capacitors high, ff at 1.98 V and 125 C with both low). The whole-circuit benches are Python commands that write their own ngspice decks around the cells that signoff hands them. The rail loop is a plain deck.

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
| RESETB | low for the first 4 ns |
| PWM | 20 fF load |

CODE registered at one CLKIN rise is applied in the next period, and the first period after reset is empty. The sources put breakpoints at every CLKIN and pin edge, and the print step of 100 ps is the only bound on the time step, so the held ring costs little. Widths are taken at VDD/2 on PWM by linear interpolation, and the start of each period is read from the HOLD line that is high just before its CLKIN rise.

## Tester trim

The trim follows the production procedure from one forced start (start 0): codes 8 and 200, step = (W200 − W8)/192, and the five TRIM bits set by successive approximation from the top. A higher code gives more tail current and a shorter step, so a bit is kept while the step it gives is still at or above 300 ps. Every bench that needs a trimmed part runs this search itself.

## Benches

| Bench | Figure | Measures |
|---|---|---|
| function | bad_periods | tester trim, then LFSR starts over codes 0, 1, 4, 7, 128, 255, 64 and the sequences 0 to 1, 1 to 4 and 7 to 7, then START_SEL 0, 1, 2, 3 under START_FORCE; a period is bad with no pulse, an extra pulse, a code-0 pulse or a width more than 1 LSB from CODE × step + offset, where step and offset come from the trim's codes 8 and 200 |
| linearity | error_lsb | tester trim, then codes 4, 5, 6, 7, 64 and 200 from each forced start; worst distance of any width from the line through the start-averaged widths of codes 4 and 200, in units of that line's slope |
| trim | step_ps | the step at the code that the tester trim picks, at 1.8 V and 27 C |
| supply | step_change_pct | step from codes 8 and 200 at TRIM 16, at 1.62 V and at 1.98 V; change relative to the 1.62 V step |
| power | analog_mw | tester trim, then the average VDDA current over a whole CLKIN period at code 128, times VDD (IREF included) |
| temperature | step_deviation_pct | tester trim at 27 C, then the step at −40 C and 125 C with that code |
| fine | error_lsb | ring_core alone with TRIM 16 and a mismatch sample, released from each start; worst deviation of the first eight tap-to-tap intervals from their mean, in units of that mean |
| rail_loop | phase_margin_deg | loop gain of rail_reg with the held ring and trim_dac as load, broken at SENSE by an inductor and driven through a capacitor, at TRIM 0 and 31; the worse margin |

Every command bench also prints cpu_s, the CPU time of its ngspice runs.

## Definitions

Converter duty-cycle distortion is taken between the two rising edges that a tap converter delivers: the interval from TAPP rising to TAPN rising, against half a ring period. The logic uses no other edge of the converter.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| miller_cap_width | the regulator's Miller capacitor drawn 3 um wide in place of 30 um | rail_phase_margin |

A patch is applied to a copy of the project by signoff, never to the product.

## Parts not built yet

The real-number model, the logic bench and reset test, the OpenROAD flow of the logic and the drawn ring_core are not built, and their rows stand on the pending list. These rules are part of their description:

- The flow compares the latest arrival of the counter and edge-flop resets, plus their recovery time, with the earliest first tap edge after CLKIN (HOLD path plus the simulated release and converter delay), at the slow and the fast corner, and reports the margin in its slack. The budget is 0.3 ns at the slow corner. STA alone leaves this path out, because CLKIN and the taps are asynchronous.
- The flow keeps every edge_path net unbuffered, fails when the routed spread over the eight end-mux inputs exceeds 30 ps or the start path differs from the end path by more than 50 ps, and hands the routed delays to the model and the linearity bench.
- The trim, supply and temperature benches run again in the analog configuration of the drawn ring_core, with its extraction inside the whole circuit and the same limits. Until then the two rows are met only on the schematic, and the ring_core layout item on the pending list says so. signoff refuses a pending row under which nothing fails, so the rows themselves can't stand there while the schematic meets them.

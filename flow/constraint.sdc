current_design dalpwm_logic

set ring_period 2.4
set tap_step 0.3
set clkin_period 100.0

# clocks
create_clock -name clkin -period $clkin_period [get_ports CLKIN]

# Tap k runs 2 stage delays after tap k-1, and TAPN rises as TAPP falls.
set tap_clocks {}
for { set tap 0 } { $tap < 4 } { incr tap } {
  set rise [expr { $tap * $tap_step }]
  set half [expr { $ring_period / 2 }]
  create_clock -name tapp$tap -period $ring_period \
    -waveform [list $rise [expr { $rise + $half }]] [get_ports "TAPP\[$tap\]"]
  create_clock -name tapn$tap -period $ring_period \
    -waveform [list [expr { $rise + $half }] [expr { $rise + $ring_period }]] [get_ports "TAPN\[$tap\]"]
  lappend tap_clocks tapp$tap tapn$tap
}

# The ring starts on a CLKIN edge at no fixed phase. The one timed relation
# between the two, armed against the first tap edge, is checked by the flow's
# reset removal rule.
set_clock_groups -name taps_against_clkin -asynchronous \
  -group [get_clocks clkin] -group [get_clocks $tap_clocks]

# the muxes pass one tap at a time
set_clock_groups -name one_tap_at_a_time -logically_exclusive \
  -group [get_clocks {tapp0 tapn0}] -group [get_clocks {tapp1 tapn1}] \
  -group [get_clocks {tapp2 tapn2}] -group [get_clocks {tapp3 tapn3}]

# The end flop samples one polarity and takes its match from the counter of the
# other, so a path into its D from the polarity that clocks it carries nothing.
for { set tap 0 } { $tap < 4 } { incr tap } {
  foreach polarity {tapp tapn} {
    set clock [get_clocks $polarity$tap]
    set_false_path -from $clock -to $clock -through [get_pins edges.end_flop/D]
  }
}

# inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {TAPP[*] TAPN[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  [get_ports {CLKIN RESETB CODE[*] START_FORCE START_SEL[*]}]
set period_inputs [get_ports {CODE[*] START_FORCE START_SEL[*]}]
set_input_delay -clock clkin -max [expr { $clkin_period / 2 }] $period_inputs
set_input_delay -clock clkin -min 0 $period_inputs
# RESETB is asynchronous, and the first period after it rises gives no pulse
set_false_path -from [get_ports RESETB]

# outputs into the ring core and the macro pin
set_load 0.015 [get_ports {HOLD[*]}]
set_load 0.020 [get_ports PWM]

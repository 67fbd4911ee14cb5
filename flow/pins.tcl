# taps and HOLD on the left edge, level with the tap muxes
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set low [[[$block findInst edges.start_mux_p01] getBBox] yMin]
set high [[[$block findInst edges.start_mux_n23] getBBox] yMax]
set tap_low [expr { $low / double($micron) - 1.0 }]
set tap_high [expr { $high / double($micron) + 1.0 }]
set_io_pin_constraint -region left:$tap_low-$tap_high -group -order \
  -pin_names {TAPP[0] TAPP[1] TAPP[2] TAPP[3] TAPN[0] TAPN[1] TAPN[2] TAPN[3]}
set_io_pin_constraint -region left:[expr { $tap_high + 1.0 }]-[expr { $tap_high + 10.0 }] -group -order \
  -pin_names {HOLD[0] HOLD[1] HOLD[2]}

Design review
=============

The plan of dalpwm was reviewed before any circuit was drawn, by working concrete cases through it:
headroom, range, stability and start-up at the worst corner, the sequences of the logic, and the CPU
time of the longest run. Each finding below gives the failing case, its severity, the fix that the
design now carries (or the reason for none), and the bench or run in this tree that covers it.
Findings 12 to 14 came from a second reading of the plan and the specification, findings 15
to 19 from a reading of the first landed circuit and of the plan's changes, and findings 20 to
31 from a reading of the drawn core and of the plan's changes that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first edge at a tap was taken with the wrong polarity. Released stage 2s has OUTP low
       and its input high, so its OUTP rises. Taking a falling first edge for taps at or after the
       start ends even counts one edge late and odd counts one edge early (code 4 gives 0 LSB,
       code 64 gives 68). Codes 8 and 200 both have even counts, so the trim would hide it.
     - high
     - The first edge at tap k rises on TAPP for k >= s and on TAPN for k < s, and the polarity
       alternates with the edge index.
     - function bench (codes 1, 3, 4, 7 and forced starts 0, 1, 2), linearity bench (codes 4 to 7
       from every start)
   * - 2
     - The end logic stayed live after the pulse. For c <= 1 the match was true while the counters
       sat in reset, and the configuration changed tap and polarity while the ring still ran:
       code 1 followed by code 4 gave a second pulse when HOLD pulled the next start low.
     - high
     - The armed flop is set by CLKIN and cleared by the end flop. While armed is low every edge
       flop and counter is held reset, and tap selection, targets and HOLD change only then.
     - function bench sequences 0 to 1, 1 to 4 and 7 to 7
   * - 3
     - The release delay was never cancelled: PWM rose on CLKIN and fell after HOLD decode,
       release, converter, mux and flop, about 1 ns at tt, so code 1 was several LSB wide.
     - high
     - PWM opens on the released stage's own first edge, through the same kind of converter, mux
       and flop as the closing edge. Code 0 opens and closes on one edge and is gated.
     - function bench (judged against CODE x step + offset), linearity bench
   * - 4
     - Logic that times an edge ran at zero delay, and the two end polarities passed different
       gate pins (an XOR of toggles), which tilts the line between codes of opposite polarity.
     - high
     - Every cell that times a PWM or HOLD edge is a structural kit cell in edge_path, simulated
       as the kit's transistor netlist. One end flop sits behind an edge mux, and PWM is
       start AND NOT end AND armed, with code 0 keeping the start flop clear, so each edge
       passes the same pins every period.
     - function and linearity benches (edge_path in transistors); the routed spread is not
       measured yet (flow not built, see the pending list)
   * - 5
     - Stage 6 had no hold drive and its gate floated, and START_SEL moving from 1 to 2 near CLKIN
       could be read as 3, holding no stage.
     - high
     - Hold inputs of stages 1, 3, 5, 6 and 7 are tied to VSS in ring_core. START_FORCE and
       START_SEL are registered on CLKIN, and 3 reads as 0 after the register.
     - function bench, START_SEL stepped through 0, 1, 2 and 3 under START_FORCE
   * - 6
     - CI time was about four times the 30-minute target, because every bench repeated a trim
       search over all starts.
     - high
     - The tester trim runs from one forced start (W200 - W8 is 48 half laps from any start), the
       supply bench runs no trim, and transients have breakpoints at the source edges with no
       global small maximum step.
     - CPU time of each bench and the CI wall time in the README
   * - 7
     - 60 uA of tail current gives 150 ps only with a weak cross-coupled pair. With a ratio of 0.5
       the stage needs 175 uA or more, leaving little trim range at the top.
     - medium
     - Tail of 120 uA at the trimmed code, cross-coupled strength near 0.3 of the diode loads.
     - ring block bench (stage delay against tail current), trim bench at ss and ff
   * - 8
     - The power budget did not add up, and at TRIM 31 the total reached the 4 mW limit.
     - medium
     - Itemized budget of 3.1 mW at the code that the tester picks at tt.
     - power bench after the tester trim
   * - 9
     - The stage-mismatch budget left out offset-driven crossing shifts, about 13 ps per edge of
       opposite sign on the two polarities, giving a fine-step error near 0.26 LSB at 3 sigma.
     - medium
     - Input pair of at least 1 um^2 per device. The model is to carry a rise and a fall delay for
       every stage and converter.
     - fine bench (stretch); the dnl and monotonic rows wait for the model
   * - 10
     - A function bench at fixed TRIM 16 would see a 345 ps step at ss, so code 255 runs about
       38 LSB long and a step above 392 ps runs past the next CLKIN.
     - medium
     - The function bench runs the tester trim first and judges each width against
       CODE x step + offset within 1 LSB.
     - function_tt and function_corners rows
   * - 11
     - The counter match changed on the same edge that the end flop samples, which races the
       flop's hold time in the cosimulation.
     - medium
     - The match for one polarity is registered on the other polarity's edges, half a ring
       period away, and is preset for edge 0 while armed is low.
     - function bench codes 1 to 7 and 255
   * - 12
     - Nothing shows that the counter and flop resets lift before the first tap edge. A routed
       reset arriving 1.5 ns after armed, against a first edge at 1.2 ns, misses edge 0 and makes
       code 200 from start 0 eight LSB long. The transistor benches take the control's resets
       from the cosimulation without tree delay, and STA leaves the path out because CLKIN and
       the taps are asynchronous.
     - high
     - The flow compares the latest reset arrival plus recovery time with the earliest first
       tap edge (routed HOLD path plus the release and converter delay of the ring_core block
       runs, flow/first_edge.tcl) at both corners and adds the margin to the reported slack. The
       budget is 0.3 ns at the slow corner.
     - flow bench, slow and fast corners, in the .ci/run of commit 5cd2739 (margins 0.84 ns slow, 0.46 ns fast)
   * - 13
     - Routing can buffer one tap's branch to the end mux (a tap is a clock net), adding about
       150 ps (0.5 LSB) on codes that end at that tap while every row passes, because linearity
       simulates edge_path before routing.
     - high
     - The flow keeps edge_path as written with its nets unbuffered and checks it in the routed
       netlist, and fails when the routed spread exceeds the 30 ps mux and 50 ps path budgets.
       The routed wire of every edge_path net (capacitance and Elmore delay from the flow's
       SPEF, flow/edge_wires.txt, generated by tools/edge_wires.py) is drawn as a pi in the
       transistor view of edge_path, so the model's edge-path block runs and every
       whole-circuit bench carry it; the flow bench fails when its own route no longer
       matches the committed file.
     - flow bench in the .ci/run of commit 5cd2739 (end-mux spread 21.7 ps and start against end path 26.7 ps at the slow corner); the wire file was made from the route of that run's flow bench; the model bench at tt through signoff sim on the commit that added the wires gave the same agreement as before (0.185 LSB against 0.183), with every width 16 ps shorter on the model and the transistors alike
   * - 14
     - The trimmed step and the supply change are set on the extracted ring, yet the models
       configuration judges them on the schematic. Folded-ring wiring 15% heavier than the
       estimate would leave ss at about 330 ps even at TRIM 31 while both rows pass.
     - high
     - ring_core is drawn, and it is the listed cell of the models configuration with its layout
       key, so every whole-circuit bench simulates its extraction. The analog configuration
       judges the drawn ring alone (DRC, LVS, extraction and ring_step_supply).
     - trim and supply benches on the extracted core, and ring_supply in signoff/ring.toml, in
       the .ci/run of commit 57a25b9 (step_trimmed met at tt and ff and missed at ss on the
       extraction, step_supply and ring_step_supply met)
   * - 15
     - The ring is not a constant load and the rail remembers the last period. At ss, 1.62 V,
       -40 C and TRIM 31 the tail node fell to 50 mV at every crossing, so the running ring drew
       less than the held one, and the rail loop (crossover 2 to 3.6 MHz) carried the step for
       50 to 80 ns. Code 255 after a 12 ns hold came 7 LSB shorter than in the first period
       after reset, and long codes bowed by more than 1 LSB from the line.
     - high
     - Every tail is to stay in saturation through the running cycle (least Vds - Vdsat of
       50 mV at ss TRIM 31 and ff TRIM 0), and VRAIL at release is to repeat within 1 mV, by a
       constant load and decoupling sized for what remains.
     - rows tail_headroom, rail_history_spread, history_width and history_rail, all missed in the
       .ci/run of commit 57a25b9 (the held and running ring differ by 7% of current at tt and 28%
       at ss, and VRAIL at release spreads by 5 to 9 mV), and function_corners and
       linearity_corners; listed on the pending list with their attempts
   * - 16
     - The history case could not be built at tt and 1 LSB hides it. Against a line through
       W8 and W200 a rail memory of 1 LSB leaves both widths inside the function row, and with
       LFSR starts the two widths come from different starts.
     - medium
     - Code 255 after code 255 (the shortest hold) and after code 0 (a whole period held),
       from forced start 0. The function bench prints their difference in LSB and the spread
       of VRAIL at every release of its run, and the configuration holds them at 0.1 LSB and
       1 mV at every corner.
     - rows history_width and history_rail (function bench), run at every corner in the .ci/run
       of commit 57a25b9
   * - 17
     - The dnl bench's bracketing trim contradicted the production convention: at ss, 1.62 V
       and -40 C every code is above 300 ps, so the trim task would return 31 where a part
       trimmed at 1.8 V and 27 C carries about 27.
     - medium
     - Every bench trims at 1.8 V and 27 C on its process corner and then runs at the corner's
       own supply and temperature with that code, judging widths against step and offset
       taken there.
     - production trim in the function, linearity, power and temperature benches, and the dnl
       bench's per-sample trim at 1.8 V and 27 C (bracketing codes 23 and 31 on tt and ss, 0 and
       8 on ff), in the .ci/run of commit 5cd2739
   * - 18
     - Once ring_core is drawn, a slip planted in ring_stage.sp or tap_conv.sp changes nothing
       that the benches simulate, because they run the extraction of the Magic script.
     - medium
     - The model-moving circuit fault is to land in what the benches simulate: a block that is
       still a schematic, or the drawn core in its script and netlist alike.
     - the layout fault tap_on_wrong_stage is planted in the script and caught by LVS in
       signoff/ring.toml; the model-moving circuit fault start_selects_crossed lands in the macro
       netlist, which the whole circuit simulates and the model's block runs do not, and moves
       model.code64_error_lsb at every corner, so model_agreement catches it (faults check of
       signoff/dalpwm.toml)
   * - 19
     - CI time was not shown, and the supply bench brought back a transistor trim search per
       temperature.
     - medium
     - The supply bench takes its code from a ring_core block search at 1.8 V and 27 C, trim
       runs end once their last pulse has fallen, and the README keeps each bench's CPU time and
       the CI wall time.
     - README CPU table and CI wall time of commit 57a25b9 (35.2 minutes on 8 cores)
   * - 20
     - The drawn ring carried 18 to 20 fF of extracted wiring a ring node against 3 fF estimated,
       and behaved as 25 fF in the tail-current search. It trimmed at about 320 uA a tail at tt
       (5.48 mW against 4), stopped at 391 ps at TRIM 31 at ss, and at ss, 1.62 V and -40 C code
       255 ran past the next CLKIN, so function_corners failed and dnl had no value there.
     - high
     - A budget of 10 fF of equivalent wiring a node (aim 6), the capacitance map as the sizing
       of the stage, the cross-coupled pair at 0.4 of the loads so that the stage trims at ss at
       the wiring a drawing reaches, the trim DAC re-centred on the drawn ring, and two further
       drawings of the core.
     - the ring stage map (make ring_map); row equivalent_wiring in signoff/ring.toml; rows
       step_trimmed, function_corners, dnl, monotonic and analog_power on the extraction, in the
       .ci/run of commit efa96ce
   * - 21
     - Four dummy converters on the odd stages cost about 0.4 mW and a converter wire on every
       odd node, to equalise odd and even stage delays that no width sees, because every LSB
       interval is one odd and one even stage.
     - medium
     - Converters on one parity of stage only, now the odd stages (tap k on stage 2k + 1),
       because a held start stage sits too near its crossing at ss for a converter to read it
       (design failure note "Short codes lost in some mismatch samples at ss").
     - LVS of the drawn core; fine, linearity and dnl at every corner, in the .ci/run of commit
       efa96ce
   * - 22
     - The rule that every tail stays saturated at every corner can't hold at ss and -40 C for the
       specified stage, so the running ring draws a different current from the held one and its
       delay follows VRAIL there.
     - high
     - The row stays at every corner with its analysis, and the held against running current is
       printed at every corner (15.6% at ss, TRIM 31). The rail's memory that follows is finding
       26.
     - tail_headroom bench (margin and held against running current at TRIM 0 and 31) at every
       corner, history_width and history_rail, and model_agreement at ss (0.079 LSB), in the
       .ci/run of commit efa96ce; listed on the pending list
   * - 23
     - The model's block runs loaded each tap with a fixed 10 fF, while the whole circuit drives
       the edge path's input cells and routed wires, and at ff the model came 0.4 to 0.5 LSB short
       on every start, an offset that the block runs did not show.
     - medium
     - The block runs load the taps with the same transistor view of the edge path's input cells
       and routed wires as the whole circuit.
     - model bench at every corner, with its error split into step and offset, in the .ci/run of
       commit efa96ce
   * - 24
     - CI took 38.8 minutes and 289 CPU minutes on 8 cores, about 145 minutes on 2 cores, while
       the supply and temperature steps and the trim search spent whole-circuit periods on
       W200 - W8, which is the time from edge 2 to edge 50 of the start tap within one release.
     - high
     - Supply, temperature and the trim search run on dalpwm_core releases without the logic,
       and the trim row's figure still comes from codes 8 and 200 on the whole circuit at the
       picked code. Power runs on dalpwm_core over a code-128 period.
     - README CPU table and CI wall time (28.5 minutes) of the .ci/run of commit efa96ce; the comparison of
       release and whole-circuit steps in the verification document ("Release benches")
   * - 25
     - The flow reported logic power with every tap toggling all period, while the ring runs only
       for the pulse and the counters count only on their own tap.
     - low
     - The flow's power script runs the tap clocks at their average rate over a code-128 period
       (running fraction 0.394) and sets the tap-domain registers' activity, which OpenSTA's
       propagation through the counters' feedback leaves at zero.
     - flow bench's logic_power_mw and logic_running_fraction, in the .ci/run of commit efa96ce
   * - 26
     - Matching the held ring's current within 3% can't give a rail without memory at ss, where
       the running ring draws about 290 uA more than the held one at TRIM 31 and the delay follows
       VRAIL at about 0.3 LSB a mV.
     - high
     - The regulator's amplifier runs at twice the current (loop at 11 to 14 MHz). A shunt clamp
       can give up no more than its standing current, and analog power leaves about 0.2 mA for it
       against the 290 uA step, so none is fitted. The memory left at ss stays listed with this
       analysis and its attempts (design failure notes on the rail). The model does not carry
       VRAIL as a state yet.
     - history_width, history_rail and rail_history_spread at every corner and analog_power, in
       the .ci/run of commit efa96ce; listed on the pending list
   * - 27
     - The capacitance map read low against the drawing: the first drawing needed 318 uA at tt,
       as much as the schematic with 25 fF on every node, while its extracted capacitors summed
       to 18 to 20 fF.
     - high
     - The budget bounds equivalent wiring, the grounded capacitance at which the schematic
       ring needs the drawn ring's current for a 150 ps stage, taken from that search on both.
     - row equivalent_wiring (ring_wiring bench) in signoff/ring.toml, in the .ci/run of commit
       efa96ce; listed on the pending list at 10.49 fF
   * - 28
     - The CI budget was not reached by the economies named. Function, linearity and model at
       three corners, the trim confirmation and power on the whole circuit, and dnl came to about
       180 to 330 CPU minutes.
     - high
     - Power on dalpwm_core with the edge path's input cells as tap loads and a code-128 HOLD
       waveform, the KLU solver and a 300 ps time step over the held ring in every bench, and
       the model-moving fault on the model bench; the README keeps each bench's CPU time beside
       the plan's table.
     - README CPU table of the .ci/run of commit efa96ce (167 CPU minutes in all)
   * - 29
     - One release from a settled rail leaves out the rail's memory that the tester's W200 - W8
       carries, because a code-200 period follows a code-200 period in the tester, about 1 to 2%
       of the step at ss against the 3% of step_supply.
     - medium
     - The release benches drive HOLD0 as the code's own periods do, through a hold driver on
       TAPP0: W200 from the second of two code-200 releases, W8 from a release after a code-8
       period. The trim confirmation repeats each code and takes its second period.
     - step_supply and step_temperature, and the recorded comparison at tt, ss, ff and ff at
       1.62 V and 125 C in the verification document ("Release benches")
   * - 30
     - An estimate of the tap loads in one place and the routed wires in another would be a model
       offset again.
     - medium
     - The model's block runs and the whole circuit take the tap loads from the same transistor
       view of edge_path with the routed wires of flow/edge_wires.txt.
     - model bench at ff, error split into step and offset, in the .ci/run of commit efa96ce
   * - 31
     - The rail has almost no fast supply rejection: the Miller capacitor ties the pass device's
       gate to VRAIL, so a fast VDD step reaches VRAIL almost whole.
     - high
     - Open. A 100 mV, 2 ns step of VDD moves VRAIL by about 60 to 67 mV. A capacitor from VDD
       to the gate barely moves it, and a gate referred to VDD would trade it for the rail's
       memory (design failure note "Fast supply steps reach the rail").
     - rail_supply_step bench and its project row at every corner, in the .ci/run of commit
       efa96ce; listed on the pending list
   * - 32
     - At ss, −40 C and 1.62 V the extracted mux4_2 and mux2_2 eat the tap's low phase, so
       the end clock follows only the first tap edge.
     - high
     - Edge muxes as mux2i_2 trees with an inverter.
     - edge_clock bench and its two project rows
   * - 33
     - At ss each converter amplifier's slow output turns its tails' mismatch into tap delays
       up to 371 ps apart, and DNL reaches 0.50 LSB over 60 samples.
     - high
     - Converter tails 10/3 at 30 uA from a bias diode of the same length.
     - dnl_ss_samples, the dnl bench at ss over 60 samples
   * - 34
     - Slow silicon at 1.98 V and −40 C: the rail loop crosses at 22.5 MHz, where the
       divider lags 40 degrees; 53.2 degrees margin.
     - high
     - 0.05 pF feed-forward capacitor across the upper divider.
     - rail_phase_margin_crossings over every supply and temperature crossing

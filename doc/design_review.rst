Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete
cases by hand. A second reading of the plan against the specification added four cases (S1 to S4).
Each finding below is the failing case in a few words, its severity, what we changed, and the
bench or run that covers it. Faults found later, while building the logic and the model, are in
the last table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Off bank switches see about 2.5 V drain to gate and the varactor about 2.2 V across its
       oxide at the fast corner, above the 1.95 V rating.
     - serious
     - Topology kept, since the switch bias and the tank's DC level are fixed by the
       specification. Tail sized for the swing row and reported.
     - Bench stress at the fast corner (figures in the README). Open item in signoff/pending.
   * - R2
     - A smooth model fdiv crosses the bridge's unknown band, and every edge is counted twice.
     - serious
     - adc_bridge with equal thresholds at vaon/2, step bounded to an eighth of the fdiv period.
     - Model bench at every corner: the first window of every calibration counts code 8, and the
       bench fails when it lies more than one count from the model's own f T/16 (0.26 to 0.41
       counts in the development runs). A one-off run with the bridge's thresholds set apart
       counted 628 against 388.7. tests/test_model.py holds the same count check.
   * - R3
     - Isolation released one gate after en, so the prescaler's power-up edges reach the PLL.
     - minor
     - SLEEP rises with en at once. It falls only after an RC timer on vaon has run out and two
       kit flops, cleared by en, have then counted two falls of the prescaler's output. The first
       cut's chain of delay cells released 45 ns after en at the slow corner.
     - Bench wake: t_fdiv_ns (row wake_fdiv), t_release_ns, presc_edges_early and fdiv_edges_early
       at every corner.
   * - R4
     - Code 0 unreachable, and a dead fdiv ends in done.
     - minor
     - Superseded by V3. The search keeps a bit when the count reaches the target plus the guard,
       so a target above the band ends on code 0. A count under half the target raises err and
       leaves done low.
     - Logic bench: a target above the band, a target that only code 0 reaches, and a dead fdiv
       (err high, done low).
   * - R5
     - A count equal to the target leaves the code above the target.
     - minor
     - Superseded by V3. The chosen code sits at least g - 1 counts above the target at 0.9 V,
       and the loop tunes from there toward 1.3 V.
     - Logic bench cases at exactly target plus the guard and one count under it. The model bench
       prints the tuning voltage that holds each target (0.90 to 1.01 V in the development runs).
   * - R6
     - Tail current at the slow corner and -40 C below its budget.
     - minor
     - Budget of at least 5.2 mA at slow and -40 C, swing quoted there.
     - Bench swing prints the core current beside each swing, slow corner at -40 and 85 C.
   * - R7
     - MIM spread moves the band corners by 50 to 80 MHz more than planned.
     - minor
     - Band aimed at 3.45 to 4.45 GHz typical, divider to 3.0 to 4.9 GHz.
     - Benches span_low and span_high at every corner on the extracted core, benches presc_low and
       presc_high (3.0 and 4.9 GHz) at every corner and under mismatch. The model bench's
       fitted bit 3 at the slow and fast corners is 1.11 and 0.87 of typical.
   * - R8
     - CI run time undercounted, model bench near the time-out.
     - minor
     - span_high kept short, model bench with minutes = 60.
     - The CI wall time recorded in the README, and each model run's time in the datasheet.
   * - S1
     - A held code has almost no tuning margin when supply or temperature moves after
       calibration.
     - serious
     - Varactor and code rule to cover one step, one count and the worst drift, both ways
       from 0.9 V.
     - Superseded by W1, since the first check ran on the model alone. make held-code
       (doc/held_code.md) now runs on the extracted macro's transistors.
   * - S2
     - A sleep during calibration loses fdiv pulses, and a badly wrong code ends with done high.
     - serious
     - en goes to the logic. en low discards the search, which restarts when en is high again.
     - Logic bench: 20 ns sleeps in the first, second and fourth windows, en low at reset release,
       and a sleep after done with the code held.
   * - S3
     - A sleep shorter than the isolation delay lets the prescaler's start reach fdiv.
     - minor
     - en low empties the release timer and clears the edge counter at once.
     - Bench wake_short (5 ns sleep), rows short_sleep_release and short_sleep_edges.
   * - S4
     - Calibration counts before a real PLL has brought vtune to 0.9 V.
     - minor
     - hold asserted during reset, first trial 2 us after reset release, and the port table
       states that vtune must settle to 0.9 V within that time.
     - Logic bench: hold is checked against done at every sample, and every undisturbed search
       ends 9.47 us after reset release, which includes the 2 us wait. The datasheet's port table
       states the settling time.

Review of the changed plan
--------------------------

The first span runs showed the varactor tuning from 0.9 V toward 1.3 V and hardly toward 0.5 V,
so the frequency plan, the calibration rule and the layout were rewritten. One reader who had no
part in the change worked cases by hand from the measured span table and found V1 to V5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The varactor's change from 0.9 to 1.3 V grows with the code, so one C(vtune) fitted at
       code 0 gives slow code 8 at 1.3 V 3.662 GHz against 3.589 GHz measured, and a quadratic
       through code 0's points is not monotone at the slow corner.
     - serious
     - The model's C(vtune) is monotone and exact at its fit points, in two segments joined at
       0.9 V, and its change scales with the code. Code 15 at 0.5 and 1.3 V joins the fit runs.
     - Model bench at every corner: error_code15_1v3_pct beside error_pct (row
       model_agreement).
   * - V2
     - A fit on the core, tank and buffers alone leaves out the wiring outside the core and the
       divider's load, about 12 MHz low for every 10 fF a side near 3.95 GHz.
     - serious
     - Fit and comparison runs simulate the whole macro with the extracted core.
     - Model bench at every corner on the whole macro with the extracted core. Its f_code8_ghz
       (model) stands beside the chain bench's f_vco_ghz in the datasheet.
   * - V3
     - A guard of g counts leaves only g - 1 counts, since the count is the floor or the ceiling
       of f T/16.
     - minor
     - The plan's g = 1 + D/10 MHz gave g = 12 for the measured D of about 107 MHz and lost a
       held code from hot to cold (doc/failures.md). The hot end has varactor room toward 0.5 V,
       so the guard is chosen by the held-code run, now on transistors (W1), at 5 counts.
     - Logic bench case at exactly target plus g (read from the RTL) and one under, and make
       held-code.
   * - V4
     - Every lock now sits between about 0.92 and 1.10 V of tuning, so the varactor oxide sees
       1.8 to 2.0 V in ordinary lock at the fast corner.
     - minor
     - None in the circuit, since the varactor's connection is fixed. The stress bench gained a
       lock point at code 8 and 1.1 V.
     - Bench stress at the fast corner, lock_* figures, quoted in the overstress item of
       signoff/pending.
   * - V5
     - A sleep shorter than a clk_ref period inside a window is never sampled but loses about 16
       counts, so a search at 3.70 GHz can end on code 7 with done high.
     - serious
     - en low sets a flop asynchronously that every compare reads, a sleep restarts the search,
       and the 10 us applies to a search that no sleep interrupts.
     - Logic bench, 20 ns sleeps inside the first, second and fourth windows: the search restarts
       and ends on the undisturbed code.

Found while building the logic and the model
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The sleep flop, set asynchronously by en, was read straight by the compare, which updates
       state, code, hold, done and err together. A sleep on that clock edge could split them.
     - serious
     - The search reads the flop through two clk_ref flops. The compare comes two cycles after the
       window closes, so a sleep inside a window is still seen.
     - Logic bench sleep cases. The flow times the synchroniser as ordinary clk_ref paths.
   * - L2
     - The window register drives the clock-gating cell's enable asynchronously to fdiv, so a
       window edge close to an fdiv rise can leave the latch late or give a runt pulse.
     - minor
     - None in the logic. Every path to the enable is held to one fdiv period (3.2 ns) in the
       constraints, and the count is already taken as the floor or the ceiling of f T/16, which
       the guard covers.
     - Flow bench (setup slack of that path), logic bench, which accepts either count.
   * - L3
     - Eleven copies of the logic in one ngspice run: libvvp runs one simulation a process, and
       Icarus's shim carries at most 32 bits a port.
     - minor
     - One d_cosim instance holds every copy, the codes leave one bit a copy on four ports, and the
       targets are a parameter.
     - Model bench: the log's target line of every copy is checked against the expected count.

Review of the built macro
-------------------------

The built macro was read by a reviewer who had no part in it, hunting faults that the project's
own rows do not catch, and held-out runs tested its claims on the extracted macro. The findings
that this change covers are below. The others wait for later work and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The held code was proven only on the model, whose error at unfitted codes (up to 0.674 %)
       is several times the room. At the slow process, target word 401 calibrated at 85 C and
       1.89 V ends on code 2, which at -40 C and 1.71 V tunes down only to its target.
     - serious
     - The room of both directions together, about 20 MHz at the slow process, is the design's, so
       the varactor grew from 12 to 15 instances a side, with the fixed capacitor cut from 7 to
       2 um wide to keep the band. The room grew to 44.5 MHz there, and a guard of 5 counts splits
       it. Two attempts are recorded in doc/attempts.
     - make held-code on transistors (doc/held_code.md): every target word from 370 to 410 at the
       three process corners, both diagonals of the supply and temperature range, both ways
       round, with at least 22.0 MHz of room each way. Rows held_room_down and held_room_up, and
       their typical twins, hold the worst words in CI.
   * - W2
     - A target outside the band ended with done high and err low, on code 0 for 4.8 GHz and on
       code 15 for 3.1 GHz, and only the Python wrapper said that the code could not hold it.
     - serious
     - The logic raises err and out_of_band and leaves done low when code 15's count stands more
       than 17 counts above the target or code 0's more than 2 below it, the varactor's least
       reach less one count. Code 0 is judged from code 1's count, or from a fifth trial of its
       own when that is not enough, so that in-band targets ending on code 0 at 85 C keep the
       10 us.
     - Logic bench cases above code 0's reach and below code 15's and one count inside each edge,
       on both sides of code 0's own trial. make cal FTARGET=4.8e9 and 3.1e9. cal_time of the
       model bench at every corner.
   * - W3
     - The start-up pulse, two 10 ps ramps and 20 ps at 42.5 uA, carried 1.275 fC a side, a
       1.5 mV differential imbalance, not the stated 0.85 fC and 1 mV. The model's point deck
       put 63.75 fC where it stated 42.5 fC.
     - minor
     - The flat part of each pulse is 10 ps, so the pulses carry the stated charge.
     - Rows startup_settled and startup_small_charge at every corner: the tank starts from a code
       settled before enable with the stated charge and with a tenth of it.
   * - W4
     - When a trial turns a bit off, its switch drains start near 0 V with the tank swinging on
       them through the MIM, while one small bit inverter recharges them through the bias
       resistors. After the step from code 8 to 4 at the slow corner bit 3's sixteen drains
       stayed more than 0.3 V below vss, where their junctions start to conduct, until 4.0 ns
       after the step (2.4 ns at the fast corner), and the inverter's output took 23.5 ns to come
       within 10 % of vaon.
     - minor
     - Bit k's inverter is 2^k copies of bit 0's, one a bank unit, so every bit recharges at bit
       0's pace. Bit 3's drains now come back above -0.3 V within 1.49 ns at the slow corner and
       0.91 ns at the fast corner, with codes 8, 4, 2, 1 and 0 within 0.2 MHz of before. Halving
       the bias resistors was tried on a copy and barely helped, since the inverter set the pace.
       The off pfets raise vaon's sleep current at the fast corner to 0.35 uA on code 8 and
       0.66 uA on code 15.
     - make bank-settling (doc/runs/bank_settling.txt): the search's steps from code 8 to 0 at the
       fast and slow corners and at the slow process and 85 C, with each bit's lowest drain
       voltage, the time below -0.3 and -0.5 V and the frequency's settling to 10 and 1 MHz. Rows
       startup_settled and startup_small_charge beside startup_time.
   * - W5
     - tp leaves the drawn core from one edge and tn from the other, while a centre-tapped
       inductor has its terminals side by side, so one tank net must run around the core.
     - minor
     - At the assembly, tp and tn leave side by side on one edge, mirrored, and the wiring outside
       the core is estimated per side from the assembled layout.
     - The assembled macro's extraction. Not built yet: the assembly stands in signoff/pending.
   * - W6
     - make sim CORNER=ss ran at 27 C unless TEMP was given, make wake ignored CODE, VTUNE and
       TEMP, two make cal runs at one corner shared a folder and both failed, and make model-fit
       and make held-code needed scipy while the Makefile called python3.
     - minor
     - TEMP follows the corner unless given, and the first line says which. make wake passes
       CODE, VTUNE and TEMP, with its testbench's code 15 at 1.3 V when they are not given. Each
       make cal run makes its own folder under build/cal. The Makefile puts build/venv/bin first
       on its path when the venv exists.
     - make -n sim CORNER=ss, make -n wake CORNER=ff CODE=3 TEMP=0, and two make cal
       FTARGET=3.9e9 at once, each ending on code 7 (2026-12-26).
   * - W8
     - Tuning gain and model error hold only against the lumped netlist; the wake's fdiv times are
       one sample within a divided period; pushing named no point.
     - minor
     - The datasheet and the README say so.
     - No run: documents only.

Review of the plan changed after the build
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The plan's room equations put a count on the wrong side. A kept code can read the ceiling,
       so the room up is R(0.5 V) - D + (g - 1) counts and the room down R(1.3 V) - D - S - g, and
       the measured split at 3 counts would have been predicted at 2.
     - serious
     - The equations guide the design only. The rooms are taken from the search repeated on
       transistor frequencies with both counts that a window can read, never from the equations.
     - make held-code, which gives each least room with the word, the code and the counts that
       set it.
   * - X2
     - With the blocks listed and dibtank unlisted, every binding row, the fit and the held-code
       run would simulate per-block extractions joined by estimated wire loads, never the
       assembled wiring, and a whole-macro LVS against a subcircuit that holds wire loads or the
       tank fails.
     - serious
     - Once assembled, dibtank is listed with its GDS, so that its flat extraction stands in
       every bench. Its subcircuit holds only drawn blocks, and the tank and its wiring stand in
       the testbenches.
     - The macro's own configuration (DRC, LVS, extraction and one row) and every binding row on
       the flat extraction. Not built yet: the assembly stands in signoff/pending.
   * - X3
     - A LEF with obstructions only over drawn metal leaves gaps through which the stock flow's
       met4 and met5 straps cross the core, about 5 fF and 7 MHz for each strap over 50 um of
       tank wiring, with supply noise coupled into the tank.
     - serious
     - Magic's lef write -hide, one obstruction a layer over the whole macro with the pins cut
       out, and a datasheet that forbids routing over the macro.
     - The LEF read back by OpenROAD in a short placement test. Not built yet: the assembly
       stands in signoff/pending.
   * - X4
     - A quadrature divider doubles the buffers' load at 4.9 GHz, where the latches already
       regenerate on small margins, moves the held code by a few MHz that its own rows would not
       see, and takes the power to at least 27.8 mW against 30 mW.
     - serious
     - The prescaler, span and mismatch testbenches run with the mode on and off, a row on the
       frequency shift when the mode turns on, resized or separate buffers, the power row read
       with the mode off, and the mode's header gated from the vdd domain and off while en is
       low.
     - Those rows at every corner once the mode is built. Not built yet: the quadrature mode
       stands in signoff/pending.
   * - X5
     - A smaller bank step buys about one count of room and squeezes the band's edge. A unit 23 %
       smaller puts the fast process's lowest setting at -40 C near 3.70 GHz, which the coverage
       and calibration rows, read at 85 C, would not see.
     - serious
     - The room was widened with the varactor, and the bank step is unchanged. Rows fence the
       band's edges at the other temperature ends.
     - Rows edge_target_low (fast process, -40 C, 1.89 V, code 15 at 1.3 V, at most 3.69 GHz) and
       edge_target_high (slow process, 85 C, 1.89 V, code 0 at 0.5 V, at least 4.11 GHz).


Review of the held code as landed, and of the plan after the resistive extraction
---------------------------------------------------------------------------------

The landed core was extracted with resistance as well as capacitance, and the plan for the
assembly was read against it. These are the findings that the redrawn core and its change of loop
gain answer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The wake after a 60 ns sleep at the slow process, 1.71 V and 85 C, inside the
       specification's range but not one of signoff's corners, reached 10 % of its final swing at
       34.4 ns and its first fdiv rise at 35.2 ns; the envelope's growth time constant at code 15
       and 1.3 V was about 4.3 ns. With the tank's resistance extracted the oscillator did not
       start there at all.
     - serious
     - The pair is twice as wide (eight instances of 15 um a side) on a tail of twelve 13 um
       legs, so that it draws a little less typical current at a lower overdrive. A 4.2 um bank
       unit and a varactor of 131 um2 a side keep the band centred beside the pair's capacitance,
       and a guard of 4 counts keeps the held code's room (doc/attempts/loop-gain-1 to -5). The startup and wake testbenches print the envelope's
       growth time constant at every corner, and the crossings run the wake testbench.
     - Rows growth_slow_hot (at most 2 ns), startup_slow_hot, wake_slow_hot and
       wake_fdiv_slow_hot of signoff/dibtank.toml at the slow corner with temp = 85, and
       core_startup_slow_hot of signoff/core.toml on the full resistive extraction; figures in
       the README.
   * - Y2
     - Slow process, 1.71 V, 85 C, code 15: the swing falls from 1.016 V to 0.229 V when the
       coil's resistance rises from 2.45 to 2.95 ohm a side, and the tank's own wiring was in no
       testbench.
     - serious
     - The tank's branches were redrawn for radio frequency and their resistance is in every
       testbench of the macro (Y7). The loop gain of Y1. The tank cell holds the route's
       allowance, 0.1 ohm a side between each tank pin and the coil, which the datasheet states,
       and a coil_scale parameter for the coil's own resistance.
     - Rows core_swing_code15 and core_startup_slow_hot of signoff/core.toml, and the margin
       rows of Z3.
   * - Y3
     - The core's supply current (8 to 12 mA) entered the header through a 0.45 um met1 well
       ring and about 20 via1, and reached the pair through 0.88 um met2 straps and 9 via2,
       all over the kit's average-current ratings at 90 C.
     - serious
     - vdd arrives on a met4 plate over the header's source straps, the tail's heads are doubled
       on met3, and a met4 cs plate feeds the pair's source risers. layout/current_paths.py
       reads each place's width or cut count from the GDS against 12 mA (6 mA a half).
     - make current-paths and tests/test_current_paths.py. Every one of the 46 places is within
       its rating (table in the README).
   * - Y7
     - The capacitance-only extraction hid the tank's main loss: 2.7 ohm a side to the varactor
       gates, 56 ohm to the pair's gates and 2.4 ohm across vtune, so code 15 did not oscillate
       at the slow process and 85 C on the resistive extraction.
     - serious
     - Varactor fingers of 1.25 um with the gate contacted in the channel on both sides, one gate
       line a channel under a met4 plate, the pair's gates barred at both ends, and the tank on
       met5 plates. The branch resistances fell to 1.01, 27.7 and 1.83 ohm. signoff/core.toml
       extracts the core with parasitics = "rc".
     - Bench tank_loss and its four rows in signoff/core.toml, run once since Magic's resistance
       is the same at every corner, and the swing and start-up rows there.
   * - Z1
     - The assembled macro would hide the core's resistive extraction, and "rc" on the whole macro
       is far too slow.
     - serious
     - The macro's testbenches take the core's resistive extraction with each of the tank's nets
       lumped to one node a kind of device terminal and the supply path's network kept whole
       (dibtank.netlist, make extract), given to signoff as the core's extracted netlist. The
       same lumping applies to the assembled macro's extraction.
     - Rows route_swing_code0 and route_swing_code15 of signoff/core.toml: the lumped
       extraction's swing against the full one's at the slow corner. The assembled macro's run
       is still to come.
   * - Z2
     - A lumped resistance at the coil has the wrong topology, since a branch's resistance reaches
       the coil as R (C_b / C_tot)^2.
     - serious
     - No resistance at the coil. The lumped extraction keeps each branch's resistance in the
       branch, between the pin and that kind of terminal.
     - As Z1.
   * - Z3
     - A coil 25 % more resistive is only the coil's own rise from 27 to 85 C, with nothing left
       for the route, and the start-up (28.9 ns) is faster than the wake (34.4 ns) at the slow
       process, 1.71 V and 85 C, so a margin row on the start-up tests the easier event.
     - serious
     - The margin rows are on the wake after a 60 ns sleep and its first fdiv rise, and on the
       code 15 swing at 0.9 V, with the coil's resistance 25 % higher (coil_scale = 1.25) and
       the route's allowance on top. The growth time constant is a row, not a print.
     - Rows wake_margin, wake_fdiv_margin and swing_margin of signoff/dibtank.toml at the slow
       corner with temp = 85 and coil_scale = 1.25, and growth_slow_hot; figures in the README.
   * - Z4
     - The obvious levers spend power, stress and the held code's room: six pair instances a side
       on the same tail drew 4.1 to 4.3 mA more, about 29.6 to 29.9 mW at typical against 30 mW.
     - serious
     - A wider pair with a longer tail that keeps the typical current: the core's operating
       point draws 8.38 mA at typical against 9.07 mA before, so the swing that compresses the
       varactor grows less. The held code's room fell to 17.9 MHz up and 18.7 MHz down at the slow
       process, and a smaller bank step and a guard of 4 counts keep it over one count. More tail current alone was tried
       and rejected (doc/attempts/loop-gain-1); a boost during start-up was not tried, since
       the margin's swing row needs the gain in the steady state. The power testbench trims
       vtune onto 3.9 GHz.
     - Row active_power; the stress record (doc/runs/stress.txt); the held-code run
       (doc/held_code.md) and the held rows, moved to its least-room points; all named in the
       README.
   * - Z5
     - The resistive reference adds to CI's time.
     - moderate
     - One code a run, the four runs of the swing bench at once, KLU as ngspice's solver in every
       transient deck, and the lumped extraction for the macro. Timed span runs of the redrawn
       core chose the route: a reduction that kept every mesh point of the tank's nets took about
       two and a half times as long as the capacitance-only extraction. The lumped extraction
       still took CI to 339 CPU-minutes until its parallel fingers were written as one device
       with m and mult and its coupling capacitors under 0.01 fF moved to ground.
     - The CPU time of .ci/run on a clean clone: 121.6 CPU-minutes at commit f90813d, recorded
       in the README.

Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete
cases by hand. A second reading of the plan against the specification added four cases (S1 to S4).
Each finding below is the failing case in a few words, its severity, what we changed, and the
bench or later part that covers it. Parts that are not built yet carry their rule in their
description and stand in signoff/pending.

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
     - Model bench, one-window count check. Pending (model not built).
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
     - Search on the complement, keep a bit when the count is below the target, err on a count
       below half the target.
     - Logic bench. Pending (logic not built).
   * - R5
     - A count equal to the target leaves the code above the target.
     - minor
     - Strict comparison, and a tuning range of at least 1.3 code steps on the side the loop
       tunes toward.
     - Logic bench and model bench. Pending. The varactor misses this from 0.9 toward 0.5 V
       (doc/failures.md), so the logic must tune toward 1.3 V.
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
       presc_high (3.0 and 4.9 GHz) at every corner and under mismatch. Model fit pending.
   * - R8
     - CI run time undercounted, model bench near the time-out.
     - minor
     - span_high kept short, model bench with minutes = 60.
     - The CI wall time recorded in the README.
   * - S1
     - A held code has almost no tuning margin when supply or temperature moves after
       calibration.
     - serious
     - Varactor and code rule to cover one step, one count and the worst drift, both ways
       from 0.9 V.
     - Pending (needs the model and the logic). A run that calibrates at one supply end and
       checks the other will come with them.
   * - S2
     - A sleep during calibration loses fdiv pulses, and a badly wrong code ends with done high.
     - serious
     - en goes to the logic. en low discards the search, which restarts when en is high again.
     - Pending (logic not built). The logic bench will hold this sequence.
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
     - Pending (logic not built).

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
     - Model bench, error at code 15 and 1.3 V beside the model's agreement. Pending (model not
       built).
   * - V2
     - A fit on the core, tank and buffers alone leaves out the wiring outside the core and the
       divider's load, about 12 MHz low for every 10 fF a side near 3.95 GHz.
     - serious
     - Fit and comparison runs simulate the whole macro with the extracted core.
     - Model bench at every corner, model code 8 against the chain bench. Pending (model not
       built).
   * - V3
     - A guard of g counts leaves only g - 1 counts, since the count is the floor or the ceiling
       of f T/16.
     - minor
     - g = 1 + D/10 MHz for a drift D each way, and the varactor's range from 0.9 toward 1.3 V
       holds one step, 10 MHz and 2D.
     - Logic bench case at exactly target plus g, and the held-code run at the supply and
       temperature ends. Pending (logic not built).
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
     - Logic bench, 20 ns sleep inside a window. Pending (logic not built).

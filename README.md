# dibtank

dibtank is a self-calibrating 3.7 to 4.1 GHz LC VCO hard macro on SKY130 for the clock-multiplying PLL of a network-link chip. A cross-coupled pfet_01v8 pair drives a tank of two lumped 1 nH inductors, a 4-bit binary-weighted MIM bank and pfet inversion-mode varactors. Its tail current is set by a res_high_po resistor instead of a FET source, so no tail 1/f noise is up-converted. Two pfet headers on one enable let the macro sleep between bursts, and the band code is held on the always-on supply, so that it can wake on its held code within 30 ns. It does so also at the slow process, 1.71 V and 85 C, where the oscillator's loop gain is least, and with the coil's resistance a quarter higher there (Results). A divide-by-16 prescaler feeds the PLL and the calibration logic.

The core (pair, tail, header, varactors and bank) is drawn by a klayout.db script with its tank's branches laid out for radio frequency, and passes DRC and LVS. Every transistor row is judged on its extraction with the tank's resistance: signoff/core.toml simulates the core's full resistive extraction, and the macro's testbenches take that extraction with the tank's nets lumped. The tank, the headers' driver, the buffers and the prescaler stay schematics. The calibration logic is synthesisable SystemVerilog that goes through the kit's stock OpenROAD flow, and a Verilog-A model, fitted to the extracted macro at each corner, is co-simulated with it. The datasheet is doc/datasheet.md.

## Block diagram

```
 vdd (gated) ──┬──────────────────────────────┐                    vaon (always-on)
               │                              │                         │
 en ──► en_driver (on vdd) ──► core header    └► presc_header          │
               │                  │                    │                │
               │             tail res_high_po          │                │
               │                  │                    │                │
               │        ┌── cross-coupled pair ──┐     │                │
               │       tp                        tn    │                │
               │        │   varactors (vtune)    │     │                │
               │        │   bank, 4 bit ◄──────── code[3:0]             │
               │        │   tank 2 x 1 nH, ct to vss   │                │
               │        ▼                        ▼     ▼                │
               │     buffer p                 buffer n  (AC-coupled, self-biased)
               │        └──────► cml_div2 ◄─────┘                       │
               │                   ▼                                    │
               │             cml2cmos ──► tspc_div2 x 3 ──► isolation ──┴──► fdiv (f/16)
```

The isolation gate is the kit's sky130_fd_sc_hd__lpflow_inputiso0p_1 on vaon. Its SLEEP rises as soon as en falls. After a wake it falls only once an RC timer of res_high_po and MIM on vaon has run out (8.0 ns at the fast corner and 12.5 ns at the slow corner in the schematic runs of the wake testbench that doc/failures.md records) and two kit flops have then counted two falls of the prescaler's output, so the half-formed edges of the prescaler's start never reach fdiv and the first fdiv pulse is whole. en low empties the timer and clears the flops at once, so a short sleep restarts the whole delay. Where that second fall lands depends on the divider's phase when the timer trips, so the release and the first fdiv rise can come up to one fdiv period later than the Results' figures, which are one run each.

## Results

Every figure below is from the CI run of 2026-12-26 at commit 8544f08 (`signoff run signoff/dibtank.toml` in `.ci/run` on a clean clone), whose verdict was SIGNOFF PASS with all 47 rows met and 3 of 3 planted faults caught. The CI run before it, at commit a4f490f, read the same figure for every row that both runs hold; 8544f08 adds the held row at word 391 and changes no circuit. The core is simulated from its resistive extraction with the tank's nets lumped (Drawn core), and the other blocks from their schematics with estimated wire loads. The Netlist column says which: "lumped rc" is the whole macro with the core's lumped resistive extraction, "schematic" a block alone with no core, and "RTL" or "routed" the logic. signoff's own table labels the macro's rows "met on the schematic" because some blocks of the deck have no layout; the run's netlist holds the extracted core. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, -40 C, high R and C) and fast (ff, 1.89 V, 85 C, low R and C). Frequencies are counted at fdiv.

| Row | Limit | Netlist | Typical | Slow | Fast |
|---|---|---|---|---|---|
| lowest setting, code 15 at 1.3 V (GHz) | at most 3.65 | lumped rc | 3.502 | 3.492 | 3.528 |
| highest setting, code 0 at 0.5 V (GHz) | at least 4.15 | lumped rc | 4.330 | 4.417 | 4.283 |
| highest setting under mismatch, 8 samples (GHz) | at least 4.15 | lumped rc | 4.329 to 4.330 | | |
| lowest setting at -40 C and 1.89 V, edge of the 3.70 GHz target (GHz) | at most 3.69 | lumped rc | | | 3.627 |
| highest setting at 85 C and 1.89 V, edge of the 4.10 GHz target (GHz) | at least 4.11 | lumped rc | | 4.308 | |
| code 8 at 0.9 V (GHz) | 3.7 to 4.1 | lumped rc | 3.921 | | |
| tank over fdiv frequency, code 8 at 0.9 V | 15.9 to 16.1 | lumped rc | 16.00 | 16.00 | 16.00 |
| start-up to 10% of final swing, code stepped in 0.9 ns before en (ns) | at most 30 | lumped rc | 6.01 | 6.57 | 5.78 |
| start-up under mismatch, 8 samples (ns) | at most 30 | lumped rc | 5.87 to 6.05 | | |
| start-up on a code settled before en (ns) | at most 30 | lumped rc | 5.96 | 7.43 | 5.95 |
| the same with a tenth of the start-up charge (ns) | at most 30 | lumped rc | 6.06 | 7.20 | 6.15 |
| wake after 60 ns sleep to 10% of final swing (ns) | at most 30 | lumped rc | 6.11 | 7.86 | 6.01 |
| buffer outputs within 10% of each rail after wake (ns) | at most 30 | lumped rc | 4.04 | 6.05 | 3.77 |
| first fdiv rise after wake (ns) | at most 30 | lumped rc | 16.32 | 18.87 | 14.58 |
| fdiv while asleep (mV) | at most 100 | lumped rc | 0.044 | 0.189 | 0.034 |
| differential swing, code 0 at 0.9 V (V) | at least 0.8 | lumped rc | | 1.686 (-40 C), 1.535 (85 C) | |
| differential swing, code 15 at 0.9 V (V) | at least 0.8 | lumped rc | | 1.409 (-40 C), 1.260 (85 C) | |
| active power near 3.9 GHz, vtune trimmed (mW) | at most 30 | lumped rc | 19.99 | | |
| sleep current from vdd (uA) | at most 2 | lumped rc | | | 0.0068 |
| vaon current running, code 15 at 1.3 V (uA) | at most 2000 | lumped rc | 7.60 | 7.47 | 8.38 |
| vaon current over the last 30 ns of a 60 ns sleep (uA) | at most 2 | lumped rc | 0.0058 | 0.0004 | 0.661 |
| buffer bias loop phase margin, buffer alone (deg) | at least 45 | schematic | 81.2 | 76.6 | 89.1 |
| isolation release after a 5 ns sleep (ns) | at least 10 | lumped rc | 14.30 | 16.65 | 11.94 |
| fdiv edges before that release | 0 | lumped rc | 0 | 0 | 0 |
| prescaler alone, input over fdiv frequency at 3.0 and 4.9 GHz | 15.9 to 16.1 | schematic | 16.00 | 16.00 | 16.00 |
| prescaler alone at 4.9 GHz under mismatch, 8 samples | 15.9 to 16.1 | schematic | 16.00 | | |
| phase noise at 1 MHz, estimate from .noise and loaded Q (dBc/Hz) | at most -112, stretch | lumped rc | -120.8 | | |
| frequency pushing, code 7 at 0.9 V, vdd 1.75 to 1.85 V (MHz/V) | at most 150, stretch | lumped rc | 146.2 | | |
| growth time constant of the start-up's envelope, code 15 at 1.3 V, slow process, 1.71 V, 85 C (ns) | at most 2 | lumped rc | | 1.291 | |
| start-up there (ns) | at most 30 | lumped rc | | 8.98 | |
| wake after 60 ns sleep there (ns) | at most 30 | lumped rc | | 10.14 | |
| first fdiv rise after that wake (ns) | at most 30 | lumped rc | | 19.23 | |
| wake there, coil's resistance 25% higher (ns) | at most 30 | lumped rc | | 15.05 | |
| first fdiv rise after that wake (ns) | at most 30 | lumped rc | | 22.11 | |
| code 15 swing at 0.9 V there, coil's resistance 25% higher (V) | at least 0.8 | lumped rc | | 1.061 | |
| held code, target word 405 on code 0: code 0 at 1.3 V, -40 C and 1.71 V (GHz) | at most 4.04 | lumped rc | | 4.032 | |
| held code, target word 408 on code 5: code 5 at 0.5 V, 85 C and 1.89 V (GHz) | at least 4.09 | lumped rc | | 4.098 | |
| held code, target word 401 on code 1: code 1 at 1.3 V, -40 C and 1.71 V (GHz) | at most 4.00 | lumped rc | 3.987 | | |
| held code, target word 391 on code 4: code 4 at 1.3 V, -40 C and 1.71 V (GHz) | at most 3.91 | lumped rc | 3.886 | | |
| held code, target word 402 on code 7: code 7 at 0.5 V, 85 C and 1.89 V (GHz) | at least 4.03 | lumped rc | 4.040 | | |
| model against the macro, worst of codes 0, 7 and 15 at 0.9 V (%) | at most 1 | model, fitted on lumped rc | 0.034 | 0.117 | 0.006 |
| targets from 3.7 to 4.1 GHz held by the calibrated code within 0.5 to 1.3 V (of 11) | at least 10 | model with RTL | 11 | 11 | 11 |
| reset release to done, worst of the 11 targets (us) | at most 10 | model with RTL | 9.46 | 9.46 | 9.46 |
| logic testbench failures | 0 | RTL | 0 | | |
| outputs unknown after reset, Icarus reset test | 0 | RTL | 0 | | |
| setup slack of the routed logic, slow and fast Liberty, 5% derate (ns) | at least 0 | routed | 1.120 | | |
| hold slack of the routed logic, slow and fast Liberty, 5% derate (ns) | at least 0 | routed | 0.103 | | |
| routing and antenna violations of the stock flow | 0 | routed | 0 | | |

The startup testbench prints the growth time constant of its envelope at each corner: 0.755 ns at the typical corner, 0.926 ns at the slow corner and 0.765 ns at the fast corner, and 1.291 ns at the slow process, 1.71 V and 85 C, where its row holds it. The wake testbench there reads 1.184 ns, and 1.861 ns with the coil's resistance 25 % higher. With the weighted bit inverters (Bank settling) the code step in front of the start-up no longer leaves the bank settling while the tank grows, so the start-up with the code step fell from 9.55 to 6.57 ns at the slow corner. The growth time constant fitted on that start-up reads longer than before (0.926 ns at the slow corner and 1.291 ns at the slow process and 85 C, against 0.608 and 0.859 ns in the CI run at commit c34f864), while the settled-code runs of `make crossings` read 0.820 and 1.185 ns at the same two points, so we take the change to come from the envelope that the code step starts, not from the core's loop gain; no run has separated the two further. The start-up on a settled code, which times the core alone, reads 5.96 to 7.43 ns, and a tenth of the start-up charge moves it by at most 0.23 ns, so the start-up does not rest on the size of the kick.

The power testbench trims vtune within 0.5 to 1.3 V until the tank runs within 0.5% of 3.9 GHz on 20 ns search runs, and steps to the neighbouring code when its own can't reach it. It then measures the 40 ns run at that setting, and gives no figure unless the tank runs within 1% of 3.9 GHz there. In this run it ended on code 7 at 0.992 V and read 19.99 mW at 3.900 GHz. Pushing changes with the tuning voltage, so a lock point other than its row's reads another figure. The prescaler testbenches drive the buffers through the tank's impedance with a sine that puts about 0.8 V peak differential on the tank nodes. The phase noise is an estimate: ngspice has no periodic noise analysis, so the bench takes the noise factor of the core from .noise at its balanced operating point and puts it, with the loaded tank Q, into Leeson's formula. Both come from the macro with the core's lumped resistive extraction at code 8, so the tank's Q includes its wiring, gate and switch resistance: a loaded Q of 7.28 and a noise factor of 5.27 at 3.921 GHz in this run. Until this change the bench linearised at code 0 (doc/failures.md). The vaon rows come from the wake testbench, whose control buffers and fdiv load run from a source of their own; the fast corner's 0.66 uA asleep is the weighted inverters' off pfets as we read it (Bank settling). The model's agreement and the calibration come from the model bench: the model is fitted to eleven runs of the whole macro with the core's lumped extraction at the same corner, and the calibration rows are the model co-simulated with the logic's RTL. The model's row compares it with that lumped netlist; the core's full resistive extraction runs faster than it at 0.9 V and more so toward 0.5 V (design review, W8). The held-code rows come from the held_point testbench, which starts the whole macro on a 50 mV kick and times the tank over 12 to 22 ns, and they sit at the ends of the supply and temperature range where the held-code run on the final core found the least room (Calibration). The logic's rows are one run each, with no transistor corner, and the flow times both Liberty corners itself; the out-of-band flag grew the routed logic from 285 to 411 cells, and its hold slack is now 0.103 ns. The planted faults were caught: a TSPC output on its clock by presc_low_ratio, a strict compare in the logic by logic_bench, and the core's last code pin on code2 by function_typical, since code 8 then runs as code 0 at 4.20 GHz (one chain run, where cal_targets took the model bench's 33 transistor runs). The datasheet (doc/datasheet.md) was generated by doc/datasheet.py at commit 91fd4f7, which changed only documents after 8544f08, from the build/signoff of `.ci/run` on a clean clone of that commit (2026-12-27, SIGNOFF PASS with 47 of 47 rows met and 3 of 3 planted faults caught), copied into the work tree. Of this table's figures, that run read two otherwise, each in its last digit: the start-up under mismatch up to 6.06 ns, and the model against the macro at the typical corner 0.033 %.

## Loop gain

A review ran the macro at the slow process, 1.71 V and 85 C, inside the specification's range but not one of signoff's corners (its slow corner is cold), and found the wake after a 60 ns sleep at 34.4 ns on the core as landed; with the tank's resistance extracted, the redrawn core did not start there at all. Code 15 at 1.3 V is the weakest point: the tank's capacitance is largest, so its loss conductance through the coil is highest and the envelope grows slowest. A small-signal AC run of the macro's netlist with the core's lumped resistive extraction, at its operating point there (doc/attempts/loop-gain-1; a scratch deck, not kept, used only to choose the trials), read a net loss of +0.65 mS across the tank, with the pair at 0.65 V of overdrive, where more current buys little transconductance.

The change (doc/attempts/loop-gain-1 to -5):

- The pair is twice as wide, eight instances of 15 um a side in two ABBA groups, on twelve tail legs of 13 um instead of 6 um, so that it runs at a lower overdrive on a little less current: the core's operating point draws 8.38 mA at typical and 11.54 mA at the fast corner, against 9.07 and 12.17 mA before (DC operating points of the core's lumped resistive extraction and its tank at code 5 and 0.9 V, from a scratch deck that is not kept).
- The bank's unit MIM is 4.2 um square instead of 5.3 um and each side's varactor 131 um2 instead of 150 um2, so that the band stays centred beside the wider pair's capacitance.
- The held code's room fell (its range toward 1.3 V at code 2 at the slow process was 277 MHz against a drift of 183 MHz between the ends, held_point runs in doc/attempts/loop-gain-4); we take the stronger pair's larger swing, spread over more of the varactor's curve, to be the main cause, which no run has checked on its own, so the smaller step and a guard of 4 counts instead of 5 give it back (Calibration).
- The tank cell holds the route's allowance, 0.1 ohm a side between each tank pin and the coil, in every testbench, and a coil_scale parameter for the coil's own resistance, which the margin rows raise by 25 %, since a metal coil gains about 23 % from 27 to 85 C. The datasheet states the allowance for the integrator's route.
- The startup and wake testbenches print the time constant of the envelope's growth, fitted between 1 % and 10 % of the final swing, at every corner.

A boost of the tail current only while the tank grows was not tried: more current bought little gain at this overdrive, and the margin's swing row needs the gain in the steady state.

Weighed against the rows that the review named (Z4), on the CI runs at commit f90813d (redrawn core) and c34f864 (final core), the held-code runs at f90813d and cd98231, and the stress records at the same commits:

| Figure | Redrawn core | Final core |
|---|---|---|
| growth time constant, code 15 at 1.3 V, slow process, 1.71 V, 85 C (ns), row at most 2 | does not start | 0.859 |
| wake after a 60 ns sleep there, and its first fdiv rise (ns) | does not restart | 10.47, 23.08 |
| the same with the coil's resistance 25 % higher (ns) | not run | 15.44, 19.72 |
| code 15 swing at 0.9 V there, coil 25 % higher (V) | not run | 1.056 |
| code 15 swing at 0.9 V, slow corner, -40 / 85 C (V) | 0.841 / 0.001 | 1.405 / 1.254 |
| active power near 3.9 GHz, typical (mW), row at most 30 | 20.6 | 19.99 |
| frequency pushing, code 7 at 0.9 V, typical (MHz/V), stretch at most 150 | 40.3 | 146.4 |
| held code's least room up / down, slow process (MHz) | 104.3 / 45.6 | 17.9 / 18.7 |
| peak device voltage at the fast corner, switch / varactor / pair (V), rating 1.95 | 2.69 / 1.91 / 2.36 | 2.64 / 2.08 / 2.21 |

The loop gain costs the held code most of its room, the pushing nearly all of its stretch margin, and the varactor 0.13 V more over its rating; the power fell.

## Calibration

The logic (rtl/dibtank_cal.sv) runs on vaon from a 25 MHz clk_ref. After rst_n is released it asserts hold, so that the PLL parks vtune at 0.9 V, and waits 2 us. It then searches the code from its MSB. Each trial applies the code, waits 4 cycles, counts fdiv rises for 40 cycles (1.6 us, 390 counts at 3.9 GHz) in a ripple counter whose clock is gated by the kit's sky130_fd_sc_hd__dlclkp_1, waits 2 cycles for the ripple, and keeps the trial bit when the count reaches target plus a guard of 4 counts. The search ends on the highest code that runs at or above the target at 0.9 V, so the loop tunes from there toward 1.3 V. A count under half the target raises err. A target that the band cannot reach raises err with out_of_band and leaves done low, and the code (0 or 15) gives the side. Code 15's count may stand at most 17 counts above the target and code 0's at most 2 below it, the varactor's least reach toward 1.3 and 0.5 V over the corners and ends in whole counts less one (184.5 and 37.5 MHz, both at the fast process, -40 C and 1.89 V, in the held-code run of 2026-12-26 at commit cd98231, with four held_point runs of code 15 at 0.9 V and 85 C that it lacks, made on 2026-12-26 on the same circuits). Code 0 is judged from code 1's count and counted in a fifth trial (1.84 us) only when that is not enough, because the fast corner's 4.06 and 4.10 GHz targets end on code 0. No in-band target needed that trial in the model co-simulation of the eleven targets at the three corners (RTL of commit 4586642, 2026-12-26). On transistors, the held-code run of commit 7d9bdb1 puts code 1 at 0.9 V at 4.086 GHz or more and code 15 at 0.9 V at 3.851 GHz or less at every corner and end of the supply and temperature range, so no target word from 370 to 410 is flagged or needs the fifth trial there either. en low during a search discards it through a flop that en sets at once, and the search restarts when en is high again. The code is held through sleep until rst_n. The whole search takes 9.46 us from reset release.

The guard of 4 counts was chosen by `make held-code` on the extracted macro's transistors. At each process corner it runs the whole macro at the four ends of the supply and temperature range (held_point testbench), repeats the logic's search from those frequencies for every target word from 370 to 410 with both counts that a window can read, and checks each code that the search can end on at the opposite end. The transistors give the room that limits each case (toward 0.5 V for a code calibrated cold and checked hot, toward 1.3 V the other way round), and the other room comes from the model. On the core as landed (run of 2026-12-25 at commit 6ee7e41, capacitance-only extraction) the least room was 22.0 MHz up and 22.5 MHz down, both at the slow process, with a guard of 5, and the plan's rule of 1 + D/10 MHz counts for the measured drift D of about 107 MHz would have lost the hot-to-cold case (doc/failures.md); the first build had left no room down with a guard of 4, so the varactor grew (doc/attempts). The redrawn core of "The tank's resistance drawn down and extracted" had 104.3 MHz up and 45.6 MHz down (run at commit f90813d).

The core with its loop gain raised swings further, which compresses the varactor's range, and its first form (doc/attempts/loop-gain-4) left 4 of 41 words unheld at the slow process: -1.8 MHz of room down, calibrated at 85 C and 1.89 V and checked at -40 C and 1.71 V (run at commit f3ca3d2). A smaller bank step, a tail a little longer and a guard of 4 counts gave the room back (doc/attempts/loop-gain-5). The last run, on the final core with its weighted bit inverters (doc/held_code.md, `make held-code` of 2026-12-26 at commit 7d9bdb1 with the core's lumped resistive extraction, 31 min of wall time on 8 cores while CI was not running), holds every word at every corner, both ways round. The least room is 17.8 MHz up (slow process, word 408 on code 5, calibrated at -40 C and 1.71 V, checked at 85 C and 1.89 V) and 18.4 MHz down (slow process, word 405 on code 0, calibrated at 85 C and 1.89 V, checked at -40 C and 1.71 V), against 20.4 and 23.7 MHz at the typical process and 39.1 and 31.7 MHz at the fast one. The run before the inverters were weighted (commit cd98231) read 17.9 and 18.7 MHz at the same slow points. That is under two counts each way, less than the redrawn core had: the room is the price of the loop gain at the hot end of the slow process. The model, fitted at each end to the same runs, stands beside the transistors in that record as a comparison only, and its least rooms differ from theirs by up to 2.7 MHz. The held rows in CI sit at the slow and typical processes' least-room points of this run. At the typical process the least room down moved from word 401 on code 1 (22.7 MHz at commit cd98231) to word 391 on code 4 (23.7 MHz), since word 401 now ends on code 2, so a row at word 391 was added and the row at word 401 kept, each failing once its code has less than one count of room left for its word (Results).

The model (model/dibtank.va, compiled by OpenVAF) holds the per-side tank of the macro: a fixed capacitance, the four bit capacitances, and a varactor in two straight segments joined at 0.9 V whose change grows with the bank's share of the capacitance. It integrates f = 1/(2 pi sqrt(L C)) into phase on an internal node and drives fdiv as a smooth function of phase/16. The model bench (benches/model.py) fits it at each corner from eleven runs of the whole macro with the extracted core, compares it with those runs, and co-simulates it with the logic through d_cosim (Icarus) for eleven targets from 3.7 to 4.1 GHz. `make model-fit` writes the fitted parameters of each corner to model/fit, from which `make cal` runs. The fits in model/fit were made on 2026-12-26 at commit cd98231, with the core's lumped resistive extraction (while other runs shared the machine, so no wall time is given), and with them `make cal FTARGET=3.9e9` chooses code 7, done 9.46 us after reset release, which holds 3.9 GHz at 0.984 V. They were not refitted on the weighted bit inverters, which moved codes 8, 4, 2, 1 and 0 at 0.9 V by under 0.2 MHz and the band's ends by under 1 MHz (Bank settling); CI's model bench fits afresh at every run.

## Bank settling

Each bank bit is biased by inverters on vaon that pull its switches' drains to vaon through the bias resistors while the bit is off and to vss while it is on. When a calibration trial turns a bit off, its drains start near 0 V with the tank swinging on them through the MIM, so they dip below vss until the inverters recharge them, and the n+ junctions conduct into the substrate while the dip is deeper than about 0.3 V (one unit's plate passes 4 to 9 nA at -0.3 V and 1.4 to 9 uA at -0.5 V in the kit's junction model, from DC sweeps of one plate at the slow and fast corners that were not kept). Bit k is biased by 2^k copies of bit 0's inverter (pfet 1 um, nfet 0.5 um), one a unit, so every bit recharges at bit 0's pace. With one inverter a bit, bit 3's drains stayed below -0.3 V until 4.0 ns after the step at the slow corner and its bias took 23.5 ns to reach 90 % of vaon.

The bank_settling testbench runs the whole macro settled on code 8 at 0.9 V and steps the code 8, 4, 2, 1, 0, as a search that rejects every trial does, so each bit turns off once at the lowest code it can run at, where the tank swings most. The times below run from each step. They come from `make bank-settling` (doc/runs/bank_settling.txt, run of 2026-12-26 at commit 7536c2c, core's lumped resistive extraction), with the single inverters' figures from the same testbench at commit 2e82e9d.

| Corner | Bit turned off | Lowest drain (V) | Below -0.3 V until (ns) | Below -0.5 V until (ns) | Frequency within 10 MHz (ns) | Within 1 MHz (ns) |
|---|---|---|---|---|---|---|
| fast | 3 | -0.47 | 0.91 | 0 | 1.80 | 6.79 |
| fast | 0 | -0.67 | 0.73 | 0.60 | 0.28 | 0.76 |
| slow | 3 | -0.56 | 1.49 | 1.00 | 3.99 | 8.56 |
| slow | 2 | -0.57 | 1.35 | 0.89 | 3.37 | 5.49 |
| slow | 1 | -0.66 | 1.30 | 0.84 | 3.07 | 4.47 |
| slow | 0 | -0.68 | 1.21 | 0.75 | 0.43 | 2.05 |
| slow process, 1.71 V, 85 C | 3 | -0.47 | 1.39 | 0 | 3.01 | 9.54 |
| slow process, 1.71 V, 85 C | 0 | -0.62 | 0.96 | 0.70 | 0.37 | 1.58 |

Every step settles within one count (10 MHz) in under 5 ns, against the 160 ns that the logic waits before its window. The dip depends on the tank's phase at the step, and the record samples one phase a corner. Bit 3 at the slow corner read 4.03 ns below -0.3 V and 5.85 ns to settle within 10 MHz with one inverter a bit. The weighted inverters moved no code's frequency by more than 0.2 MHz in these runs, and the band's ends by under 1 MHz (span_low at the slow corner 3.4917 GHz, span_high at the fast corner 4.2827 GHz, one run each at commit 9d9563e), so the tuning gain and the stress record were not repeated on them; the held-code run was (Calibration). The inverters lengthen the core by 17.4 um. vaon's current in sleep at the fast process and 85 C rose with them, to 0.35 uA on code 8 (sleep testbench in the CI run at commit a4f490f) and 0.66 uA on code 15 (wake testbench at the fast process with high R and C in `make crossings`), against 0.045 uA on code 8 with one inverter a bit (sleep testbench at commit 88ae57d). Both scale with the width of pfet that is off, about 44 nA per um, so we take them to be those pfets' leakage; no run has separated it.

The startup testbench steps the code in 0.9 ns before en, as a first calibration does, so its start-up time includes the bank's settling. The startup_settled rows start the same tank on a code that has been in place since the operating point, and startup_small_charge does so with a tenth of the start-up charge (Results).

## Drawn core

The core is drawn by layout/vco_core.py, which takes every size from cells/vco_core.py. From left to right it holds the bit inverters (fifteen, 2^k for bit k, Bank settling), the bank of 15 units in bit order with a dummy at each end, the tank's exits, the varactors, the pair in common centroid (ABBAABBA over BAABBAAB) inside its guard ring, the tail legs and the header. The two halves are mirrored about the axis between tp and tn, and tp and tn leave on met5 toward the inductor.

The tank's branches are drawn for radio frequency, since their resistance is in series with the tank:

- Each side's varactor is 210 fingers of 1.25 by 0.5 um in five rows of 42 on its own side of a well tap on the axis. Every channel between rows holds one gate line that the fingers of both neighbouring rows reach, so each gate is contacted at both ends, and a met4 plate over the side ties the lines through via stacks every 2.4 um. vtune's met3 buses cross between the stacks from one side's rows to the other's.
- The pair's fingers are barred at both ends. The bars toward the axis drop to a tp and a tn gate line there, which the drain risers also reach.
- Each side of the tank runs on a met5 plate over its half, on the bank's met4 bus and the varactors' plate. The bank's bottom plates reach their switches through tabs as wide as the unit.
- The band needs no fixed capacitor beside this wiring, so the 2 by 7 um one was removed.

signoff/core.toml extracts the core with resistance as well as capacitance (parasitics = "rc") and is the reference for the tank's loss. Its tank_loss testbench reads that extraction as a resistor network (dibtank.netlist) and gives the resistance from each tank pin to each branch, all fingers together. Magic lumps a gate finger's poly and a diffusion column's contacts into resistors that read higher than the distributed values, so these are Magic's figures, which is what the sign-off simulates. Magic's resistance does not depend on the corner, so the testbench runs once.

| Branch, a side (ohm) | Landed core | Redrawn core | Final core | Row |
|---|---|---|---|---|
| tank pin to the varactor gates | 2.73 | 1.01 | 1.14 | at most 1.2 |
| tank pin to the pair's gates | 55.7 | 27.7 | 14.2 | at most 33 |
| tank pin to the bank's MIM top plates | 0.37 | 0.21 | 0.23 | at most 0.25 |
| tp side's varactor sources and drains to the tn side's, through vtune | 2.39 | 1.83 | 2.07 | at most 2.2 |

The landed core's figures come from its resistive extraction at commit 40a3853, read by the same code, the redrawn core's from the CI run at commit f90813d, and the final core's from the CI runs at commits c34f864 and a4f490f, which read the same figures. The final core's pair has twice the fingers, which halves its gate branch; its varactor has five rows a side instead of six, which raises its branch and the cross through vtune a little (Loop gain). Each bank unit also reaches its switch through about 8 ohm on the tp side and 11 ohm on the tn side, nearly all of it in the switch's diffusion contacts, which is now the largest loss after the coil at code 15 (doc/failures.md).

A resistive run of the core takes several times a capacitive one, and a reduction that kept every mesh point of the tank's nets still took about two and a half times as long in the macro's testbenches (timed span runs during the redraw, not kept as a record). So the macro's testbenches take the core's resistive extraction lumped by `make extract` (dibtank.netlist):

- Each of the tank's nets (tp, tn, vtune and the bank's switch plates) becomes one node for each kind of device terminal on it and one for its pin. The varactors' gates on tp, for example, are one node. The nodes are joined by the DC equivalent of the net's resistor network with each kind's current shared equally among its terminals, which does not short the line that feeds them.
- The core's supply path (vdd, hv and cs) keeps its whole network, since its resistance sets the core's current. Lumped, it let the core draw 4 % more than the full extraction (a run during the redraw, not kept as a record).
- Every other net is one node, and every capacitor is kept, shared among the nodes that its mesh point follows. Coupling capacitors under 0.01 fF (about 5,600 of 7,230, 5 fF in all) move to ground at both their ends.
- Fingers that end on the same nodes with the same sizes, such as a side's 210 varactor fingers, are written as one device with m and mult, where mult keeps the kit's mismatch of all the fingers together.

On the final core this leaves 3,038 of 20,274 resistors, 631 of 2,866 nodes, 297 of 746 devices and 1,768 capacitors (`make extract` in the CI run at commit a4f490f). The last two steps change nothing but the run time: the start-up testbench at the typical corner, run alone by ngspice on the netlist before and after them (2026-12-26), read the same envelope within 1 % and the same frequency within 0.02 %, in 27 s of CPU against 76 s. signoff/core.toml compares the two extractions: its core_swing testbench runs codes 0 and 15 at 0.9 V on both at the slow corner, taking the lumped one from the file that signoff/dibtank.toml gives the macro's testbenches, and the lumped one's swing must lie within 10 % of the full one's at -40 C, where both oscillate. Code 15 sits near the edge of oscillation there, and the lumped extraction reads high (figures below), so the binding swing rows are judged on the full extraction in signoff/core.toml.

These figures come from `signoff run signoff/core.toml` in the CI run of 2026-12-26 at commit a4f490f (verdict SIGNOFF PASS), on the core's full resistive extraction with its tank and the buffers' load, at the slow process and 1.71 V. The lumped figures are the same bench's runs of the lumped extraction.

| Figure | Limit | -40 C | 85 C |
|---|---|---|---|
| swing at code 0, 0.9 V (V) | at least 0.8 | 1.579 | 1.439 |
| swing at code 15, 0.9 V (V) | at least 0.8 | 1.301 | 1.175 |
| start-up at code 15, 1.3 V (ns) | at most 30 | | 10.15 |
| lumped extraction's swing against the full one's, code 0 / code 15 (%) | within 10 | +6.8 / +8.3 | |

| Figure | Value |
|---|---|
| area (um2) | 20225 |
| extracted wiring capacitance, all nets (fF) | 1448 |

On the redrawn core (CI run at commit f90813d) the tank's resistance left code 15 without enough loop gain at the slow process: the oscillator kept 0.78 V at -40 C and did not start at 85 C. The wider pair of the final core (Loop gain) meets both rows with at least 46 % to spare. The lumped extraction reads the code 15 swing 8.3 % above the full one's, inside the 10 % that its row allows but nearer to it than the redrawn core's 7.6 %.

![vco_core layout](doc/vco_core_layout.png)

### Supply-current paths

signoff checks no current density, so the layout script records the places on the core's supply path (layout/current_paths.py) and `make current-paths` reads each one's width or cut count from the GDS. The current is 12 mA, the most that the core draws at the fast corner, or 6 mA where a half carries it. The ratings are the kit's average currents at 90 C from sky130_fd_sc_hd__nom.tlef: 2.8 mA/um on met1 and met2, 6.8 on met3 and met4, 10.17 on met5, and 0.29 mA a via1, 0.48 a via2 or via3 and 2.49 a via4. vdd arrives on a met4 plate over the header's source straps, the tail's heads are doubled on met3, and a met4 plate feeds cs to the pair's source risers.

| Path | Place | Layer | Width (um) or cuts | Rating (mA) | Current (mA) | Margin (%) | Status |
|---|---|---|---|---|---|---|---|
| core supply | pair, source straps to the source risers, tp row | via2 | 18 | 8.64 | 6.00 | +44 | ok |
| core supply | pair, source straps to the source risers, tn row | via2 | 18 | 8.64 | 6.00 | +44 | ok |
| core supply | pair, source risers to the cs plate | via3 | 171 | 82.08 | 12.00 | +584 | ok |
| core supply | pair, tp drain riser 0 to its met4 pad | via3 | 9 | 4.32 | 1.50 | +188 | ok |
| core supply | pair, tp drain riser 0 pad to the met5 plate | via4 | 2 | 4.98 | 1.50 | +232 | ok |
| core supply | pair, tp drain riser 0 above the rows | met3 | 0.700 | 4.76 | 1.50 | +217 | ok |
| core supply | pair, tp drain strap of the tp row to riser 0 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tp drain strap of the tn row to riser 0 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tn drain riser 1 to its met4 pad | via3 | 9 | 4.32 | 1.50 | +188 | ok |
| core supply | pair, tn drain riser 1 pad to the met5 plate | via4 | 2 | 4.98 | 1.50 | +232 | ok |
| core supply | pair, tn drain riser 1 above the rows | met3 | 0.700 | 4.76 | 1.50 | +217 | ok |
| core supply | pair, tn drain strap of the tp row to riser 1 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tn drain strap of the tn row to riser 1 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tn drain riser 2 to its met4 pad | via3 | 9 | 4.32 | 1.50 | +188 | ok |
| core supply | pair, tn drain riser 2 pad to the met5 plate | via4 | 2 | 4.98 | 1.50 | +232 | ok |
| core supply | pair, tn drain riser 2 above the rows | met3 | 0.700 | 4.76 | 1.50 | +217 | ok |
| core supply | pair, tn drain strap of the tp row to riser 2 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tn drain strap of the tn row to riser 2 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tp drain riser 3 to its met4 pad | via3 | 9 | 4.32 | 1.50 | +188 | ok |
| core supply | pair, tp drain riser 3 pad to the met5 plate | via4 | 2 | 4.98 | 1.50 | +232 | ok |
| core supply | pair, tp drain riser 3 above the rows | met3 | 0.700 | 4.76 | 1.50 | +217 | ok |
| core supply | pair, tp drain strap of the tp row to riser 3 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tp drain strap of the tn row to riser 3 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tp drain riser 4 to its met4 pad | via3 | 9 | 4.32 | 1.50 | +188 | ok |
| core supply | pair, tp drain riser 4 pad to the met5 plate | via4 | 2 | 4.98 | 1.50 | +232 | ok |
| core supply | pair, tp drain riser 4 above the rows | met3 | 0.700 | 4.76 | 1.50 | +217 | ok |
| core supply | pair, tp drain strap of the tp row to riser 4 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tp drain strap of the tn row to riser 4 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tn drain riser 5 to its met4 pad | via3 | 9 | 4.32 | 1.50 | +188 | ok |
| core supply | pair, tn drain riser 5 pad to the met5 plate | via4 | 2 | 4.98 | 1.50 | +232 | ok |
| core supply | pair, tn drain riser 5 above the rows | met3 | 0.700 | 4.76 | 1.50 | +217 | ok |
| core supply | pair, tn drain strap of the tp row to riser 5 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tn drain strap of the tn row to riser 5 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tn drain riser 6 to its met4 pad | via3 | 9 | 4.32 | 1.50 | +188 | ok |
| core supply | pair, tn drain riser 6 pad to the met5 plate | via4 | 2 | 4.98 | 1.50 | +232 | ok |
| core supply | pair, tn drain riser 6 above the rows | met3 | 0.700 | 4.76 | 1.50 | +217 | ok |
| core supply | pair, tn drain strap of the tp row to riser 6 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tn drain strap of the tn row to riser 6 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tp drain riser 7 to its met4 pad | via3 | 9 | 4.32 | 1.50 | +188 | ok |
| core supply | pair, tp drain riser 7 pad to the met5 plate | via4 | 2 | 4.98 | 1.50 | +232 | ok |
| core supply | pair, tp drain riser 7 above the rows | met3 | 0.700 | 4.76 | 1.50 | +217 | ok |
| core supply | pair, tp drain strap of the tp row to riser 7 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | pair, tp drain strap of the tn row to riser 7 | via2 | 2 | 0.96 | 0.75 | +28 | ok |
| core supply | cs plate between the pair and the tail | met4 | 14.600 | 99.28 | 12.00 | +727 | ok |
| core supply | tail cs head strap on met3, at the pair's end | met3 | 2.300 | 15.64 | 12.00 | +30 | ok |
| core supply | tail cs head strap to the cs plate | via3 | 1030 | 494.40 | 12.00 | +4020 | ok |
| core supply | tail cs head strap, met2 to met3 | via2 | 618 | 296.64 | 12.00 | +2372 | ok |
| core supply | tail hv head strap on met3, at the header's end | met3 | 2.900 | 19.72 | 12.00 | +64 | ok |
| core supply | tail hv head strap, met2 to met3 | via2 | 597 | 286.56 | 12.00 | +2288 | ok |
| core supply | tail leg 0, hv head | via1 | 68 | 19.72 | 1.00 | +1872 | ok |
| core supply | tail leg 0, cs head | via1 | 68 | 19.72 | 1.00 | +1872 | ok |
| core supply | tail leg 11, hv head | via1 | 68 | 19.72 | 1.00 | +1872 | ok |
| core supply | tail leg 11, cs head | via1 | 68 | 19.72 | 1.00 | +1872 | ok |
| core supply | vdd plate over the header, at its middle | met4 | 19.490 | 132.53 | 12.00 | +1004 | ok |
| core supply | header, vdd plate to the tp half's met3 | via3 | 384 | 184.32 | 6.00 | +2972 | ok |
| core supply | header, tp half's met3 to its source straps | via2 | 384 | 184.32 | 6.00 | +2972 | ok |
| core supply | header, tp half's drain straps to the hv block | via2 | 24 | 11.52 | 6.00 | +92 | ok |
| core supply | header, tp half's drain strap at the hv block | met2 | 3.400 | 9.52 | 6.00 | +59 | ok |
| core supply | header, vdd plate to the tn half's met3 | via3 | 384 | 184.32 | 6.00 | +2972 | ok |
| core supply | header, tn half's met3 to its source straps | via2 | 384 | 184.32 | 6.00 | +2972 | ok |
| core supply | header, tn half's drain straps to the hv block | via2 | 24 | 11.52 | 6.00 | +92 | ok |
| core supply | header, tn half's drain strap at the hv block | met2 | 3.400 | 9.52 | 6.00 | +59 | ok |
| core supply | tp plate between the pair and the exit | met5 | 10.450 | 106.28 | 6.00 | +1671 | ok |
| core supply | tn plate between the pair and the exit | met5 | 10.450 | 106.28 | 6.00 | +1671 | ok |
| core supply | tp exit on met5 | met5 | 4.000 | 40.68 | 6.00 | +578 | ok |
| core supply | tn exit on met5 | met5 | 4.000 | 40.68 | 6.00 | +578 | ok |

The table is the output of `make current-paths` on the layout of commit f3ca3d2 (2026-12-26): 66 of 66 places within their rating. The pair's eight instances a side each have a drain riser, so the current of a side's half shares four risers. The most core current that a testbench read is 9.6 mA (swing testbench at code 15, fast process with high R and C, 85 C, in the corner crossings).

## Pins

| Pin | Type | Domain | Function |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | gated supply of the core and the prescaler |
| vaon | supply | 1.71 to 1.89 V | always-on supply of the bank bias, the isolation gate and the logic |
| vss | ground | | common ground, inductor centre tap |
| vtune | analog in | 0.5 to 1.3 V | varactor source, drain and well (a higher vtune gives a lower frequency) |
| en | digital in | vaon | high runs, low sleeps |
| code0 to code3 | digital in | vaon | band code, code 15 switches every capacitor in and gives the lowest band |
| fdiv | digital out | vaon | tank frequency divided by 16, held low in sleep |
| tp, tn | analog | | tank nodes, to the inductor outside the drawn core |

The calibration logic (rtl/dibtank_cal.sv) runs on vaon.

| Port | Direction | Function |
|---|---|---|
| clk_ref | in | 25 MHz reference |
| rst_n | in | asynchronous reset, released synchronously, whose release starts a calibration |
| en | in | the macro's enable, which discards a search when low and restarts it when high again |
| fdiv | in | the macro's output |
| target[11:0] | in | expected count of fdiv rises in one 1.6 us window, f_target x 1.6 us / 16 (390 at 3.9 GHz) |
| code[3:0] | out | band code to the macro, held through sleep until rst_n (with out_of_band high, 0 for a target above the band and 15 for one below it) |
| hold | out | asks the PLL to hold vtune at 0.9 V from reset until done, and stays high when the calibration fails |
| done | out | the code is final |
| err | out | the calibration failed and done stays low, after a window that counted under half the target (dead fdiv, out_of_band low) or with out_of_band high |
| out_of_band | out | rises with err when code 0 cannot tune up to the target toward 0.5 V or code 15 cannot tune down to it toward 1.3 V |

A PLL that reads only done and err treats a target out of the band's reach as a failed calibration.

## Device stress

At the fast corner (ff, 1.89 V, 85 C) the stress testbench reads the peak device voltages below, over codes 0 and 15 at 0.5 and 1.3 V tuning and at a lock point (code 8 at 1.1 V), where the loop settles in ordinary use. The bank switch's, the varactor's and the pair's peaks over the band corners are above the kit's 1.95 V rating of the 1.8 V devices, and so are the switch's and the pair's source to gate and drain at the lock point. The specification fixes the switch bias at vaon and the tank's DC level at 0 V, so this stands as an open item.

| Device | Voltage | Peak over the band corners (V) | At the lock point (V) | Redrawn core before the loop gain: band corners / lock point (V) | Core as landed, capacitance only: band corners / lock point (V) |
|---|---|---|---|---|---|
| bank switch, off | gate to drain | 2.64 | 2.56 | 2.69 / 2.39 | 2.92 / 2.75 |
| varactor | gate oxide | 2.08 | 1.83 | 1.91 / 1.60 | 2.20 / 1.89 |
| pair | source to gate | 2.20 | 1.98 | 2.36 / 1.96 | 2.75 / 2.32 |
| pair | gate to drain | 1.99 | 1.72 | 1.83 / 1.17 | 2.41 / 1.87 |
| pair | source to drain | 2.21 | 1.98 | 2.36 / 1.96 | 2.76 / 2.32 |

These come from `signoff sim signoff/dibtank.toml stress --corner fast` with the core's lumped resistive extraction, recorded by `make stress` in doc/runs/stress.txt (run of 2026-12-26 at commit cd98231, the core with its loop gain raised). The switch's and the pair's peaks are at code 0 and 0.5 V, where the tank swings 1.99 V, and the varactor's at code 0 and 1.3 V (values of each case read from the same run's waveforms). The wider pair swings the tank further at the fast corner, which raised the switch's, the varactor's and the pair's gate-to-drain peaks; before the loop gain was raised, code 15 at 1.3 V did not start there, so its case added no peak. The last two columns are the records made on the redrawn core at commit f90813d and on the core as landed. The testbench has no row, so `signoff run` leaves it out.

## Sign-off

The project needs `signoff` (1.6), the sign-off command installed on this machine. signoff/dibtank.toml simulates every bench of the macro at the typical, slow and fast corners and holds each figure to the specification's limits. signoff/core.toml judges the drawn core alone with DRC, LVS, its full resistive extraction and rows of its own. Only a run whose last line reads SIGNOFF PASS is signed off. In the last CI run, on a clean clone of commit 8544f08, both configurations read SIGNOFF PASS: signoff/core.toml with 10 of 10 rows and its planted fault caught, and signoff/dibtank.toml with 47 of 47 rows and 3 of 3 planted faults caught. signoff/pending, which `make test` prints, holds the project's own open items that no check judges, each with its figure where it has one.

## Setup and use

The machine needs ngspice 45 with XSPICE and d_cosim, signoff, Magic, Netgen, KLayout with its Python module, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, the sky130A PDK under $PDK_ROOT and Python 3.11 with numpy. On a fresh machine:

```
.ci/run                                          # installs scipy, pytest and matplotlib, then runs make test
make sim CORNER=ss CODE=8 VTUNE=0.9              # frequency, swing and start-up time at the slow corner's -40 C
make cal FTARGET=3.9e9                           # start-up calibration on the model with the logic
```

| Target | What it does |
|---|---|
| `make sim` | whole circuit with the extracted core at one corner, code and tuning voltage (code 8 at 0.9 V unless given); prints frequency counted at fdiv, swing and start-up time |
| `make wake CORNER=ff` | sleep, then wake on a held code (code 15 at 1.3 V unless CODE and VTUNE are given) |
| `make cal FTARGET=3.9e9 [CORNER=tt]` | calibration on the fitted model of that corner with the logic; prints each trial's code and count, the done, err and out_of_band pins, the chosen code, the time to done and the tuning voltage that holds the target |
| `make model-fit` | fits the model at the three corners (whole macro, extracted core), writes model/fit and prints the parameters |
| `make held-code` | transistor runs at the supply and temperature ends of each corner, the search repeated for every target word and each code checked at the other end; writes doc/held_code.md (about 300 runs; 17.7 min on 8 cores with nothing else running, at commit f90813d) |
| `make logic`, `make flow` | the logic's testbench and reset test, and the stock OpenROAD flow with its timing at both Liberty corners |
| `make stress` | peak device voltages at the fast corner; writes doc/runs/stress.txt |
| `make bank-settling` | each bank bit turning off on a trial's code change, at the fast and slow corners and at the slow process, 1.71 V and 85 C; writes doc/runs/bank_settling.txt |
| `make tuning-gain` | every code at 0.5, 0.9 and 1.3 V at the three corners (144 whole-macro runs, four at once); writes doc/tuning_gain.md and doc/tuning_gain.json |
| `make vtune-load` | the vtune pin's large-signal capacitance at code 8, running and asleep, at the three corners; writes doc/runs/vtune_load.txt |
| `make layout`, `make layout-png` | draws the core into build/layout/vco_core.gds, and its picture into doc/ |
| `make extract` | the core's resistive extraction (signoff/core.toml) lumped on the tank's nets into build/extracted/vco_core_tank.spice, which the macro's testbenches simulate |
| `make current-paths` | checks the core's supply path against the kit's current ratings from the GDS; writes build/layout/current_paths.md |
| `make test` | the pytest tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make datasheet` | doc/datasheet.md and its plots from the last `make test` (which it runs first when there is none) |
| `make crossings` | each block's shortest testbench at the crossings of the supply and temperature ranges; writes doc/crossings.md |

TEMP, when not given, is the corner's own (27, -40 or 85 C), and `make sim` and `make wake` print on their first line which temperature they run and whether it was given. Each `make cal` run works in a folder of its own under build/cal, so two can run at once. Where build/venv exists (.ci/run makes it), the Makefile puts its bin first on the path, so that `make model-fit`, `make held-code` and the benches' scripts find its scipy. `make cal` refuses a target that is not a number or lies outside 3.0 to 5.0 GHz, and runs nothing. The logic is timed against the kit's stock slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty files, the nearest to vaon's 1.71 to 1.89 V. matplotlib is used only by `make datasheet`.

The CI run behind Results (`.ci/run` on a clean clone of commit 8544f08 with an empty HOME, 8 cores, nothing else running) took 24 min of wall time (`ci: wall time` line) and 148.4 CPU-minutes (user 147.1 plus sys 1.4 min of `time .ci/run`), under the 150 CPU-minutes that CI may take so that a machine with 2 cores can run it. Of the wall time, signoff/core.toml's rows took 6.5 min, most of it the core's full resistive extraction at codes 0 and 15 at each temperature end, the macro's rows 15.1 min and its planted faults 2.5 min. The run before it, at commit a4f490f, gave the same figures in 31 min and 188.5 CPU-minutes on the same machine, also with nothing else of ours running, and the runs at commits c34f864 and 5ad3d0e took 188.6 and 175.4 CPU-minutes. This change adds six start-up runs and one held row, and takes the code slip's planted fault from the model bench's 33 transistor runs to one chain run. No run here has timed each testbench on its own, so we cannot say why two runs of the same circuits differ by a fifth, and the budget stays an open item in signoff/pending until it holds from run to run.

## Corner crossings

`make crossings` was rerun on the core with weighted bit inverters and the isolation block that holds the prescaler's output in sleep, with the core's lumped resistive extraction, on 2026-12-26: its 88 runs by `make crossing-runs -j 7` from commit b74b3ad, while `make bank-settling` and `make vtune-load` shared the machine for part of the time (so no wall time is given), then crossings/table.py at commit e4742f4, whose changes since b74b3ad touch only documents and two testbenches outside the crossings' set. The start-up testbench also runs the settled-code rows there, and the table shows its first run, the start-up with the code step. Every run ended, and one figure misses:

- The lowest setting (code 15 at 1.3 V) reads 3.673 GHz at the slow process with low R and C (1.71 V, -40 C), over the 3.65 GHz that the coverage row holds at signoff's three corners, where it reads at most 3.50 GHz. The low MIM capacitance of that crossing and the smaller bank step that keeps the held code's room (doc/attempts/loop-gain-5) raise the band's bottom together; the 3.70 GHz target is still reached there, with 27 MHz to spare instead of the row's 50. It stands in signoff/pending.
- The start-up with the code step takes 4.9 to 9.0 ns, the longest at the slow process, 1.71 V and 85 C, where its envelope's growth time constant is 1.29 ns. On a settled code it takes 7.43 ns at the slow crossing and 9.76 ns at the slow process and 85 C, and 7.20 and 9.45 ns with a tenth of the charge. Before the bit inverters were weighted the start-up with the code step was the slower one, since the bank was still settling: 9.55 ns at the slow corner in the CI run at commit c34f864, against 7.42 ns on a settled code in a `signoff sim` run of the same circuits that was not kept. The wake after a 60 ns sleep takes 5.4 to 10.1 ns and its first fdiv rise comes 14.7 to 19.7 ns after en.
- The code 15 swing at 0.9 V is 1.26 to 1.69 V and the code 0 swing 1.54 to 1.86 V. The most core current that the swing testbench read is 9.6 mA (code 15, fast process with high R and C, 85 C).
- Code 8 at 0.9 V runs at 3.782 to 4.084 GHz, inside the 3.7 to 4.1 GHz that the band-centre row holds at the typical corner. The highest setting reads at least 4.292 GHz.
- vaon draws 6.3 to 10.0 uA running and at most 0.66 uA over the last 30 ns of the wake's sleep (fast process with high R and C, 85 C). Before the prescaler's output was held in sleep, the slow process at 85 C read 1.96 uA there (doc/failures.md).
- The blocks outside the core met their rows at every crossing: the headers' sleep current, the buffer's bias loop, the isolation after a 5 ns sleep, the prescaler alone at 3.0 and 4.9 GHz, and the chain's division by 16.

## Open items

Every unmet row and every open item stands in signoff/pending with its reason. The review's findings on the out-of-band target, the start-up charge, the bank's settling and the make targets' defaults are mended (design review, W2 to W4 and W6), and the datasheet has a section for the PLL integrator. What remains: the device voltages above the kit's rating (Device stress); the lowest setting at one crossing that signoff's corners do not reach (Corner crossings); the converter case that only `make crossings` holds; CI's CPU time, whose last run met its budget and the run before did not (Setup and use); the blocks other than the core, which are not drawn yet; the assembly with its abstract (W5, X2 and X3); and the quadrature mode (X4). Two finds in files that the project does not edit are listed there too: the plan's statement that no in-band target ends on code 0, and the kit junction model's behaviour with temperature. The five attempts at the loop gain, the three at the tank's loss, the three at the pushing row and the two at the held code's room are recorded in doc/attempts. The design failures met on the way are in doc/failures.md, and the findings of the reviews with the runs that cover them in doc/design_review.rst.

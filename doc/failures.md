# Design failures

Each note says what was seen, why, and what was changed. Every run is a schematic simulation except in the note on the extracted band, whose figures come from the extracted core. The figures in the notes on the core header, the pair, the prescaler chain and the isolation delay come from development runs of a block alone (the core with its tank, or one prescaler block with a sine drive) that are not kept in the project. The varactor note quotes the varactor_cv and chain benches.

## Core header dropped 66 mV

The first core header, 300 um of pfet_01v8_hvt, dropped 66 mV at only 4.9 mA (typical corner, core alone, code 0). The hvt device has about twice the on resistance we had assumed. It was doubled to 600 um in 5 um fingers, which dropped about 65 mV at the full 9.5 mA. At the fast corner the hvt model gives fingers of 4 to 6 um about twice the on resistance of fingers of 7 um or wider, so the header is now 640 um in 8 um fingers. The drop acts as part of the tail resistance, so the tail legs were sized with it in place.

## Pair too small for the tail current

With 40 um a side the pair needed 1.4 V of source-gate voltage, so the resistor tail only reached 7 mA, and at code 15 with 0.9 V tuning the swing fell to 0.77 V at the typical corner. The tank's parallel resistance at 3.5 GHz is only about 350 ohm differential, since the inductor's Q falls with frequency. We widened the pair to 80 um a side, which lowers the source node by 0.15 V and gives 9.5 mA and 1.55 V at the same point.

## Varactor tunes weakly between 0.5 and 0.9 V

The frequency plan expected the varactor's steep region toward 0.5 V. The varactor_cv bench (one varactor group, gate at 0 V, source, drain and well at vtune, typical corner) shows the opposite. It reads 22 fF at 0.5 V, 48 fF at 0.9 V and 75 fF at 1.3 V, so the capacitance is at its minimum near 0.5 V and rises where the channel inverts. With each tank side swinging about 0.9 V peak, the part of the cycle that the varactor spends in accumulation at low vtune cancels much of the change. In the chain bench at the typical corner (schematic), 0.9 to 0.5 V raises the frequency by 40 MHz at code 0, where a code step is 83 MHz, and by 64 MHz at code 8, where a step is 59 MHz. That is 0.49 and 1.09 code steps against the 1.3 of the budget.

The specification fixes the varactor's connection and the tank's DC level, so the core was not changed for this. The calibration logic will have to choose its code so that the loop tunes from 0.9 V toward 1.3 V, where the gain is. That rule is carried to the logic, which is not built yet.

## Prescaler chain

- The fully symmetric CML divider sat balanced at its operating point forever in simulation, and d2 never toggled. One master load resistor is 6% longer, so the divider can't rest balanced.
- res_high_po has a head resistance of about 220 ohm at 1p41 and 720 ohm at 0p35 on top of its 325 ohm a square. The first divider therefore ran 0.35 mA a latch with a gain near 1. It was resized with R = head + 325 (l + 0.25)/w.
- With nfet_01v8 the buffer output swung only 0.2 to 1.2 V at the slow corner, -40 C and 4.9 GHz with 0.35 V drive, because the bias point near 0.66 V leaves that nfet at threshold. The buffer now uses nfet_01v8_lvt and a wider first stage.
- The CML-to-CMOS converter stuck low at the slow corner and -40 C, since its mirror node sat at 0.4 V, below the inverter's trip point. The mirror was widened from 2 to 4 um and the pair from 1.5 to 2 um, and the tail resistor shortened.

## Isolation delay

- The first delay chain was 54 stages of dlygate4sd3_1, each gated by an and2_0, for about 18 ns at every corner. It held three times as many transistors as the rest of the macro, and a 110 ns transient of the whole circuit took 7 minutes. Each stage now carries a 140 fF MIM on its and2 output, so 12 stages give the delay.
- The first sleep-current testbench of the headers loaded the prescaler header with 20 pF and 330 ohm. Its 6.6 ns decay coupled through the header's gate-drain capacitance and read as 93 nA of sleep current. The load was cut to 2 pF and the average taken after it has settled.

## Pushing read half its value

The first pushing testbench altered the supply to 1.75 V, ran, altered it to 1.85 V and then called reset before the second run. reset restores the netlist's source values, so the second run sat at 1.8 V, and dividing the frequency change by 0.1 V gave 80.9 MHz/V, half the true figure. The supply is now altered after reset, and the post script divides by the supply step read from each run's own v(vdd), so a step that was not applied can't pass unseen. The pushing testbench at the typical corner now reads 161.3 MHz/V, above the stretch limit of 150 MHz/V.

## Pushing above its stretch limit

With the pair at 80 um a side and eight tail legs the pushing testbench read 163 MHz/V at the typical corner, against 150 MHz/V. A larger swing was not the cause, since six legs cut the swing by a sixth and the pushing by only 12%. A scan of the pair's width showed its nonlinear gate and drain capacitance behind most of it (210 MHz/V at 120 um a side, 111 MHz/V at 60 um, tail unchanged). The 60 um pair alone could not steer the full tail current at the slow corner and 85 C, where the swing at code 15 fell to 0.70 V. The pair is now 60 um a side with twelve tail legs, which reads 122.6 MHz/V with 0.97 V of swing there. The three attempts are recorded in doc/attempts, with every figure and its run.

## fdiv released 45 ns after a wake

The release chain of twelve en-gated delay stages, each loaded by a MIM, spread almost threefold over the corners. In the wake testbench it released 45.3 ns after en at the slow corner and 16.3 ns at the fast corner, so fdiv reached the PLL at 47.8 ns although the tank had settled at 9.2 ns. Counting the prescaler's own edges alone was tried next and released far too early, since d16 toggles near 1 GHz for about 4.4 ns after a wake at the fast corner while the TSPC stages run on a half-driven clock. The release now waits for an RC timer of res_high_po and a MIM on vaon (8.0 ns at the fast corner, 12.5 ns at the slow corner), and then for two falls of d16, counted by two kit flops that en clears. The first fdiv edge came 15.5 to 22.2 ns after en at the three corners, and at most 23.6 ns at the crossings (schematic runs of the wake and wake_short testbenches).

## Converter stuck at 4.9 GHz with low R and C

At the slow process with low R and C the prescaler testbench at 4.9 GHz gave no fdiv edge. The CML divider divided, but the converter's 4 um pfet mirror left its amplifier node near 0.4 V, below the inverter's trip point, so d2 stuck low. The mirror was widened to 8 um, and the node now swings 0.30 to 1.28 V there (schematic).

## Extracted band 9% low

The first extraction of the drawn core put code 0 at 0.9 V at 4.04 GHz against 4.46 GHz on the schematic (typical corner, core_swing testbench of signoff/core.toml with the earlier pair and tail, frequency read from its waveforms by dibtank.measure), so the highest setting would have missed its 4.15 GHz row. The tank nets carry about 175 fF a side of wiring, against the 40 fF that the schematic had estimated, and each off bank unit's bottom-plate nets add a few fF that grow its series capacitance. Laying the tank bus over the bank's top plates and keeping the bottom plates to a narrow tab gained about 1%. The fixed differential capacitor was then cut from 9.5 to 7.0 um a side, which puts the highest setting at 4.38 GHz (slow corner) and the lowest at 3.47 GHz (fast corner) on the extracted core (span testbenches, `signoff run signoff/dibtank.toml`).

## Fit runs started on a ringing tank

The first model fit runs used the shared testbench fragment as it was, in which the code steps in at 0.1 ns while the tank already runs from its operating point. The step rang the tank at about 4.4 GHz with 2 V of swing, the swing fell to 0.75 V by 12 ns and grew again, and the frequency at code 8 was still 0.03% from its final value after 25 ns (slow corner, extracted core, a development run in build/ that is not kept). The fragment now takes a parameter, code_at_start, which the fit runs set so that the code is applied from the operating point. From a 50 mV kick the swing is then full by 4 ns and the frequency between 12 and 22 ns lies within 0.02% of its value at 30 ns. The other testbenches still step the code at 0.1 ns, since several of them rely on that step to start the tank.

## Guard from the plan's drift rule

The plan set the calibration guard at g = 1 + D/10 MHz counts for a drift D each way, so that a held code never needs the varactor from 0.9 V toward 0.5 V. The model fits at the supply and temperature ends (make held-code) put D near 107 MHz at code 8 and the slow corner, from -40 C and 1.71 V to 85 C and 1.89 V, so g would be 12. A code calibrated hot then needs one step, g counts and D toward 1.3 V at the cold end, where the varactor gives about 210 MHz. A Python estimate of the search on the same fits (a development script that is not kept) lost that case by 68 MHz already at g = 11. The hot end has 39 to 174 fF of varactor room from 0.9 toward 0.5 V over the corners and supplies, so a cold-to-hot drift can be followed downward instead. The guard is now chosen by the held-code run with the logic co-simulated: 3 counts left 2.8 MHz in the worst case, 4 counts 6.7 MHz and 5 counts -1.3 MHz, so the logic uses 4.

## Co-simulation of eleven copies of the logic

Each copy of the logic first had its own d_cosim instance. The second instance stopped with "This VVP simulation has already run and can not be reused", since libvvp runs one simulation a process, and a second copy of the library aborted ngspice. A 132-bit target port turned one copy's code into x, because the Icarus shim carries at most 32 bits a port, and that run crawled for over 10 minutes. All copies now share one d_cosim instance, the codes leave as one bit a copy on four ports, and the targets are a parameter of the wrapper.

## Sleep flop read straight by the search

The flop that en low sets asynchronously was first read directly by the compare, which updates the state, code, hold, done and err flops together. A sleep landing on that clock edge could have split them, for example restarting the search with hold already released. The flow's timing review found it, since no constraint can cover an asynchronous set read by several flops. The flop is now read through two clk_ref flops. A sleep inside a window still reaches the compare, which comes two cycles after the window closes, and the logic testbench's three sleep cases pass.

## Held code lost on transistors

The guard of 4 counts had been chosen on the model, fitted at the ends of the supply and temperature range, which left 6.7 MHz of room in the worst case. Repeated on the extracted macro's transistors, the same search left none. At the slow process, target word 401 calibrated at 85 C and 1.89 V ends on code 2 when code 3 reads 404 counts, and at -40 C and 1.71 V code 2 then tunes down only to 4010.0 MHz at 1.3 V (held_point testbench). The model's error at the codes it is not fitted on, up to 0.674 % at the slow corner, is several times that room, so the model could not choose the guard. The room of both directions together, about 20 MHz at the slow process, is set by the design and not by the guard: the varactor's ranges toward 0.5 V and 1.3 V, less twice the drift and one bank step. The varactor now has 15 instances a side instead of 12, the fixed capacitor is 2 um wide instead of 7 um to keep the band in place, and the guard is 5 counts. `make held-code` now checks every target word on transistors, and the two attempts are recorded in doc/attempts.

## Fourth varactor row beyond the latch-up distance

With fifteen varactor instances a side in rows of four, Magic's LU.3 rule flagged the middle of the first row, which the fourth row had moved more than 15 um from the well ring (`signoff run signoff/core.toml --only drc`). A well tap now runs along the axis between the two halves, under their vtune strips.


## The capacitance-only extraction hid the tank's loss

Every extracted-core figure up to the held-code build came from a capacitance-only extraction, which leaves out the wiring and gate resistance in series with each branch of the tank. On the landed core's resistive extraction (parasitics = "rc"), read as a resistor network by dibtank.netlist, tp reached its 120 varactor gates through 2.7 ohm, the pair's gates through 56 ohm and the bank's top plates through 0.37 ohm, and the two sides' varactor sources and drains were 2.4 ohm apart through vtune. The coil itself has 2.45 ohm. The code 15 swing at the slow process, 1.71 V and 85 C went from 1.016 V to nothing. Each varactor finger was 2.5 um of poly contacted at one end, the pair's fingers 3.75 um, and the rows reached a 1.6 um met4 band through a few risers.

With the resistance in the macro's testbenches the oscillator does not start at code 15 and 1.3 V even at the typical corner: the landed core, extracted with resistance and lumped as the macro's testbenches now take it, reads a final envelope near zero in the start-up testbench (`signoff sim signoff/dibtank.toml startup --corner typical`, 2026-12-26), and so does the redrawn core. The varactors and the pair were redrawn (doc/attempts/tank-loss-1 to -3), the core's own configuration now extracts it with resistance, and the macro's testbenches take that extraction with the tank's nets lumped. Note that Magic lumps a gate finger's poly and a diffusion column's contacts into resistors that read higher than the distributed values, so the figures above are Magic's, which is what the sign-off simulates.

## Interdigitated varactor rows coupled tp to tn

The first redraw put tp and tn gates side by side in shared diffusion rows, so that the differential current crosses no vtune metal, with a gate line of each net in every channel and a met4 comb of alternating tp and tn columns. Its branch resistance was the lowest we drew (0.77 ohm a side and 0.11 ohm across vtune), but the gate lines 0.14 um apart, the comb and the met5 plates over the other net's columns put 302 fF between tp and tn against 16.5 fF before. Code 15 at 0.9 V then ran at 2.98 GHz instead of about 3.3 GHz at the slow process and 85 C, and its swing was 0.043 V even on the capacitance-only extraction. Each side's rows now sit on their own side of the axis.

## The bank's switches carry Magic's contact resistance

On the resistive extraction each bank unit reaches its switch through about 8 ohm on the tp side and 11 ohm on the tn side, nearly all of it in the switch's diffusion contacts (about 24 ohm a source or drain column), in series with the switch's own on resistance. Wider tabs from the MIM's bottom plate to the switch took off only 0.6 ohm. This loss is largest at code 15, where every switch is on, and it stays until the switch is redrawn with the loop gain.

## A start-up that never started read 17 ns

With the tank's resistance in the macro's testbenches, code 15 at 1.3 V at the slow corner (-40 C) stays at the 1 mV of its start-up kick, and its envelope was about 2 mV for the whole record. The start-up testbench still read 17.1 ns, because the time to settle within 10 % of the final swing is short when the final swing is the kick's remnant. The start-up and wake posts now refuse a final swing under 0.1 V, a tenth of a running tank's, so such a run reads as missed. The wake post also gives each of its figures on its own, so that the isolation's level in sleep is still judged when the tank fails to restart.

## make held-code stopped at its first point once the held rows existed

The held rows, added with the held-code record at commit 7b77c72, judge the held_point testbench's figure. `signoff sim` judges them at every point that the held-code run simulates, where the code and the supply and temperature end are not the rows' own, so it exits 1 whenever one of them misses. model/held_code.py took that exit for a failed run and stopped at its first point. It was found when the run was repeated on the redrawn core. The run now takes exit 1 as the rows' verdict and judges the point by its own figure: a point stops the run when signoff prints no frequency for it or exits with any other status.

## make stress probed nodes that the lumped extraction renames

The stress testbench probed bit 0's bank plates by their names in the capacitance-only extraction (dp0_0 and dn0_0). The lumped resistive extraction gives each kind of device terminal on such a net its own node, so ngspice found none of the vectors to write and `make stress` failed. The testbench now probes the bit 0 switch's own terminal nodes on both plates.

## The wake missed 30 ns at the hot end of the slow process

A review ran the landed macro at the slow process, 1.71 V and 85 C, which is inside the specification's range but not one of signoff's three corners (its slow corner is cold). There, on the capacitance-only extraction, the wake after a 60 ns sleep reached 10 % of its final swing at 34.4 ns and its first fdiv rise came at 35.2 ns, against 30 ns, and the start-up took 28.9 ns (design review, Y1). The envelope grew cleanly, with a time constant near 4.3 ns, so the cause was the oscillator's small-signal margin at code 15 and 1.3 V, where the tank's capacitance is largest and its loss conductance highest: the pair's transconductance was only about 1.2 times the tank's loss. The pair ran at 0.65 V of overdrive there, so more tail current bought little (doc/attempts/loop-gain-1). `make crossings` had read 25.1 ns for the start-up at that point before the varactor grew, and its set of testbenches never held the wake. With the tank's resistance extracted, the oscillator did not start there at all.

The pair is now twice as wide on a longer tail at a little less typical current, a smaller bank unit and less varactor keep the band centred, and a guard of 4 counts keeps the held code's room, which the stronger pair's larger swing had taken (doc/attempts/loop-gain-2 to -5). The start-up, the wake and its first fdiv rise at the slow process, 1.71 V and 85 C are project rows, with the envelope's growth time constant held to at most 2 ns there, and margin rows hold the wake with the coil's resistance 25 % higher. The crossings run the wake testbench.

## The stronger pair took the held code's room

The first form of the core with its loop gain raised (doc/attempts/loop-gain-4) met every row at the hot end of the slow process, but `make held-code` on it found 4 of 41 target words that the held code no longer held at the slow process, calibrated at 85 C and 1.89 V and checked at -40 C and 1.71 V (least room -1.8 MHz, run at commit f3ca3d2). At code 2 the range toward 1.3 V at the cold end was 277 MHz against a drift of 183 MHz between the two ends. We take the cause to be the wider pair's larger swing over more of the varactor's curve, with less varactor as well; no run has separated the two. The held rows in CI did not see it, since they still sat at the redrawn core's least-room points. A smaller bank step, a tail a little longer and a guard of 4 counts gave the room back (doc/attempts/loop-gain-5), and the held rows moved to the new run's least-room points.

## The noise testbench judged code 0's tank

The noise testbench's small-signal analyses are linearised at the operating point, where the stimulus held the code at 0 until its step at 0.1 ns. So the loaded Q (7.57) and the noise factor of the phase-noise estimate were code 0's, though the deck names code 8 (found while benching the bank's settling). The deck now sets the code from the operating point on. At the typical corner the estimate reads -120.75 dBc/Hz with a loaded Q of 7.28 (`signoff sim signoff/dibtank.toml noise --corner typical`, 2026-12-26, the core's lumped resistive extraction), against -112 dBc/Hz.

## One small inverter recharged a whole bit's drains

Each bank bit had one inverter (pfet 1 um, nfet 0.5 um) on vaon to bias its switches' drains through the bias resistors, sized for bit 0's two drains. When a calibration trial turns bit 3 off, its sixteen drains start near 0 V with the tank swinging on them through the MIM, and at the slow corner they stayed more than 0.3 V below vss, where the junctions start to conduct into the substrate, until 4.0 ns after the step, while the inverter's output took 23.5 ns to reach 90 % of vaon (`make bank-settling`, 2026-12-26, core's lumped resistive extraction). The start-up testbench, which steps the code in just before en, timed this settling as part of the start-up. Bit k now has 2^k copies of the inverter, so bit 3's drains come back within 1.49 ns, and start-up rows on a settled code stand beside the one with the code step.

## The prescaler's output floated into the always-on flops in sleep

Once en falls, the header opens and the prescaler's supply decays, so its output, which clocks the isolation block's two flops and feeds its output gate on vaon, drifted to mid-rail and drew vaon current through both halves of those gates. Over the last 30 ns of the wake testbench's 60 ns sleep vaon read 1.96 uA at the slow process, 1.71 V and 85 C (`make crossings`, 2026-12-26, commit a5068b6), against the vaon_asleep row's 2 uA. A least-width nfet on en_b now holds the prescaler's output low while en is low, and the same run reads 0.016 uA. What remains at the fast process and 85 C (0.35 uA on code 8 and 0.66 uA on code 15) scales with the width of the weighted bit inverters' pfets that are off, about 44 nA per um, so we take it to be their leakage.

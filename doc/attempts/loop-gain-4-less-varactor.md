# Loop gain, attempt 4: attempt 3 with less varactor

## Change

Attempt 3, with each side's varactor 15 instances of 17.5 um (14 fingers of 1.25 by 0.5 um, 131 um2) instead of 20 um (16 fingers, 150 um2), drawn in five rows of 42 fingers a side instead of six of 40. The varactor's minimum capacitance is most of what the band's top carries beside the pair, and its channel at 1.3 V is one of the tank's losses at code 15. The bank's met4 and met5 bus keeps the width that it had over the 5.3 um units (4.91 um), so that the smaller units do not add series resistance to the bank.

## Runs

As attempt 3: `make layout extract`, `signoff run signoff/core.toml --only drc,lvs` (both pass), `make current-paths` (66 of 66 within their rating), the small-signal AC run of attempt 1, and one `signoff sim` run a testbench and corner on the lumped extraction: tank_loss (signoff/core.toml), chain, span_high and span_low at the typical corner, swing at the slow corner, startup and wake at the slow corner with temp = 85. The runs of chain, span, swing, startup and wake were made before the bus kept its width, whose change moved the bank's branch from 0.250 to 0.231 ohm a side; the CI run of the final commit (README, Results) gives every row on the final core.

## Figures

| Figure | Attempt 3 | Attempt 4 |
|---|---|---|
| tau from the AC run, slow process, 85 C, coil and route 2.55 / 3.16 ohm (ns) | 1.45 / 2.61 | 1.22 / 1.94 |
| tank pin to the varactor gates / the bank's top plates, a side (ohm) | 1.01 / 0.250 | 1.139 / 0.231 |
| start-up, slow process, 1.71 V, 85 C (ns), and its growth time constant (ns) | 12.1, 1.06 | 11.8, 0.81 |
| wake after 60 ns of sleep and its first fdiv rise, same point (ns) | 12.8, 22.4 | 10.9, 19.3 |
| the same with the coil's resistance 25 % higher (ns) | 21.9, 27.1 | 16.5, 24.7 |
| code 15 swing at 0.9 V, slow corner, -40 / 85 C (V) | 1.337 / 1.194 | 1.389 / 1.245 |
| code 8 at 0.9 V, typical (GHz), row 3.7 to 4.1 | 3.751 | 3.859 |
| code 0 at 0.5 V, typical (GHz), row at least 4.15 | 4.176 | 4.297 |
| code 15 at 1.3 V, typical (GHz), row at most 3.65 | not run | 3.431 |

## Result

Kept for the band and the loop gain, but not on its own. The band is centred again (code 8 at 3.859 GHz against 3.800 on the redrawn core), and the wake with the coil a quarter more resistive comes within 30 ns with its first fdiv rise 5.3 ns inside the limit. But `make held-code` on this core (commit f3ca3d2, 2026-12-26) found 4 of 41 target words at the slow process that the held code no longer holds: calibrated at 85 C and 1.89 V, checked at -40 C and 1.71 V, the least room down was -1.8 MHz (word 392 on code 2), and 1.5 MHz at the typical process, against 45.6 MHz on the redrawn core. Its points give the cause at code 2 at the slow process: the drift between the two ends is 183 MHz at 0.9 V, the range toward 1.3 V at the cold end 277 MHz and the step to code 3 at the hot end 47 MHz. The stronger pair's larger swing compresses the varactor's range, and less varactor shortens it further. Attempt 5 gives the room back.

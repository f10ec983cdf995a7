# Loop gain, attempt 3: the pair twice as wide, the tail longer, a smaller bank unit

## Change

Drawn and extracted. The pair has eight instances of 15 um a side instead of four (two ABBA groups in each row, one drain riser over each instance), the tail's twelve legs are 11.5 um long instead of 6, so that the typical current stays that of the redrawn core, and the bank's unit MIM is 4.5 um square instead of 5.3 um, so that code 8 at 0.9 V gives back the pair's added capacitance. The varactors are those of the redrawn core (15 instances of 20 um a side).

## Runs

`make layout extract`, `signoff run signoff/core.toml --only drc,lvs` (both pass) and `make current-paths` (66 of 66 places within their rating). The core's operating-point current from a DC run of the core and its tank alone at code 5 and 0.9 V. The small-signal AC run of attempt 1 on the core's lumped extraction. Then `signoff sim signoff/dibtank.toml BENCH --samples 0 -j 1` on the lumped extraction, each at one corner: startup at each corner and at the slow corner with temp = 85, wake at the slow corner with temp = 85 (with the coil's resistance as drawn and a quarter higher), swing at the slow corner, chain, span_high and power at the typical corner. The transient runs had the route's allowance in the tank (0.1 ohm a side between each tank pin and the coil, as every testbench now has); the AC runs had not.

## Figures

| Figure | Redrawn core | Attempt 3 |
|---|---|---|
| core's current at its operating point, typical / fast (mA) | 9.07 / 12.17 | 8.97 / 12.32 |
| tau from the AC run, slow process, 85 C, coil 2.45 / 3.06 ohm (ns) | no start / no start | 1.35 / 2.31 |
| start-up, slow process, 1.71 V, 85 C (ns) | does not start | 12.1 |
| growth time constant of that start-up (ns), row at most 2 | none | 1.06 |
| wake after 60 ns of sleep and its first fdiv rise, same point (ns) | does not restart | 12.8, 22.4 |
| the same with the coil's resistance 25 % higher (ns) | not run | 21.9, 27.1 |
| code 15 swing at 0.9 V, coil 25 % higher, same point (V) | not run | 0.981 |
| code 15 swing at 0.9 V, slow corner, -40 / 85 C (V) | 0.841 / 0.001 | 1.337 / 1.194 |
| code 8 at 0.9 V, typical (GHz), row 3.7 to 4.1 | 3.800 | 3.751 |
| code 0 at 0.5 V, typical (GHz), row at least 4.15 | 4.459 | 4.176 |
| active power near 3.9 GHz, typical (mW), row at most 30 | 20.6 | 20.8 |

## Result

Rejected for the band. Every row at the hot end of the slow process is met, but code 8 fell (we take the cause to be the stronger pair's larger swing over the varactor's curve, not checked on its own) to 3.751 GHz, 51 MHz over its lower limit, and code 0 at 0.5 V to 4.176 GHz, 26 MHz over its limit, too little for the crossings and mismatch. Attempt 4 gives the band its centre back with less varactor.

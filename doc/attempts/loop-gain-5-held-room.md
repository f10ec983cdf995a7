# Loop gain, attempt 5: room for the held code

## Change

Attempt 4, with the bank's unit MIM 4.2 um square instead of 4.5 um (a smaller step between codes), the tail's legs 13 um long instead of 11.5 um (about 6 % less current, for a smaller swing that leaves the varactor more of its range), and the logic's guard at 4 counts instead of 5 (rtl/dibtank_cal.sv), which moves one count of room from up to down.

## Runs

First a screen at the slow process: `signoff sim signoff/dibtank.toml held_point --corner slow` at codes 2, 3 and 5, at -40 C and 1.71 V and at 85 C and 1.89 V, on three drawn and extracted variants of attempt 4, made on 2026-12-26 from commit f3ca3d2. From these, at code 2, the room down before the guard is the range toward 1.3 V at the cold end less the drift at 0.9 V and the step to code 3 at the hot end; at code 5 the room up before the guard is the range toward 0.5 V at the hot end less the drift. Then the whole held-code run (`make held-code`) on the chosen variant, and `make held-code`'s report with a guard of 4 on attempt 4's own runs.

## Figures

| Figure, slow process (MHz) | Attempt 4 | MIM 4.2 um | MIM 4.2 um, tail 13 um | MIM 4.0 um, tail 13 um |
|---|---|---|---|---|
| code 2: range toward 1.3 V, cold | 276.5 | 280.0 | 295.3 | 296.0 |
| code 2: drift at 0.9 V | 183.1 | 185.4 | 194.6 | 195.4 |
| code 2: step to code 3, hot | 47.4 | 41.3 | 41.4 | 37.4 |
| code 2: room down before the guard | 46.0 | 53.3 | 59.3 | 63.2 |
| code 5: range toward 0.5 V, hot, less the drift | -16.4 | -19.3 | -14.5 | -16.7 |

The guard takes its counts from the room down and gives all but one back to the room up. On attempt 4's own runs a guard of 4 gave 8.2 MHz down and 15.6 MHz up at the slow process, and 11.5 and 17.2 MHz at the typical one, against -1.8 and 25.6, and 1.5 and 26.9 MHz with a guard of 5.

`make held-code` on the chosen variant (MIM 4.2 um, tail 13 um, guard 4), at commit cd98231 (doc/held_code.md):

| Least room on transistors (MHz) | Attempt 4, guard 5 | Attempt 5, guard 4 |
|---|---|---|
| slow: calibrated at 85 C and 1.89 V, checked at -40 C and 1.71 V, down | -1.8 (4 of 41 words not held) | 18.7 |
| slow: calibrated at -40 C and 1.71 V, checked at 85 C and 1.89 V, up | 25.6 | 17.9 |
| slow: calibrated at 85 C and 1.71 V, checked at -40 C and 1.89 V, down | 13.9 | 31.3 |
| typical, down / up, least of the two pairs of ends | 1.5 / 26.9 | 22.7 / 20.5 |
| fast, down / up, least of the two pairs of ends | 14.1 / 43.9 | 31.9 / 39.2 |

One `signoff sim` run each on the chosen variant: startup at the slow corner with temp = 85 read 10.65 ns with a growth time constant of 0.86 ns; the wake there read 10.5 ns and its first fdiv rise 23.1 ns, and 15.4 and 19.7 ns with the coil's resistance 25 % higher; code 8 at 0.9 V read 3.921 GHz and code 0 at 0.5 V 4.330 GHz at the typical corner.

## Result

Kept. Every word is held at every corner with at least 17.9 MHz of room each way, under two counts but over the one count that the held rows ask for, and the rows at the hot end of the slow process keep their margin. The held rows move to this run's least-room points. The smaller step raises the band's bottom: `make crossings` on this core (commit cd98231) reads the lowest setting at 3.672 GHz at the slow process with low R and C and -40 C, over the coverage row's 3.65 GHz, which stands in signoff/pending.

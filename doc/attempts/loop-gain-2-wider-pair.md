# Loop gain, attempt 2: a wider pair with a longer tail

## Change

The redrawn core of commit 68c10ec with the pair's fingers wider, and the tail legs longer to give back part of the current that the wider pair draws through the same tail. The changes were made in a copy of the core's lumped resistive extraction (each pair finger's width, areas and perimeters scaled, each tail leg's length scaled), not drawn.

## Runs

The small-signal AC run of attempt 1 at code 15 and 1.3 V tuning, slow process, 1.71 V and 85 C, with the coil's series resistance at 2.45 ohm and at 3.06 ohm (a quarter more), and the same run at the typical corner for the frequency at codes 0 (0.5 V), 8 (0.9 V) and 15 (1.3 V), where the imaginary part of the admittance crosses zero. That small-signal frequency is the tank's at the operating point, not the running tank's, so it serves here only for the change from one trial to the next.

## Figures

| Figure | Redrawn core | Pair 1.5 times, tail 1.25 times | Pair twice, tail as drawn | Pair twice, tail 1.5 times |
|---|---|---|---|---|
| tau at the slow process, 85 C, coil 2.45 ohm (ns), row at most 2 | no start | 4.54 | 1.52 | 1.96 |
| tau with the coil at 3.06 ohm (ns) | no start | no start | 2.82 | 4.92 |
| macro's supply current, typical, code 8 at 0.9 V (mA) | 10.42 | 11.17 | 13.15 | 11.28 |
| small-signal frequency at code 0, 0.5 V, typical (GHz) | 5.041 | 4.874 | 4.719 | 4.725 |
| small-signal frequency at code 8, 0.9 V, typical (GHz) | 3.754 | 3.684 | 3.617 | 3.617 |

## Result

Rejected as it stands. The wider pair is the lever that works: at the same current its overdrive falls, and twice the width gives the oscillator a growth time constant under 2 ns. But its capacitance moves code 8 at 0.9 V about 3.6 % lower, which would take the band-centre row (3.7 to 4.1 GHz, 3.800 GHz on the redrawn core) under its limit, and code 0 about 6 % lower. The bank's unit gives that capacitance back at code 8 in attempt 3.

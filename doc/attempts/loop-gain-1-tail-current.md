# Loop gain, attempt 1: more tail current

## Change

The redrawn core of "The tank's resistance drawn down and extracted" (commit 68c10ec), with its twelve tail legs a fifth shorter, so that the tail resistance falls by a fifth and the core draws more current. The change was made in a copy of the core's lumped resistive extraction (build/extracted/vco_core_tank.spice), not drawn.

## Runs

A small-signal AC run of the whole macro's netlist at its operating point with en high, code 15 and 1.3 V tuning, at the slow process, 1.71 V and 85 C: a 1 A differential AC current into tp and out of tn from 2.5 to 5.5 GHz, the admittance Y = 1 / (v(tp) - v(tn)) read at the frequency where its imaginary part crosses zero. There G = Re(Y) is the tank's net conductance and C = (dIm Y / d omega) / 2 its differential capacitance, and the envelope grows as exp(t / tau) with tau = -2C / G, so a positive G means that the oscillator does not start. The typical current is the operating point's supply current of the macro at code 8 and 0.9 V. The deck and the script that read it were written for these trials outside the repository and are not kept; the start-up and wake figures that the rows judge come from the transient testbenches (attempts 3 and 4).

## Figures

| Figure | Redrawn core | Attempt 1 |
|---|---|---|
| net differential conductance at code 15, 1.3 V, slow process, 1.71 V, 85 C (mS) | +0.654 (no start) | +0.575 (no start) |
| the same, with the coil's series resistance at 3.06 ohm (tau, ns) | decays, -1.76 | decays, -1.86 |
| macro's supply current at the operating point, typical, code 8 at 0.9 V (mA) | 10.42 | 11.03 |

The same runs read the pair's operating point on the redrawn core: each finger of 3.75 um carried 0.229 mA at 1.276 V from source to gate against a threshold of 0.625 V, a transconductance of 0.62 mS and an output conductance of 0.068 mS. The pair's overdrive is 0.65 V, so its transconductance grows only with the square root of its current or less.

## Result

Rejected. A fifth more current bought 0.08 mS of the 1.9 mS that the growth time constant of 2 ns needs, and the oscillator still does not start. A start-up boost, which adds tail current only while the tank grows, was not tried for the same reason, and because the margin row on the code 15 swing needs the gain in the steady state too.

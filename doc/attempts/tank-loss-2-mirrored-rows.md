# Tank loss, attempt 2: each side's varactor rows on its own side of the axis

## Change

The 1.25 um fingers were kept, but each side's 240 fingers now sit in six rows of 40 on its own side of a well tap on the axis, as in the landed core. Every channel between rows holds one gate line, which the fingers of both neighbouring rows reach, so each gate is contacted at both ends. A met4 plate over each side ties its lines through via stacks every 2.4 um, vtune's met3 buses cross between the stacks from one side's rows to the other's, and the tank runs on met5 plates over each half. The pair and the fixed capacitor were as in attempt 1 and the landed core.

## Runs

The resistive and capacitance-only extractions read as in attempt 1 (`python -m dibtank.netlist branches`). Core swing runs at codes 0 and 15 and 0.9 V and the core's start-up at code 15 and 1.3 V, slow process and 1.71 V, through `signoff sim signoff/core.toml` on the full resistive extraction, one code a run. A variant with 2.5 um fingers (nf = 8, three rows a side) was extracted only.

## Figures

| Figure | Landed core | Attempt 2 | 2.5 um fingers |
|---|---|---|---|
| tp to its varactor gates (ohm) | 2.73 | 1.01 | 1.99 |
| vtune, tp side to tn side (ohm) | 2.39 | 1.83 | 1.57 |
| tp to the pair's gates (ohm) | 55.7 | 27.7 | |
| tp to the bank's top plates (ohm) | 0.37 | 0.20 | |
| capacitance from tp to vtune (fF) | 68.8 | 129.8 | 94.8 |
| capacitance from tp to tn (fF) | 16.5 | 28.7 | 28.6 |

| Resistive extraction, slow process, 1.71 V | -40 C | 85 C |
|---|---|---|
| swing at code 0, 0.9 V (V) | 1.523 | 1.331 |
| swing at code 15, 0.9 V (V), limit at least 0.8 | 0.723 | 0.0002, no oscillation |
| start-up at code 15, 1.3 V | | no oscillation by 45 ns |

On the capacitance-only extraction code 15 at 85 C swings 0.911 V at 3.27 GHz.

## Result

Kept as the base of attempt 3. Code 15 still misses the swing row at both temperature ends on the resistive extraction. The bank's switches, whose diffusion contacts add about 8 and 11 ohm a unit in Magic's extraction, became the largest loss after the coil at code 15.

# Pushing, attempt 1: six tail legs

## Change

The tail went from eight res_high_po_5p73 legs to six, with the pair at 80 um a side. We expected a smaller swing to lower the pushing, since the tank's frequency moves with its swing through the varactor and the pair's nonlinear capacitance, and a higher tail resistance lets the supply move the current less.

## Runs

Every figure is from the schematic, with the core's own wire loads removed ahead of its layout (commit 2424ede with TAIL_LEGS changed in cells/vco_core.py). The baseline is the same commit unchanged.

- `signoff sim signoff/dibtank.toml pushing noise swing`
- `signoff sim signoff/dibtank.toml span_low --corner slow,fast --at code=8 --at vtune_v=0.5,0.9,1.3 --at temp=-40,85`
- `signoff sim signoff/dibtank.toml span_low span_high --samples 0`

A scan of the tail alone, with `signoff sim signoff/dibtank.toml pushing swing` on the same commit, read 155.4 MHz/V with seven legs and 173.4 MHz/V with eleven.

## Figures

Drift is the fall of code 8 at 0.9 V from -40 to 85 C. Room is the change of code 8 from 0.9 V to the tuning end named.

| Figure | Baseline, 8 legs | 6 legs |
|---|---|---|
| pushing, typical (MHz/V) | 163.3 | 143.6 |
| swing at code 15, slow, -40 / 85 C (V) | 1.123 / 1.101 | 0.922 / 0.919 |
| swing at code 0, slow, -40 / 85 C (V) | 1.861 / 1.750 | 1.712 / 1.613 |
| phase noise at 1 MHz, typical, estimate (dBc/Hz) | -120.8 | -120.2 |
| slow: drift (MHz) | 129 | 156 |
| slow: room toward 1.3 V, cold / hot (MHz) | 244 / 200 | 286 / 217 |
| slow: room toward 0.5 V, cold / hot (MHz) | 29 / 163 | 47 / 196 |
| fast: drift (MHz) | 45 | 72 |
| fast: room toward 1.3 V, cold / hot (MHz) | 156 / 182 | 188 / 200 |
| fast: room toward 0.5 V, cold / hot (MHz) | 1 / 90 | 0 / 114 |
| lowest setting, worst corner (GHz) | | 3.451 (fast) |
| highest setting, worst corner (GHz) | | 4.537 (slow) |

## Result

The pushing row is met with 4% margin, but the swing at code 15 keeps only 15% above its 0.8 V row before the extracted wiring lowers it, and the drift grows by 27 MHz at both corners. A smaller swing spends more of each cycle near the varactor's threshold, whose temperature coefficient is the main cause of the drift. Not kept.

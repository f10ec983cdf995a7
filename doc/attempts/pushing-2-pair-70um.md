# Pushing, attempt 2: pair of 70 um a side, nine tail legs

## Change

A scan with the tail fixed at eight legs showed the pair's own capacitance behind much of the pushing. With 120 um a side the pushing rose to 210.0 MHz/V, with 60 um a side it fell to 111.1 MHz/V (`signoff sim signoff/dibtank.toml pushing swing` on commit 2424ede with PAIR_W changed). The 60 um pair alone left the swing at code 15 at 0.700 V at the slow corner and 85 C, below its row, since the smaller pair can't steer the full tail current when hot. This attempt takes the pair to 70 um a side (PAIR_W = 17.5) and adds a ninth leg to hold the current.

## Runs

Every figure is from the schematic, on commit 2424ede with PAIR_W and TAIL_LEGS changed in cells/vco_core.py, with the same three commands as attempt 1.

## Figures

| Figure | Baseline | 70 um, 9 legs |
|---|---|---|
| pushing, typical (MHz/V) | 163.3 | 145.2 |
| swing at code 15, slow, -40 / 85 C (V) | 1.123 / 1.101 | 1.093 / 1.040 |
| swing at code 0, slow, -40 / 85 C (V) | 1.861 / 1.750 | 1.856 / 1.740 |
| phase noise at 1 MHz, typical, estimate (dBc/Hz) | -120.8 | -120.6 |
| slow: drift (MHz) | 129 | 128 |
| slow: room toward 1.3 V, cold / hot (MHz) | 244 / 200 | 251 / 207 |
| slow: room toward 0.5 V, cold / hot (MHz) | 29 / 163 | 28 / 170 |
| fast: drift (MHz) | 45 | 45 |
| fast: room toward 1.3 V, cold / hot (MHz) | 156 / 182 | 161 / 192 |
| fast: room toward 0.5 V, cold / hot (MHz) | 1 / 90 | -3 / 95 |
| lowest setting, worst corner (GHz) | | 3.475 (fast) |
| highest setting, worst corner (GHz) | | 4.502 (slow) |

## Result

The pushing row is met with 3% margin and the swing keeps 30%, with the drift unchanged. The margin on pushing is thin, so we went on to a smaller pair.

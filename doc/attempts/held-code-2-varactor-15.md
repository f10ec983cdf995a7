# Held code, attempt 2: fifteen varactor fingers a side, the band kept in place

## Change

Attempt 1 widened the room as expected but moved the band down by 2.8 %. This attempt takes fifteen varactor instances a side instead of twelve, a quarter more, and cuts the fixed differential capacitor from 7 by 7 um to 2 by 7 um, which gives back about what the three instances add. A well tap along the axis between the two varactor halves keeps the first of the four rows within Magic's latch-up distance. The guard is then chosen from the transistor runs.

## Runs

Every figure is from transistor runs of the whole macro with the extracted core. The held-code figures come from the held_point testbench at the slow process, at the four ends of the supply and temperature range, by `python model/held_code.py runs --corners slow` and `report --corners slow --guard G`. Eight of its 0.9 V points (code 8 at the four ends, and codes 4 and 12 at -40 C at both supplies) ran on the layout before the axis tap was drawn. The tap moves the tank's extracted wiring by under 1 fF, and the full held-code run of doc/held_code.md repeats those points on the final layout.

The other rows come from `signoff sim signoff/dibtank.toml swing --corner slow --at temp=-40,85` and `signoff sim signoff/dibtank.toml power pushing --corner typical` on the same layout.

## Figures

| Figure, slow process | Baseline, 12 fingers | 15 fingers |
|---|---|---|
| code 8 at 0.9 V, 85 C and 1.89 V (MHz) | 3726.9 | 3740.4 |
| code 8 at 0.9 V, -40 C and 1.71 V (MHz) | 3834.1 | 3869.6 |
| drift of code 4 (MHz) | 107.8 | 129.3 |
| R(1.3 V) of code 4 (MHz) | 217.9 | 272.2 |
| R(0.5 V) of code 4 (MHz) | 92.5 | 110.6 |
| R(1.3 V) + R(0.5 V) - 2 drift, code 4 (MHz) | 94.8 | 124.2 |
| least room down and up, guard 4 (MHz) | 0.0 and 20.0 | 32.5 and 12.0 |
| least room down and up, guard 5 (MHz) | | 22.5 and 22.0 |
| least room down and up, guard 6 (MHz) | | 12.5 and 32.0 |

Drift, R(1.3 V) and R(0.5 V) are defined as in attempt 1. The room of both directions together is 44.5 MHz at the slow process, against 20 MHz before.

| Row | Last CI run, 12 fingers | 15 fingers |
|---|---|---|
| swing at code 15, slow, -40 / 85 C (V) | 1.242 / 1.008 | 1.286 / 1.016 |
| swing at code 0, slow, -40 / 85 C (V) | 2.001 / 1.858 | 2.008 / 1.858 |
| active power at 3.921 GHz, typical (mW) | 22.2 | 22.2 |
| pushing, typical (MHz/V) | 120.7 | 137.7 |

## Result

Kept, with a guard of 5 counts, which splits the slow process's room into 22.5 MHz down and 22.0 MHz up. The pushing stretch row keeps 8 % of margin. The full run at the three process corners is in doc/held_code.md.

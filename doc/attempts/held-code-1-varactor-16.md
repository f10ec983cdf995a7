# Held code, attempt 1: sixteen varactor fingers a side

## Change

The varactor went from twelve pfet_01v8 instances a side (W = 20 um, L = 0.5 um, nf = 8) to sixteen, a third more, and the fixed differential capacitor from 7 by 7 um to 4 by 7 um to give back part of the added capacitance. We expected the varactor's ranges toward 0.5 and 1.3 V to grow faster than twice the drift, since the drift comes mostly from the varactor's C-V curve moving with temperature, so that their difference, the room that a held code has in both directions together, grows by about a third.

## Runs

Every figure is from transistor runs of the whole macro with the extracted core (held_point testbench, tank frequency over 12 to 22 ns from a 50 mV kick), at the slow process only, at the four ends of the supply and temperature range. The baseline is the built design (commit ad764e9) with the held-code script of this change.

- `python model/held_code.py runs --corners slow --runs RUNS`, then `python model/held_code.py report --corners slow --runs RUNS --guard G` for each guard G
- The layout of this attempt was drawn and extracted with an LVS match but not checked for DRC.

Drift is the fall of a code at 0.9 V from -40 C and 1.71 V to 85 C and 1.89 V. R(1.3 V) is the code's range from 0.9 toward 1.3 V at -40 C and 1.71 V, and R(0.5 V) its range from 0.9 toward 0.5 V at 85 C and 1.89 V.

## Figures

| Figure, slow process | Baseline, 12 fingers | 16 fingers |
|---|---|---|
| code 8 at 0.9 V, 85 C and 1.89 V (MHz) | 3726.9 | 3621.2 |
| code 8 at 0.9 V, -40 C and 1.71 V (MHz) | 3834.1 | 3755.6 |
| drift of code 4 (MHz) | 107.8 | 134.8 |
| R(1.3 V) of code 4 (MHz) | 217.9 | 284.0 |
| R(0.5 V) of code 4 (MHz) | 92.5 | 120.6 |
| R(1.3 V) + R(0.5 V) - 2 drift, code 4 (MHz) | 94.8 | 135.0 |
| least room down and up, guard 4 (MHz) | 0.0 and 20.0 | 40.1 and 5.9 |
| least room down and up, guard 5 (MHz) | | 30.1 and 15.9 |
| least room down and up, guard 6 (MHz) | | 20.1 and 25.9 |

The baseline's least room down at guard 4 is set by target word 401, which ends on code 2 when code 3 reads 404 counts at 85 C and 1.89 V, and code 2 then tunes down only to 4010.0 MHz at -40 C and 1.71 V. The other diagonal of the range (85 C at 1.71 V and -40 C at 1.89 V) left 7.7 MHz down in the baseline and 42.4 MHz down in this attempt at guard 4.

## Result

The room of both directions together grew from 20 to 46 MHz at the slow process, and a guard of 6 counts leaves at least two counts each way there. The band moved down by 2.8 % at code 8. Moved by the same fraction (an estimate, not run), code 7 at the typical corner would fall from 3.921 to about 3.81 GHz, out of the power testbench's 1 % window about 3.9 GHz, and the band's centre would move off code 8. The fourth varactor row also puts the middle of the first row beyond Magic's latch-up distance (LU.3) from the well ring. Not kept. Attempt 2 keeps the band where it was.

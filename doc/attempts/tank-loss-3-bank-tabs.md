# Tank loss, attempt 3: wide bank tabs, no fixed capacitor

## Change

Attempt 2's layout, with two changes. Each bank unit's bottom plate reaches its switch through a met3 tab as wide as the unit, with via2 over the whole switch strap, instead of a 1.3 um tab with six via2. The 2 by 7 um fixed capacitor was removed, since the redrawn varactors and plates add about as much fixed capacitance as it gave, and the tank's exits took its place.

## Runs

The branch resistances by `python -m dibtank.netlist branches` on the resistive extraction. The core's swing and start-up through `signoff sim signoff/core.toml core_swing --corner slow --at temp=-40,85` and `signoff sim signoff/core.toml core_startup --corner slow --at temp=85`, on the full resistive extraction, slow process and 1.71 V. The held rows through `signoff sim signoff/dibtank.toml held_point` at each row's point, with the core's resistive extraction reduced to tp, tn and vtune, the first form of the macro's own extraction (the CI run in the README gives them on the final one).

## Figures

| Figure | Attempt 2 | Attempt 3 |
|---|---|---|
| one bank unit's bottom plate to its switch, tp / tn side (ohm) | 8.6 / 11.7 | 8.0 / 11.1 |
| tp to the bank's top plates (ohm) | 0.20 | 0.21 |
| swing at code 0, 0.9 V, -40 / 85 C (V) | 1.523 / 1.331 | 1.565 / 1.375 |
| swing at code 15, 0.9 V, -40 / 85 C (V), limit at least 0.8 | 0.723 / 0.0002 | 0.782 / 0.0004 |
| start-up at code 15, 1.3 V, 85 C | no oscillation | no oscillation by 45 ns |

| Held row | Limit (GHz) | Landed core | Attempt 3 |
|---|---|---|---|
| held_room_down, slow, code 1 at 1.3 V | at most 4.08 | 4.067 | 3.924 |
| held_room_up, slow, code 4 at 0.5 V | at least 4.09 | 4.102 | 4.122 |
| held_room_down_typical, code 6 at 1.3 V | at most 3.82 | 3.798 | 3.683 |
| held_room_up_typical, code 5 at 0.5 V | at least 4.06 | 4.084 | 4.097 |

## Result

Kept. The code 15 swing row is still missed on the resistive extraction, by 2 % at -40 C, and the oscillator does not start at 85 C. What remains at code 15 is the loop gain itself, with the coil and the switches' contacts as the largest losses, so it stands in signoff/pending with these figures for the change that raises the loop gain.

# dibtank

dibtank is a self-calibrating 3.7 to 4.1 GHz LC VCO hard macro on SKY130 for the clock-multiplying PLL of a network-link chip. A cross-coupled pfet_01v8 pair drives a tank of two lumped 1 nH inductors, a 4-bit binary-weighted MIM bank and pfet inversion-mode varactors. Its tail current is set by a res_high_po resistor instead of a FET source, so no tail 1/f noise is up-converted. Two pfet headers on one enable let the macro sleep between bursts, and the band code is held on the always-on supply, so it wakes on its held code in well under 30 ns. A divide-by-16 prescaler feeds the PLL and the calibration logic.

This release holds the whole analog circuit as first-cut transistors. The calibration logic, the Verilog-A model, the drawn core and the datasheet are not built yet (see Open items).

## Block diagram

```
 vdd (gated) ──┬──────────────────────────────┐                    vaon (always-on)
               │                              │                         │
 en ──► en_driver (on vdd) ──► core header    └► presc_header          │
               │                  │                    │                │
               │             tail res_high_po          │                │
               │                  │                    │                │
               │        ┌── cross-coupled pair ──┐     │                │
               │       tp                        tn    │                │
               │        │   varactors (vtune)    │     │                │
               │        │   bank, 4 bit ◄──────── code[3:0]             │
               │        │   tank 2 x 1 nH, ct to vss   │                │
               │        ▼                        ▼     ▼                │
               │     buffer p                 buffer n  (AC-coupled, self-biased)
               │        └──────► cml_div2 ◄─────┘                       │
               │                   ▼                                    │
               │             cml2cmos ──► tspc_div2 x 3 ──► isolation ──┴──► fdiv (f/16)
```

The isolation gate is the kit's sky130_fd_sc_hd__lpflow_inputiso0p_1 on vaon. Its SLEEP rises as soon as en falls and falls only after a 12-stage chain of kit delay cells, each stage gated by en, so the prescaler's power-up states never reach fdiv, even after a sleep shorter than the chain.

## Results

RESULTS_TABLE

## Pins

| Pin | Type | Domain | Function |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | gated supply of the core and the prescaler |
| vaon | supply | 1.71 to 1.89 V | always-on supply of the bank bias, the isolation gate and the logic |
| vss | ground | | common ground, inductor centre tap |
| vtune | analog in | 0.5 to 1.3 V | varactor source, drain and well (a higher vtune gives a lower frequency) |
| en | digital in | vaon | high runs, low sleeps |
| code0 to code3 | digital in | vaon | band code, code 15 switches every capacitor in and gives the lowest band |
| fdiv | digital out | vaon | tank frequency divided by 16, held low in sleep |
| tp, tn | analog | | tank nodes, to the inductor outside the drawn core |

## Device stress

At the fast corner (ff, 1.89 V, 85 C) the stress testbench (codes 0 and 15 at 0.5 and 1.3 V tuning, schematic) reads the peak device voltages below. Every one is above the kit's 1.95 V rating of the 1.8 V devices. The specification fixes the switch bias at vaon and the tank's DC level at 0 V, so this stands as an open item.

| Device | Voltage | Peak (V) |
|---|---|---|
| bank switch, off | gate to drain | 3.06 |
| varactor | gate oxide | 2.25 |
| pair | source to gate | 2.66 |
| pair | gate to drain | 2.42 |
| pair | source to drain | 2.66 |

These come from `signoff sim signoff/dibtank.toml stress --corner fast` on the schematic.

## Sign-off

The project needs `signoff` (1.6), the sign-off command installed on this machine, which simulates every bench at the typical, slow and fast corners and holds each figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. While parts are missing the verdict is SIGNOFF OPEN, and every unmet row or unbuilt part is listed in signoff/pending, which `make test` prints.

## Setup and use

The machine needs ngspice 45, signoff, the sky130A PDK under $PDK_ROOT and Python 3.11 with numpy. On a fresh machine:

```
.ci/run                                          # installs scipy and pytest, then runs make test
make sim CORNER=tt TEMP=27 CODE=8 VTUNE=0.9      # frequency, swing and start-up time
```

`make sim` runs the whole circuit, counted at fdiv, from the schematic until the core is drawn, and says so. `make wake CORNER=ff` sleeps and wakes on a held code. `make test` runs the pytest tests of the measurement code and `signoff run` on every configuration in signoff/, then prints signoff/pending. `make cal`, `make layout`, `make model-fit` and `make datasheet` stop with a line that names what is not built yet.

CI_TIME

## Open items

Every unmet row and every part not yet built stands in signoff/pending with its reason. The design failures met on the way are in doc/failures.md, and the findings of the plan's review with the runs that cover them in doc/design_review.rst.

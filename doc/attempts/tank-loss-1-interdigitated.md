# Tank loss, attempt 1: interdigitated varactor rows

## Change

The varactors were redrawn as 1.25 um fingers (nf = 16 an instance instead of 8), tp and tn gates alternating in six shared diffusion rows of 40 fingers, so that the differential current passes from one gate's channel into the next through the shared source and drain and crosses no vtune metal. Each channel between rows held a gate line of each net next to the rows and one in the middle, every finger was contacted in the channel below and above it, and a met4 comb of alternating tp and tn columns, 1.5 um wide at 2 um pitch, tied the lines to met5 plates. The pair's gates were barred at both ends, with the bars toward the axis dropping to a tp and a tn line there.

## Runs

`signoff extract` of the core with parasitics = "rc", read as a resistor network by the same solve as dibtank.netlist, and the capacitance-only extraction's capacitors summed by net pair. One core swing run at code 15 and 0.9 V, slow process, 1.71 V and 85 C, on the capacitance-only extraction (`signoff sim` of the core's swing testbench, with tank and buffer load). The resistive run was stopped when the capacitance showed the result.

## Figures

| Figure | Landed core | Attempt 1 |
|---|---|---|
| tp to its varactor gates, all together (ohm) | 2.73 | 0.77 |
| tp side's varactor sources and drains to the tn side's (ohm) | 2.39 | 0.11 |
| capacitance from tp to tn (fF) | 16.5 | 302 |
| code 15 at 0.9 V, slow, 85 C, capacitance only: frequency (GHz) | about 3.3 | 2.98 |
| code 15 at 0.9 V, slow, 85 C, capacitance only: swing (V) | 1.016 | 0.043 |

## Result

Not kept. The lowest branch resistance we drew, but the neighbouring tp and tn lines, the comb and the plates over the other net's columns add about 600 fF a side of fixed capacitance, and the oscillator stops at code 15 at the hot end of the slow process even without resistance.

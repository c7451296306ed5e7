# Limiter bench could not probe the drawn limiter

Once the limiter was drawn, the limiter bench stopped on it with `Error: RHS "v(x3.gatep) - v(x3.gaten)" invalid`. The bench measures the gain of each stage on the gate and stage nodes inside the limiter, by their schematic names gatep, gaten, stage1p, stage1n, stage2p and stage2n. Magic names every net without a label after one of its shapes, so the extraction called gatep `m1_926_4306#`, and signoff reaches an inner net of a drawn block only through a label in the block's top cell.

The layout script now puts a plain label, not a port, with the schematic's name on each of the six nets. The gate labels sit on the metal2 gate tracks between the capacitor links and stage 1. The stage labels sit on the metal3 channel wires over the output straps, the same place the output ports have in stage 3. No shape moved. The new extraction is the old one with these six nets renamed, device for device and capacitor for capacitor, the GDS differs only on the metal2 and metal3 label layers, and `signoff run signoff/limiter.toml` still passes DRC, LVS and both of its rows with the figures it gave before.

The limiter bench at tt, on the schematic (`--schematic`) and on the extraction:

| Figure | Schematic | Drawn |
|---|---|---|
| Coupling gain | 0.834 | 0.806 |
| Stage 1 gain | 3.40 | 3.15 |
| Stage 2 gain | 3.41 | 3.16 |
| Stage 3 gain | 2.48 | 2.44 |
| Total gain at 2.25 GHz | 27.6 dB | 25.8 dB |
| Total gain at 1.75 GHz | 29.0 dB | 27.7 dB |
| Input capacitance a side | 49.0 fF | 62.3 fF |
| Output ratio, 34 over 62 mV, 1.75 GHz | 0.935 | 0.901 |
| Output ratio, 34 over 62 mV, 2.25 GHz | 0.911 | 0.859 |
| Phase shift, 1.75 GHz | -3.82 degrees | -4.35 degrees |
| Phase shift, 2.25 GHz | -3.88 degrees | -3.76 degrees |
| Supply current | 3.73 mA | 3.73 mA |
| Output common mode | 1.566 V | 1.567 V |

Stages 1 and 2 lose about 7 % of their gain to the 17 fF of wiring on each stage node. The input capacitance rises by 13 fF a side, and the extraction puts 13.4 fF between each input and its gate node, in parallel with the MIM, and about 1 fF from each input to vss. The ratio at 2.25 GHz agrees with the 0.860 that the drawn limiter's own row gives at tt.

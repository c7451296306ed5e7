# Limiter stage gain short of 3.2x

A plain resistor-loaded pair (W=40, L=0.15, 1.2 mA tail) with its output near VDD - 0.3 V gave only 2.3 to 2.7x a stage at 2.25 GHz in the limiter bench at ss_hot, and 2.9x even with a 0.42 V drop. The DC gain is gm/Id times the load drop, about 12 x 0.3 V, and the next stage's gate load (about 75 fF a side, most of it Cgd times the Miller factor) puts the output pole near 2.8 GHz. Wider pairs raise gm/Id but add as much load, and neutralizing dummies barely helped because their junction and gate-bulk capacitance cancel most of the saving.

We cascoded every pair with an nfet whose gate is on vdd and raised the drop of stages 1 and 2 to about 0.36 V (600 ohm). Stages 1 and 2 then give 3.0 to 4.0x over the corners, and 3.2x or more at ss_hot. Stage 3 keeps a 0.23 V drop for the Gilbert quad's headroom, so it gives 2.2 to 3.0x (2.56x at ss_hot) and stays below the plan's 3.2x.

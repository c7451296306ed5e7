# Limiter output still depends on input level

At 34 mV the limiter output is 3 to 12 % smaller than at 62 mV, and it lags by 2 to 4 degrees (limiter bench, every corner). The worst ratio is 0.88 at ss_hot, 2.25 GHz. Stage 2 delivers only about 0.3 V peak differential to stage 3 at 34 mV, so stage 3 is switched but with edges whose rate follows the input. The tail node of stage 3 also rides up at twice the carrier, and the charge through its capacitance adds an overshoot that grows with input level.

This is not fixed. More gain in stages 1 and 2 (0.45 V drop) moved the ratio only from 0.88 to 0.89 at ss_hot, so the edge-rate effect in stage 3 dominates. With vcmi from the retuned bias cell the ratio is 0.89 at ss_hot and 0.90 at tt (2.25 GHz), with 3.0 and 3.9 degrees of lag.

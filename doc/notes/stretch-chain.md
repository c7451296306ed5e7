# The stretch case on the transistors

The specification's stretch row (30 mV at the source, L off by 15 %) is judged on the model at tt. `make stretch-chain` runs the same case on the transistor chain at every locked corner, L at -15 % from 0 V and +15 % from VDD, each run at its corner's own supply and temperature, with the limiter and the Gilbert cell extracted. It is a record and gates nothing.

On revision 98f147e all eight runs locked and read no bit errors over the PRBS7 and the 31 ones after it:

| Corner | Lock, -15 % from 0 V and +15 % from VDD | Eye | Residual average | Ripple with 31 ones | Margin |
|---|---|---|---|---|---|
| tt | 1.067 and 1.111 us | 490 and 489 mV | -0.2 and -4.4 mV | 59.8 and 63.7 mV | 0.697 and 0.791 V |
| ss_cold | 1.274 and 1.175 us | 739 and 715 mV | 0.5 and 1.0 mV | 56.7 and 58.2 mV | 0.483 and 0.701 V |
| ss_hot | 1.312 and 1.293 us | 543 and 532 mV | 1.9 and -4.0 mV | 49.4 and 52.4 mV | 0.613 and 0.650 V |
| ff_cold | 0.915 and 1.007 us | 434 and 435 mV | -1.4 and -4.7 mV | 70.8 and 75.3 mV | 0.782 and 0.927 V |

At 30 mV the limiters fall further short of full swing, so the eye is 1 to 23 % below that of the 60 mV runs with L at -10 % in the sign-off run (least at ss_cold, where the limiter's gain is highest, most at ss_hot), and the lock points move up by 0.05 to 0.08 V with the wider inductor error. Every row of the specification would hold at this input. `make chain-400` at every locked corner is in the datasheet's section on the second data rate.

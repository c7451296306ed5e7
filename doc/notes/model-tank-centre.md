# The model's tank centred at the geometric mean

The first phase law in the model's discriminator was the plain resonator's, theta = 90 - atan(Q (f/fc - fc/f)) degrees with a constant Q. Tones symmetric about 90 degrees then sit at the geometric mean of 1.75 and 2.25 GHz, 1.984 GHz, while the bench tank, with the inductor's series loss of w0 L/10 and parallel loss of 10 w0 L, centres the loop at their RMS frequency, 2.016 GHz. At about 1.1 GHz/V of tuning gain that is 28 mV of vctrl at lock.

The law now carries the inductor's loss, Q (1 + (f0/fc)^2)/(1 + (f0/f)^2) in place of Q, with f0 = 2.016 GHz. The series part of the loss grows as the frequency falls, so the lower tone sees less Q and the balance moves up to the RMS frequency. The Q that `tcl/model_params.tcl` fits to the varactor sweep's tone phases uses the same law, so the fit and the model agree (`tests/model_params.test`, fit-q-1 and fit-q-1b).

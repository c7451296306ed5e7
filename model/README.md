# daufsk real-number model

The model is daufsk in the phase domain, in SystemVerilog for Icarus (`iverilog -g2012`). No carrier is simulated. The source is described by its instantaneous frequency, its carrier phase and its peak differential amplitude, and each block turns those into the phases and amplitudes that the next block needs, on a fixed step of 10 ps (50 ps for the bit-error sweep). Every block figure comes from `daufsk_params.svh`, which `tcl/model_params.tcl` writes from the block benches at one corner, so the model follows the transistors at that corner and nothing is typed in by hand.

## Modules

| Module | File | What it models |
|---|---|---|
| daufsk | `daufsk.sv` | top level, the ports of daufsk in the phase domain, the model step, the bias condition, en and its recovery |
| discriminator | `discriminator.sv` | C1-L-C2 network and bench inductor: centre from the varactor table and lerr, phase of V2 against V1, the tank's lag, V1 and V2 amplitudes |
| limiter | `limiter.sv` | coupling and three tanh stages on the envelope, AM-PM lag, optional seeded input noise |
| gilbert | `gilbert.sv` | averaged output through the bench's three phase points and the triangular law, drive scaling, output pole, carrier residue |
| ota | `ota.sv` | RF-CF with divider, OTA offset and tanh output current in two tail steps against the vctrl level, capacitance on vctrl against its level, control window, coarse detector, timer, start-up release, the filter capacitor's switch and the leakage into vctrl |
| slicer | `slicer.sv` | threshold and delay, dout low in power-down |

The benches are `tb_chain.sv` (the chain's table from a bit file, and the FSK source that the other benches share), `tb_check.sv` (the self-checking cases) and `tb_ber.sv` (bit errors with noise).

## Top-level ports

| Port | Type | Carries |
|---|---|---|
| vdd, vss | real | supply and ground, in V |
| in_frequency | real | instantaneous frequency of the IF on inp/inn, in Hz |
| in_phase | real | carrier phase of the IF, in rad |
| in_amplitude | real | source EMF, peak differential, in V |
| tank_error | real | relative error of the bench inductor on lp/ln (lerr) |
| ibias | real | bias current, in A |
| en | logic | 1 runs the demodulator, 0 powers it down with vctrl kept |
| hold | logic | 1 opens the filter capacitor's switch, so the centering stands still while the chain runs |
| vctrl | real out | filter capacitor voltage |
| dout | logic out | data, x until the blocks are biased, low in power-down |

The blocks count as biased once ibias is positive and vdd has reached the top of the control window. They run while en is 1 and has been 1 for the recovery time since it last rose, and en high from the start needs no recovery, so the supply ramp alone sets the first start. An en or hold that is neither 0 nor 1 once the blocks are biased stops the run. vss is carried for the port list only.

## Equations

The centre is fc = fc0(vctrl)/sqrt(1 + lerr), fc0 interpolated in the varactor table. V2 leads V1 by theta = 90 - atan(Qf (f/fc - fc/f)) degrees, where Qf = Q (1 + (f0/fc)^2)/(1 + (f0/f)^2) and f0 = 2.016 GHz. The factor is the bench inductor's loss, whose series part grows below f0, and without it the network would centre at the geometric mean of the tones (1.984 GHz) instead of their RMS frequency. Theta follows its static value through a lag of Q/(pi fc). A1 is the source EMF times abs(V1/Vs), linear in f between the tones, and A2 = A1 abs(V2/V1)(fc) (f/fc) (1 + (f0/fc)^2)/(1 + (f0/f)^2) sin(theta).

Each limiter takes the envelope through the coupling gain and three stages of S tanh(g x / S). The stage gains carry the cube root of the 1.75 to 2.25 GHz gain ratio, and S is found at start-up so that the large bench input gives the measured swing at each tone. The AM-PM shift is the small-input figure scaled by (large - A)/(large - small) for A below the large input and zero above it. With `+noise=1 +seed=N` each limiter adds a Gaussian phase of sigma sqrt(Sn/dt)/A every step, Sn being the one-sided density at its input.

The Gilbert cell's average is the bench's curve through 40, 90 and 140 degrees, continued straight to 0 and 180 degrees, times min(1, A/A_drive) for each input. It passes a first-order pole, and the residue (ripple/2) scale sin(phi) (4.032 GHz / 2f) cos(2 Phi + lo + rf) is added after it. det = -(outp - outn) and the slicer input is outp - outn, as in the top-level netlist.

The OTA side averages det through the RF-CF pole and divider and stops vctrl at either end of the control window. Its output current is m + h tanh(gm (v - offset)/h) into the capacitance measured on vctrl at that level. m and h are the middle and half difference of the currents that the sub-deck measures at a detector output of +0.5 V and -0.5 V with the output held at the present vctrl, and gm is the slope of the current from -20 to +20 mV, since the filter capacitor's switch flattens it in the last few millivolts around zero at ss_cold. Below about 0.4 V the OTA's output device leaves saturation and then conducts from the tail, so the OTA sources far more than its tail current (about 40 uA at 0.2 V at tt) and even sources with its input reversed. The capacitance on vctrl rises from 18.1 pF at 0 V to 22.6 pF at 1.7 V as the varactor's channel inverts. The coarse detector averages the same signal, enters tracking once its average has stayed inside the near window for the timer's time, leaves tracking beyond the far level, and is held acquiring until the start-up release.

In power-down (en at 0, the blocks biased) the limiters give no output, so det and the slicer input fall to zero through the Gilbert pole as both detector outputs go to vdd, and dout goes low after the slicer's delay. The OTA drives no current, the coarse detector and its timer are held acquiring, and the RF-CF and coarse averages follow the zero detector. The filter capacitor's switch is open, so vctrl changes only by the leakage current VCTRL_LEAK_A over the capacitance at its level. When en rises, the limiters, the OTA and the slicer come back together after WAKE_RECOVER_S, and the coarse detector starts acquiring at once, as after the start-up release, from where vctrl stands. With hold at 1 the switch is open too, so the leakage replaces the OTA's current on vctrl, and everything else runs, the coarse detector included.

## Parameters

`daufsk_params.svh` is found with `iverilog -I FOLDER`. A missing macro is a compile error.

| Macro (DAUFSK_ prefix) | Unit | Used by | Bench |
|---|---|---|---|
| DISC_POINTS, DISC_VSTEP_V, DISC_CENTRE_HZ | none, V, Hz list | discriminator | varactor sweep |
| DISC_Q | | discriminator | varactor sweep |
| DISC_V2_PER_V1 | V/V | discriminator | varactor sweep |
| DISC_V1_PER_VS_F1, DISC_V1_PER_VS_F2 | V/V | discriminator | varactor sweep |
| LIM_COUPLING, LIM_STAGE1, LIM_STAGE2, LIM_STAGE3 | V/V | limiter | limiter |
| LIM_GAIN_F1_PER_F2 | | limiter | limiter |
| LIM_SMALL_IN_V, LIM_LARGE_IN_V | V | limiter | limiter |
| LIM_SWING_F1_V, LIM_SWING_F2_V | V | limiter | limiter |
| LIM_SMALL_F1_V, LIM_SMALL_F2_V | V | not used, see the limits | limiter |
| LIM_AMPM_F1_DEG, LIM_AMPM_F2_DEG | deg | limiter | limiter |
| NOISE_V1_V2_PER_HZ, NOISE_V2_V2_PER_HZ | V^2/Hz | limiter A, limiter B | limiter noise |
| GIL_DET_40_V, GIL_DET_90_V, GIL_DET_140_V | V | gilbert | gilbert |
| GIL_SLOPE_V_PER_DEG | V/deg | not used, the three points set the slope | gilbert |
| GIL_RIPPLE_V | V | gilbert | gilbert |
| GIL_DRIVE_V | V | gilbert | gilbert |
| GIL_POLE_HZ | Hz | gilbert | gilbert step |
| OTA_DIVIDER, OTA_RFCF_POLE_HZ | V/V, Hz | ota | OTA sub-deck |
| OTA_OFFSET_V | V | ota | OTA sub-deck |
| OTA_I_ACQ_A, OTA_I_TRACK_A | A | ota | OTA sub-deck, full imbalance at the lock point |
| OTA_GM_ACQ_S, OTA_GM_TRACK_S | S | ota | OTA sub-deck, secant from -20 to +20 mV |
| OTA_C_F | F | tone self-check | OTA sub-deck, capacitance at the lock point |
| OTA_LEVEL_POINTS, OTA_LEVEL_STEP_V | none, V | ota | OTA sub-deck, held output levels from 0 V |
| OTA_SOURCE_ACQ, OTA_SINK_ACQ | list | ota | OTA sub-deck, current at +0.5 and -0.5 V at each level over OTA_I_ACQ_A |
| OTA_SOURCE_TRACK, OTA_SINK_TRACK | list | ota | OTA sub-deck, the same over OTA_I_TRACK_A |
| OTA_C_LEVEL_F | F list | ota | OTA sub-deck, capacitance on vctrl at 100 kHz at each level, with the discriminator and no RF |
| OTA_VCTRL_LOW_V, OTA_VCTRL_HIGH_V | V | ota, and the bias condition of the top | ota_range |
| COARSE_TAU_ACQ_S, COARSE_TAU_TRACK_S | s | ota | OTA sub-deck |
| COARSE_NEAR_V, COARSE_FAR_V | V | ota | OTA sub-deck |
| COARSE_TIMER_S | s | ota | ota_range |
| COARSE_RELEASE_S | s | ota, from the first step with vdd above 0 | ota_range |
| SLICER_DELAY_S | s | slicer | slicer |
| SLICER_OFFSET_V | V | slicer | slicer sub-deck |
| VCTRL_LEAK_A | A | ota, sleep and hold self-checks | powerdown (leak_pd_na) and hold_leak (leak_hold_na), the larger, taken as a current out of vctrl, the way it flows in both at tt |
| WAKE_RECOVER_S | s | daufsk | powerdown: recover_ns, from en rising until the detector's common mode is back |

`tests/cases/model_params_tt.svh` is the file that `make model-params` writes at tt (the `model_params` bench, then a copy), kept for the model's own tests so that `make model-test` needs no transistor run. Each line names the bench and figure that set it. Regenerate it whenever a block or a block bench changes.

## Benches in the sign-off configuration

Each is a Tcl command bench that runs the block benches through the netlist that signoff gives it (the limiter and the Gilbert cell extracted), so the model follows the circuit as built at that corner. The block benches run beside each other, each on one ngspice thread. `MODEL_JOBS=N` in the environment caps how many run at once.

| Bench | Runs | Prints |
|---|---|---|
| model | the parameters, the model on the chain's packet at nominal L, the model at 30 mV with L at -15 % from 0 V and +15 % from VDD, and the transistor chain | eye_error_pct, stretch_errors, and the model's lock_us, eye_mv, ripple_mv, bit_errors, with chain_eye_mv |
| model_params | the parameters alone | a few of them, for the record |
| model_run | the parameters, the model at the row's lerr and bit_ns, then the model with hold at 1 from the end of the preamble over a PRBS7, 1000 ones and a PRBS7 | the chain bench's figures, idd_ma aside, then hold_errors over the three and hold_drift_mv, the change of vctrl over the ones |
| model_ber | the parameters with noise, then 100000 bits of PRBS15 at each of eight input levels | errors at each level, sensitivity_1e3_mv, zero_error_mv, and `ber.dat` in the run folder |

## Running it

    make model-chain    # the chain's packet at tt into build/model-work/tt/model.dat
    make model-test     # the self-checking cases
    make model-ber      # bit errors with noise, BER_BITS, BER_AMP and BER_SEED to change
    make hold-run       # model_run at every locked corner, L at -10 and +10 %, into build/hold-run, then its hold table

By hand, with FOLDER holding `daufsk_params.svh`:

    iverilog -g2012 -I FOLDER -o FOLDER/tb_chain.vvp -s tb_chain -c model/sources.f model/tb_chain.sv
    vvp -n FOLDER/tb_chain.vvp +bits=FILE +bit_ns=5 +amp=0.06 +lerr=0 +start_high=0 \
        +ramp_ns=200 +dt_ps=10 +out=FOLDER/model.dat

`+vdd` (1.8 V unless given) sets the supply that the ramp reaches. en is low from `+sleep_ns` until `+wake_ns`, from the start when only `+wake_ns` is given and to the end when only `+sleep_ns` is, and hold rises at `+hold_ns`. `+vctrl_start=V` holds vctrl at V, as the bench's start switch does, through the ramp and until en is first high. A warm start is therefore `+wake_ns=300 +vctrl_start=V` with V 50 mV off the lock point. The table has the columns `time det slicer control data supply` every 20 ps. The data column reads half the supply while dout is x.

The other benches are compiled with `tb_chain.sv`, which holds the shared source:

    iverilog -g2012 -I FOLDER -o FOLDER/tb_check.vvp -s tb_check -c model/sources.f model/tb_chain.sv model/tb_check.sv
    iverilog -g2012 -I FOLDER -o FOLDER/tb_ber.vvp -s tb_ber -c model/sources.f model/tb_chain.sv model/tb_ber.sv
    vvp -n FOLDER/tb_ber.vvp +ber_bits=100000 +amp=0.06 +noise=1 +seed=1 +dt_ps=50

`tb_ber` prints `bits = N` and `errors = N`, counted over the whole PRBS15 at the one latency that gave the fewest errors over its first 500 bits.

## Self-checks

`make model-test` runs eight cases, each of which must exit cleanly and print its PASS line.

| Case | Stimulus | Passes when |
|---|---|---|
| chain | the chain's packet at 60 mV | dout and vctrl are defined from the end of the ramp and the release on, the 200 ns detector average ends the preamble within 15 mV with the coarse detector tracking, and the PRBS7 reads with no wrong bit at the best latency, inverted data counting as wrong |
| dead | the preamble, with the OTA currents set to zero | vctrl stays at 0 V and the detector average stays outside 15 mV |
| tone | the preamble, 24 ones, then 1010 | the coarse detector stays tracking and vctrl falls by 0.8 to 1.2 times I_track 24 T / C (35.6 mV at tt) |
| rail, lerr +1.0 from VDD | the chain's packet | vctrl stays between 1 mV below and 10 mV above the bottom of the control window over the last 500 ns |
| rail, lerr -0.5 from 0 V | the chain's packet | vctrl stays within 1 mV of the top of the control window over the last 500 ns |
| sleep | the preamble, then en low for 5 us from the first step with dout high, the source still on | locked at the end of the preamble as in chain, dout low from 1 ns after en falls, the slicer input within 1 mV of zero from 50 ns after, and vctrl moved by the leakage over the largest to the least capacitance on vctrl, within 1 nV |
| hold | the preamble, then a PRBS7, 1000 ones and a PRBS7 with hold at 1 | locked at the end of the preamble, no wrong bit over all 1254, and vctrl moved by no more and no less than the leakage allows over the whole hold |
| wake | en low from the start with vctrl held 50 mV below the table's lock point, en rising at 300 ns, 1 us of preamble, then a PRBS7 | the lock, searched from the first window after the slicer input is back above 40 mV (80 mV peak to peak), falls within 1 us of en rising, the coarse detector tracks at the end of the preamble, and the PRBS7 reads with no wrong bit |

A tone above the centre leaves theta below 90 degrees, so det is negative and the OTA sinks its full tracking current for the length of the run. The RF-CF's lag returns after the run what it took at its start, so vctrl moves by the tracking slew times the run within a few percent. With L doubled the centre stays below 1.75 GHz at every vctrl, and with L halved above 2.25 GHz, so both tones push the same way and vctrl parks at a rail. At the bottom it rides a few millivolts up with the bits, since the OTA sources current there whenever its input is only weakly reversed.

The sleep case lets en fall while dout is high, so a slicer that keeps its last decision fails. Without hold the loop follows the ones, and at tt vctrl ends the hold case 99 mV lower. The wake case's lock point is where the centre table falls through the tones' RMS frequency (0.905 V at tt, some 18 mV below where the model settles), and `+start_offset` moves the start from its -50 mV. Its lock is searched only once the slicer input swings again, since in power-down the detector reads zero and vctrl stands still, which would pass for a lock. Each of the three cases fails on a copy of the model that breaks its point: the OTA left running or the leakage left out in power-down, dout kept at its last decision, hold not reaching the OTA, hold stopping the slicer, a recovery a hundred times longer, the start-up hold kept 1.3 us longer, and vctrl lost when the switch opens.

## Against the transistors

The model on the chain's packet at 200 Mb/s against the transistor chain of the clean-clone sign-off run at revision dd429c6 (limiter and Gilbert cell extracted), each from `model_params` at that corner and `tb_chain` at the corner's supply. These model runs were made while the OTA's tables went in, before their lookup was cached to 1 mV steps of vctrl. Every run read no bit errors. Since then the circuits have gained the power-down switches and the filter capacitor's switch, and the model takes the OTA's slope as a secant. The model's figures on the circuits of fc7338d at every corner are in the note The model's hold figure at every corner. Against the model's columns of the table below, the eye is within 0.5 % and the ripple within 3 % at every corner, and the lock is 2 to 12 % later, most at ss_cold.

| Corner, L error | Lock, model and chain | Eye, model and chain | Ripple, model and chain |
|---|---|---|---|
| tt, -10 % | 1.486 and 1.128 us | 623 and 650 mV | 24.6 and 24.8 mV |
| tt, 0 | 1.325 and 1.035 us | 625 and 648 mV | 24.2 and 25.0 mV |
| tt, +10 % | 1.305 and 1.051 us | 625 and 640 mV | 24.5 and 25.3 mV |
| ss_cold, -10 % | 1.573 and 1.396 us | 762 and 792 mV | 21.1 and 22.8 mV |
| ss_cold, +10 % | 1.634 and 1.616 us | 757 and 775 mV | 21.8 and 23.2 mV |
| ss_hot, -10 % | 1.657 and 1.372 us | 734 and 741 mV | 22.0 and 22.2 mV |
| ss_hot, +10 % | 1.546 and 1.450 us | 734 and 723 mV | 22.6 and 22.8 mV |
| ff_cold, -10 % | 1.305 and 0.975 us | 411 and 556 mV | 24.7 and 27.3 mV |
| ff_cold, +10 % | 1.146 and 0.862 us | 408 and 535 mV | 24.3 and 27.6 mV |

The eye agrees within 5 % everywhere but ff_cold, where the model reads 24 to 26 % low. The lock is 1 to 34 % late. In the chain the detector far from lock reaches about 0.64 V on the 1.75 GHz bits, while the model tops out near 0.30 V, and during acquisition the chain's OTA delivers about 20 % more current at mid-range than its own bench with the output held (28.9 against 23.6 uA at 0.45 V). The detector's common mode is still 1.24 V at 200 ns and reaches its 1.45 V only by 700 ns, so we think the bias is still settling after the ramp and runs every tail high. That has not been confirmed with nbias saved in a chain run. Both belong to the ramp's first microsecond, which the model leaves out, so the model's lock is conservative.

## Limits

- The blocks are off until the supply reaches the top of the control window, so the loop starts at the end of the ramp, while the transistor OTA has already taken vctrl to about 60 mV by then. The OTA's extra current at low vctrl makes up for most of that within some 30 ns.
- The OTA's currents and the capacitance are static. The capacitance is the small-signal one without RF on the varactor's gate.
- Limiter output levels at the small input (LIM_SMALL) are not used, since the swing and the stage gains already fix the tanh curve. They remain a check of it.
- The Gilbert cell's drive scaling is linear below the bench's drive, which derates a drive that still switches the quad fully.
- The leakage into vctrl is one current, out of the node, at every vctrl and whatever the OTA's side of the open switch does. The benches give its size only.
- The step on vctrl when the switch opens (step_en_mv, step_hold_mv) is left out, and so is the stir of vctrl through the varactor while the limiters' bias falls.
- The blocks come back from power-down together after one recovery time, and the coarse detector is released at that moment.
- The varactor's own delay, the detuning of the source impedance, harmonics and edge rates, slicer delays that vary with level and edge, the OTA's finite gain and the supply's effect on the control window are left out.
- Each block updates on the step after the one that fed it, which adds a few steps of latency.
- The bench must step the source on the model's step; the model steps half a step after the bench so that neither races.

Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification, the kit's model cards and a behavioural model of the loop. A second reading of the plan added cases S1 to S3. Findings met while building the first circuits are listed as B rows. The first whole chain was then reviewed by reading its netlists and waveforms and by running its own benches with other starts, stimuli and corners, which gave the P rows. The real-number model was checked against the transistor chain at every locked corner and its parameter benches against the block benches, which gave the M rows. Power-down and hold were reviewed before they were built, by reading and by small decks at tt, ss_cold and ff at 85 C, which gave D1 to D5, and building them gave D6 to D10. The loop's acquisition at the hot low-R crossing and its static error at fs gave E1 and E2. A steered acquisition current was proposed for E1, and a separate review session that had no part in the design read it with only the specification and the plan beside it before it was built, which gave A1 to A13. The drawn limiter and Gilbert cell were reviewed from their scripts, GDS and extraction, which gave L1 to L4. Drawing the discriminator, OTA, slicer and bias and running the chain on all six extractions gave N1 to N8. Reading the start-up rows and the model table against the runs behind them gave C1. Each row names the check that now covers it. Where a check still fails, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Finding and failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With V2 at the limiter's input level (1.0 to 1.4 V) the pfet varactor never inverts inside the control window. At ss_cold with L at -10 % and high capacitance, C2 cannot reach the 1.17 pF it needs, so vctrl runs into a rail.
     - high
     - V2 is held at 0 V DC through res_high_po to vss, the varactor gate is on V2 and its channel and well are on vctrl, so C2 rises with vctrl. Limiter B is MIM-coupled with its own bias.
     - ``make varactor`` (lock point and tuning gain at every corner); chain ``lock_time`` and ``control_margin``
   * - R2
     - An OTA mirror of pfet_01v8 needs about 1.15 V of Vsg at ss_cold, which puts both input devices in triode. The loop gain falls to about 0.03 and vctrl parks near 0.47 V.
     - high
     - The mirror is pfet_01v8_lvt and the RF-CF divider (0.75) lowers the OTA input. The slicer mirror is lvt as well.
     - ``make ota-range``; chain ``lock_time``; ``loop_phase_margin``; the planted fault ``ota_mirror_open`` on ``ota_acquisition_current``
   * - R3
     - One OTA slew cannot meet both lock time and ripple over the MIM spread: lock from 1.4 V of travel needs at least 0.9 V/us, ripple needs at most 1.0 V/us.
     - high
     - Two tail steps, 24 uA while the 300 ns detector average is outside +-40 mV and 6 uA inside, with a 10 ns RF-CF. Tuning gain at least 600 MHz/V.
     - chain ``control_ripple`` and ``lock_time`` at every corner
   * - R4
     - Lock measured as the last exit from +-50 mV about the PRBS7 mean failed loops with skewed ripple and passed a control that never moved.
     - high
     - Lock is the earliest time after which, to the end of the preamble, the 200 ns detector average stays within 15 mV of zero and vctrl within 50 mV of its preamble-end mean.
     - ``tests/measure.test`` cases lock-1 to lock-5
   * - R5
     - With no DC block at the input, the 50 ohm source pulls the input bias to a few mV and limiter A never switches.
     - high
     - The bench drives each input through 20 pF and 50 ohm.
     - chain ``typical_function``
   * - R6
     - A loop that never centres still passes every chain row, because the triangular detector keeps the eye open up to about 150 MHz of centre error.
     - high
     - The lock condition includes the detector average. The chain also prints ``det_avg_mv`` and ``vctrl_lock_v``.
     - chain ``lock_time``; the planted fault ``ota_mirror_open`` on ``ota_acquisition_current``
   * - R7
     - The limiters were budgeted from 45 mV, but V2 at 1.75 GHz with L at -10 % is only about 34 mV. Unequal tone amplitudes at V2 then shift the detector average by about 40 mV.
     - medium
     - Budget from 34 mV, at least 3.2x a stage at 2.25 GHz. The first cut reaches 0.89 of full output at 34 mV at ss_hot and stage 3 gives 2.2 to 3.0x (see the limiter notes).
     - ``make limiter``; chain ``eye_height``
   * - R8
     - CI time holds only if one chain run stays under about 8 minutes.
     - medium
     - The CPU time of one chain run at tt is measured and kept in the README.
     - the README's CPU time; CI duration
   * - R9
     - With only a parallel tank resistor the loop would centre at the geometric mean, 32 MHz below the RMS frequency.
     - low
     - The bench inductor has both a series and a parallel resistor, Q = 5 and flat to first order.
     - ``benches/tank.inc``; ``offset`` slope
   * - S1
     - The lock runs started L at +10 % from VDD, the nearer rail, and so hid a slow lock from 0 V. At ss_cold, 1.62 V, the lock point sits near 1 V and a discharged filter capacitor starts 1 V away.
     - high
     - Every chain run starts vctrl at 0 V, the discharged filter capacitor, which is the farther rail for every lock point the varactor bench finds. The runs from VDD are kept as rows of their own for L at +10 %. The varactor was resized so that the centre at 0 V is above 2.016 GHz at every corner (B3).
     - chain ``lock_time`` at every corner; ``lock_time_from_vdd`` and ``bit_errors_from_vdd``
   * - S2
     - With a plain window at +-40 mV, a locked loop receiving 24 ones in a row sees its 300 ns average pass 40 mV after about 32 ns, returns to the 24 uA tail and moves vctrl by about 115 mV.
     - high
     - The coarse detector has hysteresis. It starts acquiring, enters tracking once the average has stayed inside +-40 mV for 300 ns, and leaves only above about 190 mV (173 mV at ff_cold).
     - ``control_ripple_long_run``: the chain appends 31 ones to the PRBS7; ``make ota-range``
   * - S3
     - The centre error divided an offset taken at the OTA input by the slope taken at the detector output, so every sample read about 25 % low.
     - medium
     - The offset bench takes both at the OTA input. The slope comes from the RF-CF outputs for tank centres 20 MHz either side of 2.016 GHz, and the offset is the OTA's zero-current point referred to the same nodes.
     - ``centre_error``
   * - B1
     - A single Gilbert cell read -62 to -87 mV at 90 degrees, about 100 MHz of centre error, because the lower pair switches later than the upper quad.
     - high
     - Two half-current cells on the same loads, one with each input on top, so the two delays cancel.
     - ``make gilbert``; ``centre_error``
   * - B2
     - Plain resistor-loaded limiter stages gave 2.3 to 2.9x at 2.25 GHz, short of 3.2x, because the next stage's Miller load holds the pole near 2.8 GHz.
     - medium
     - Every pair has a cascode with its gate on vdd, and vcmi was raised to about 1.2 V. Stage 3 still gives 2.2 to 3.0x, and 34 mV gives 0.89 of full output at ss_hot. Still open, and listed.
     - ``make limiter``; chain ``eye_height``
   * - B3
     - The varactor's C-V turns back up below about 0.7 V, because at vctrl = 0 its gate is near flat band. With 320 um2 the centre at 0 V was 1899 MHz at ss_cold with L at +10 %, so a start from 0 V would drive vctrl into the rail.
     - high
     - 220 um2, which puts the centre at 0 V above 2.016 GHz at every corner while keeping the tuning gain above 600 MHz/V.
     - ``make varactor``; chain ``lock_time``
   * - B4
     - A DC operating point leaves the coarse detector tracking, so a run from a rail crept at 0.24 V/us until the average passed the leave threshold.
     - medium
     - The chain started the detector's timer at vdd with ``.ic``. That stood in for a state the circuit did not reach by itself, and P1 replaces it.
     - see P1
   * - B5
     - The lock measure resampled the detector on a 1 ns grid, where the 3.5 and 4.5 GHz residue aliased to about -18 mV, so a locked loop read as unlocked.
     - high
     - Averages come from the exact running integral of the simulated waveform.
     - ``tests/measure.test`` case lock-7
   * - B6
     - The coarse detector's 300 ns average reached the +-40 mV window only about 0.9 us after the detector crossed zero, and the timer adds 300 ns, so a loop that locks late still acquired when the data began. At ss_cold with L at -10 % (lock at 1.27 us) the ripple over the PRBS7 was 85 mV and over the PRBS7 with 24 ones 97.9 mV.
     - medium
     - A switched path beside the average resistors makes the average about 100 ns while acquiring, and tracking keeps the full average so that S2 stays fixed. The same case then read 64.8 mV on both rows. P3 later lengthened the tracking average to 600 ns.
     - ``control_ripple`` and ``control_ripple_long_run`` at ss_cold
   * - P1
     - The coarse detector's start state came from an ``.ic`` on its timer. From a 200 ns supply ramp with no ``.ic`` at ss_cold the lock came at 1.47 and 1.53 us and the ripple rose to 84 to 86 mV over the PRBS7 and 97 mV with the run of ones after it.
     - high
     - The timer is inverted so that a discharged capacitor means acquiring, and a start-up hold keeps it there until a replica of the comparator inputs has headroom. Every chain run starts from a 200 ns supply ramp with no initial condition inside daufsk.
     - ``startup_acquiring`` at every corner, ramps of 200 ns and 20 us, bias steady or rising; the chain's ripple rows
   * - P2
     - The timer's lvt pull-ups were driven by comparator outputs that stop 0.16 to 0.2 V below vdd. At ff, 1.98 V, 85 C they leaked 4.3 uA against a 6.8 uA sink and tracking came after 1029 ns instead of 300 ns.
     - high
     - Inverters give the timer full logic levels, the timer devices are plain pfet and nfet, and the pull-down nfets are L=0.5.
     - ``time_to_tracking_hot`` (ota_range at ff_cold with 85 C, at most 400 ns)
   * - P3
     - A long run of one tone looks like detuning to the leave threshold. At ss_cold 100 ones tripped it after 63 bits and gave 13 errors and 160 mV of ripple.
     - medium
     - The tracking average is 600 ns, with the fast path kept while acquiring. The own rows take 31 equal bits, the longest run of a PRBS31 payload, and the tolerated run length is measured by ``make run-length`` and stated in the README.
     - ``control_ripple_long_run`` and ``bit_errors_long_run`` at every corner; ``make run-length``
   * - P4
     - The varactor's 1 um channel is slow at 2 GHz on its inversion edge. With NQS switched on as an estimate, the lock points rose by 0.2 to 0.26 V, and at ss with low R and C, L at -10 %, the chain did not lock.
     - high
     - L=0.35 with the same gate area. The NQS shift is now 0.03 to 0.08 V. At the hot low-capacitance crossings with L at -10 % the tuning gain is 566 MHz/V against 600 MHz/V, after three other sizes were tried, and that stands in ``signoff/pending``.
     - ``make varactor-nqs``; ``make crossings``; chain ``lock_time`` and ``control_margin``
   * - P5
     - The crossings of the ranges (fast and hot, slow with low R and C, typical with both passive extremes) had not been run.
     - medium
     - Every block bench was run at eight crossings and the chain at the two hardest, with both tank errors. Every chain row holds there; rerun at 74d9d49, the least margin is the lock at ff, 1.62 V, 85 C with low R and C and L at -10 %, 1.934 us against 2 us, where the lock time is ill-conditioned and a 5 ps gear run reads 1.764 us. The limiter's limiting at hot low-R crossings is short of its own limit and stands in ``signoff/pending``.
     - ``make crossings``; ``doc/notes/crossed-corners.md``
   * - P6
     - CI took 32 minutes and 204 CPU minutes before any layout or new fault.
     - medium
     - The offset deck is 140 ns with the centre taken as the mean of the two detuned halves, the loop's detector-gain transients are 120 ns, the lock point is found by bisection, the RF-CF fault reruns one loop instead of eight, and the chain and these decks use KLU. The layouts, their faults and the start-up rows were added at the same time, and a clean-clone run still took 46.9 minutes and 244 CPU-minutes, most of it in the 14 chain transients. The chain, offset and loop transients then moved from gear at 10 ps to the trapezoidal rule at 20 ps, which a comparison with gear at 5 ps showed to be as accurate as before (``doc/notes/chain-step.md``); a clean-clone run at 74d9d49 took 24.5 minutes and 124.9 CPU-minutes, and one at dd429c6 22.1 minutes and 113.1 CPU-minutes.
     - the CI time and CPU in the README, from a clean-clone ``.ci/run`` timed with ``/usr/bin/time``
   * - B7
     - The drawn limiter's LVS netlist keeps every finger as its own device. The chain then held about 400 MOSFETs instead of 116 and a run did not finish in 20 minutes.
     - high
     - ``layout/extract.tcl`` extracts capacitance only with parallel fingers merged (M=n) and the junction areas shared out among the devices on each node. Its wiring capacitance equals Magic's own to within 1 fF, and signoff matches it against the schematic.
     - ``lvs`` and ``pex`` of each drawn block; every chain run
   * - B8
     - With merged fingers and the junction areas left on one device of each node, the drawn limiter read 0.66 instead of 0.84 of full output at ss_hot, because the empty areas were filled with the whole node's area on a device that M multiplies.
     - high
     - Areas are shared out per device (``ext2spice -d``).
     - ``limiting_ratio`` of the drawn limiter
   * - B9
     - The drawn limiter's stage nodes carry about 17 fF of wiring against the 3 fF the schematic assumed, and the drawn Gilbert cell's inner nodes about 14 fF. The limiter gives 0.84 of full output at 34 mV at ss_hot (0.90 on the schematic), and the Gilbert swing falls by 6 to 10 %.
     - medium
     - Shorter contacts on the limiter fingers brought the stage nodes from 21 to 17 fF. The chain meets every row on both extracted blocks, and the limiter's budget stays listed.
     - ``limiting_ratio`` and ``offset_at_lock`` of the drawn blocks; chain ``eye_height``
   * - B10
     - On the extracted chain from a supply ramp, ss_cold with L at +10 % locked at 1.62 us and handed over to tracking only after the data had begun, so the coarse detector acquired through the PRBS7. The ripple with the 31 ones was 209 mV against 100 mV.
     - high
     - The timer is 200 ns and the fast path beside the average resistors 40 kohm, which brings the handover at ss_cold from 824 to 608 ns after the detector settles. The same case then read 54.7 mV.
     - ``control_ripple_long_run`` at every corner; ota_range ``handover_ns``
   * - M1
     - The limiter bench stopped on the drawn limiter (``v(x3.gatep)`` invalid), because the extraction named the six inner nets it probes by position. ``make limiter`` had not run since the layout.
     - medium
     - The layout script labels the six nets with their schematic names. Only labels changed, and the drawn limiter's own sign-off gives the same figures (``doc/notes/limiter-layout-inner-labels.md``).
     - ``make limiter``; the ``model_params`` bench, which runs the limiter bench's body
   * - M2
     - ota_range's acquisition transconductance is taken after the OTA has handed over to tracking at tt and ff_cold (its own check reads 0.114 and 0.605 of vdd), so it reads 260 uS at tt against 119 uS with the step held.
     - medium
     - No row uses it. The model takes both transconductances from its OTA sub-deck, which forces each tail step (``doc/notes/ota-range-acquisition-gm.md``).
     - ``benches/model_ota.inc`` in every model bench
   * - M3
     - The model's first phase law, with a constant Q, centred the loop at the tones' geometric mean (1.984 GHz), about 28 mV of vctrl from the bench tank's RMS centre.
     - medium
     - The law carries the bench inductor's loss, and the Q fit uses the same law (``doc/notes/model-tank-centre.md``).
     - ``tests/model_params.test`` fit-q-1 and fit-q-1b; ``make model-test`` chain case
   * - M4
     - The model locked in 1.51 us at tt against the transistors' 1.035 us. The OTA's output current depends on vctrl (163 uA at 0 V, 25 uA from 0.4 to 1.3 V, 12 uA at 1.7 V while acquiring), and the capacitance on vctrl runs from 18.1 to 22.7 pF, where the model had one current and one capacitance.
     - medium
     - The OTA sub-deck measures both on a grid of held output levels, and the model interpolates them. The model now locks in 1.325 us at tt, still 24 to 34 % late at tt and ff_cold and within 1 to 21 % at ss_cold and ss_hot; its eye at ff_cold is 24 % low. Neither is a row, the agreement row is the eye at tt, and both are written down in ``model/README.md``.
     - the ``model`` bench (``lock_us``, ``eye_error_pct``); ``make model-rate``
   * - M5
     - The detector sweep's first cut read 717 mV at 1.5 GHz against 401 mV after 1 us, because the bias and the input common mode were still settling from the supply ramp.
     - low
     - The sweep settles once for 1 us and then steps the tone in one transient (``doc/notes/detector-sweep-settling.md``).
     - ``detector_sweep`` ``det_drift_mv``
   * - M6
     - Every slip in the bias block that comes near closing the model's eye (625 mV against 80 mV) also breaks a block bench that the model reads, which signoff counts as no catch.
     - medium
     - The eye stays a row on the model, and the planted fault draws the OTA's tracking tail at the boost's width, which the model's long-run ripple at tt catches (161.9 mV against 100 mV; ``doc/notes/model-fault.md``).
     - fault ``ota_tracking_tail_wide`` on ``model_ripple_long_run_typical``
   * - D1
     - With the tails off, both Gilbert outputs rise to vdd and each RF-CF divider (700 ohm load, 15 kohm, 45 kohm) draws from vdd to vss, 59 uA at tt and about 64 uA at ff, 1.98 V, 85 C, against the 1 uA power-down target.
     - high
     - Switches at the bottom of both RF-CF dividers, drawn as two devices of 2 um so that the mismatch run sees them, and at both ends of the vcm1 divider (D8).
     - ``powerdown_current`` at every corner and ``powerdown_current_hot``; ``centre_error``, whose OTA carries the switches
   * - D2
     - Pulling nbias to vss in power-down leaves the tails at 26 % after 300 ns and within 10 % only after about 0.68 us, through the gate line's 18 kohm and some 8 pF.
     - high
     - The master diode stays on, so nbias keeps its charge. The pairs are turned off at their gate bias (vcmi and vbl to vss, and the limiter cascodes, D6) and the small tails, the pfet reference leg and the slicer tails by series switches.
     - powerdown ``recover_ns`` (tails back 30 to 80 ns after en); the wake rows
   * - D3
     - A switch sized for a few hundred ohms needs an lvt pfet, which leaks 2.18 uA into vctrl when open at ff, 1.98 V, 85 C. A standard-threshold pair at L=0.15 still leaks 96 nA.
     - high
     - A transmission gate of standard-threshold devices at L=0.5, with no lvt device on vctrl. It is 16 um of pfet and 6 um of nfet (D9). The varactor's well diode is not in the library that signoff loads, and the kit's card makes it negligible, which the datasheet gives as an estimate.
     - ``powerdown_leakage``, ``hold_leakage`` and their hot rows; ``powerdown_step``, ``hold_step``; the planted fault ``hold_not_inverted`` on ``hold_leakage``
   * - D4
     - With the tails off, both detector outputs sit at vdd and vctrl is still, so the chain's lock condition already holds when en rises, and a bias that never comes back reads a lock near 0 us.
     - medium
     - The wake's lock search starts only once the slicer-input swing is back above 80 mV.
     - ``tests/measure.test`` wake cases; the wake rows
   * - D5
     - A wake bench that first locks from a rail, sleeps and wakes is about 5.2 us at the 20 ps step, some 10 CPU-minutes alone, with CI already near 160 CPU-minutes.
     - medium
     - The wake bench starts with en low and vctrl held 50 mV off the chain's lock point through the start switch, 2.0 us in all. The open-mirror fault moved from a chain run to ``ota_acquisition_current``, on the short hold_leak bench.
     - CI time and CPU in the README
   * - D6
     - The limiter's stages 2 and 3 are DC-coupled. With vcmi at vss only stage 1 turns off, its outputs rise to vdd, and the pairs of stages 2 and 3 are fully on: 2.63 mA a limiter at tt with en at 0.
     - high
     - The cascode gates of all three stages leave vdd for a port of their own, vcas, which the bias block drives to vdd through a pfet with a 1.8 pF MIM, and to vss in power-down. The limiter is redrawn and signed off again with unchanged figures (``doc/notes/limiter-power-down.md``).
     - ``signoff/limiter.toml``; ``powerdown_current``
   * - D7
     - Pulling the coarse detector's comparator outputs low in power-down, their outside state, drew 197 uA at tt, because with the detector at vdd both inputs of each comparator are on and carry the mirror's current into the held output.
     - high
     - The outputs are pulled high, inside the window, where no comparator node conducts. The start-up hold is held at vdd, which keeps the timer in acquisition (``doc/notes/modes-comparator-outputs.md``).
     - ``powerdown_current``; ``startup_acquiring``; the wake rows
   * - D8
     - With a switch at the bottom of the vcm1 divider alone, vcm1 rises to vdd with a time constant of about 0.3 us in power-down. C1 and the varactor carried that ramp into vctrl, which read 47 nA at tt and 72 nA at ss_hot on the power-down bench.
     - medium
     - Switches at both ends, so vcm1 keeps its level through a power-down (``doc/notes/modes-vcm1-divider.md``).
     - ``powerdown_leakage``; ``powerdown_current``
   * - D9
     - At ss_cold both devices of a 3 um and 1 um switch sit near threshold with vctrl at the lock points. 24 uA needs 0.57 V across the switch at 1.1 V, which takes the OTA's input device out of saturation.
     - medium
     - 16 um of pfet and 6 um of nfet. The OTA is a current source, so the drop costs only swing while it slews, and the open leakage stays at pA (``doc/notes/modes-filter-switch.md``).
     - ``loop_phase_margin``; ota_range ``vctrl_low`` and ``vctrl_high``; chain ``lock_time`` at ss_cold
   * - D10
     - The chain decks named their start switch's control ``hold``, and the loop's OTA deck the node behind its 1 MH inductor, so both landed on the new hold port. The loop bench read the OTA's response at -130 dB and found no crossover.
     - medium
     - Renamed ``start`` and ``anchor``. Every bench drives en and hold from a kit tie cell or buffer (``doc/notes/modes-bench-net-names.md``).
     - ``loop_phase_margin``; chain rows from VDD
   * - D11
     - A warm start from 50 mV above the lock point at ss_hot did not lock within the 1 us preamble (detector average -15.1 and -17.0 mV at its end, L at -10 and +10 %). The start-up hold released 5 ns after en, before the detector carried signal, so the timer counted its 200 ns through the dead time and the wake transient and left the loop on the 6 uA step with the detector at about -35 mV.
     - high
     - An RC on en holds the start-up hold for 85 to 170 ns after en, so the timer counts only once the front end is back. ``make wake`` then locks every corner, tank end and side within 1 us, the slowest in 0.904 us (``doc/notes/wake-slow-from-above.md``).
     - ``wake_lock_time_typical``; ``make wake`` at every corner
   * - M7
     - With the switch to the filter capacitor in place the model did not lock at ss_cold (2.81 us, detector average 141 and 224 mV at the preamble's end). Its OTA gm was the tangent at zero current, where the switch near threshold flattens the curve (37.4 uS against 117.7 uS at tt).
     - medium
     - The OTA sub-deck takes gm as the secant from -20 to +20 mV. The model then locks at ss_cold in 1.73 and 1.82 us against 1.41 and 1.62 us on the transistors (``doc/notes/model-ota-switch-slope.md``).
     - ``make hold-run`` at every corner; ``model_agreement``
   * - E1
     - At ff, 1.62 V, 85 C, low R and C, L -10 % from 0 V, the detector's preamble average is 165 mV against 444 mV at tt, so the OTA input stays inside the pair's linear range and the loop never slews at 24 uA. vctrl approaches its lock point with a time constant near 0.4 us, and the lock reads 1.934 us with the detector average at 14.35 mV against the 15 mV threshold.
     - high
     - The pair was W=20 L=4, moderately inverted at 12 uA a side with a linear range near +-190 mV at its gates, so the same shortfall slowed ss_cold with L at +10 % (1.623 us). It is now W=80 L=4, near weak inversion, which halves the linear range and raises the transconductance about 2.5 times, and the RF-CF dividers are halved to 7.5 and 22.5 kohm for its larger gates. A steered boost was built and run in four versions and not kept, because its lagged end overshot and left the loop tracking with a residual (``doc/notes/ota-acquisition-slew.md``). Below a detector average of about 150 mV the approach is still linear, not at full current.
     - ``lock_time_hot_low_r`` and ``detector_residual_hot_low_r``; ``lock_time_margin`` and ``lock_time_margin_from_vdd``; ``make crossings-chain``
   * - E2
     - At fs, 1.98 V, 85 C, L +10 % from VDD, vctrl stands still at 0.687 V from 1.9 to 2.0 us with the detector average at -13.4 mV, and the lock reads 1.867 us with 1.6 mV to spare. The OTA reaches 0.37 V there, so this is the five-transistor OTA's systematic offset, which grows with the distance between vctrl and the mirror's diode node.
     - high
     - Reduced, not mended. With the pair at W=80 L=4 the residual there is -11.8 mV (lock 1.542 us), and at ff, 1.98 V, 85 C, low R and C, -14.0 mV (lock 1.797 us), where d3efcaf did not lock (-24.3 mV). Mirror and pair sizes, a lower divider and a second RF-CF pole left it above 10 mV, and a larger mirror made it worse in the chain while it made the held-output offset better, so part of it is dynamic (``doc/notes/ota-static-error.md``). It stands in ``signoff/pending``. The locked corners and the hot low-R crossing hold 7.5 mV.
     - ``detector_residual`` and ``detector_residual_from_vdd`` at every locked corner; ``detector_residual_hot_low_r``; ``make crossings-chain``
   * - A1
     - Steered boost: a one-shot pass still overshoots by slew times the 70 ns lag, about 84 mV of vctrl and -130 mV of average at 2 V/V, near the far window, and a far trip would re-arm it.
     - high
     - Seen on the chain: 40 to 100 mV of average past the window edge, 30 to 55 mV with a 15 ns average while steering. The loop then tracked with a residual and missed 2 us at ss_hot, so steering was not kept (``doc/notes/ota-acquisition-slew.md``).
     - the runs of that note; ``lock_time`` and ``lock_time_margin`` on the OTA that was kept
   * - A2
     - Steered boost: in payload the 70 ns average follows the data, so after a far trip a steering pass would follow a run of one tone and move vctrl up to about 190 mV.
     - high
     - The latches were cleared only in the start-up hold, so a far trip re-acquired on the pair. Steering was not kept.
     - ``control_ripple_long_run`` and ``bit_errors_long_run``; no run forced a far trip
   * - A3
     - Steered boost: a warm start 50 mV off the lock point leaves the window where the detector gain exceeds about 0.8 V/V, and the pass ends about as far past lock.
     - medium
     - Steering was not kept. The warm start on the kept OTA runs the pair alone.
     - ``wake_lock_time_typical``; ``make wake`` on 51c2f3b, every corner within 0.653 us
   * - A4
     - Steered boost: latch state on a supply ramp is undefined, and a transient at the start-up release could spend the pass.
     - medium
     - Both latches were cleared by the start-up hold and steering needed the hold released. The ramp exposed a fault of a shared steering node instead (``doc/notes/ota-steering-shared-node.md``). Steering was not kept.
     - ``startup_acquiring``; the chain rows from 0 V
   * - A5
     - 1.2 V/us is not assured: 18 uA on 20 pF +11.5 % gives 0.81 V/us, and the filter switch conducts poorly at ss_cold, a possible cause of the 0.82 V/us seen there.
     - medium
     - The switch passes 21.4 uA at ss_cold with vctrl at 1.0 V, and the slow slew came from the pair's linear range: with the pair near weak inversion ss_cold slews at 1.1 V/us.
     - ``ota_acquisition_current``; ``lock_time_margin``
   * - A6
     - Halving the mirror's output conductance alone cannot reach 7.5 mV at fs, 1.98 V, 85 C.
     - medium
     - Confirmed. Longer mirrors and pairs were measured with the output held, and a larger mirror made the chain's residual worse (``doc/notes/ota-static-error.md``). Pending.
     - ``make crossings-chain`` at fs; ``signoff/pending``
   * - A7
     - The centre-error row misses the systematic offset, which at the highest lock point could add some 22 MHz to the 20 MHz of mismatch.
     - high
     - The offset bench is unchanged and runs at ss_cold, where the lock points sit near the mirror's balance. The systematic part at lock is what the detector residual rows measure at every locked corner and at the hot low-R crossing, within 7.5 mV (about 9 MHz).
     - ``centre_error``; ``detector_residual`` and ``detector_residual_from_vdd``
   * - A8
     - Stability with a detector gain up to 2 V/V and a longer mirror is not shown, and the forced-step .ac does not cover steering.
     - medium
     - The loop bench reruns both steps at every corner with the kept OTA. Steering and the longer mirror were not kept.
     - ``loop_phase_margin``; ``loop_phase_margin_typical``
   * - A9
     - At the hot low-R crossing the limiters stop limiting and the tuning gain is 566 MHz/V, so steering hides the cause, and with unequal tones a zero average is not the centre.
     - medium
     - The limiter's gain and the tuning gain there stay listed in ``signoff/pending`` after their own three attempts. The chain there has no bit errors, and the eye and residual are recorded.
     - ``lock_time_hot_low_r``; ``detector_residual_hot_low_r``; ``make crossings-chain``
   * - A10
     - Steering has no clamp, so a centre outside the varactor's range parks vctrl near a rail.
     - low
     - Steering was not kept. A centre outside the range parks vctrl at the OTA's limit as before.
     - the model's self-check of far centres; ``make stretch-chain``
   * - A11
     - Unspecified: the boost's path after the pass, hold during a pass, and the 70 ns average, windows and timer, which the architecture leaves out.
     - medium
     - Steering was not kept. The coarse detector's average, windows and timer are described in the OTA's netlist and the notes on the late handover and the run threshold.
     - ``hold_leakage``; ``hold_step``; ``make hold-chain`` was not run again
   * - A12
     - New rows at the crossing and the skewed corners would add many chain runs to CI, and the model lacks steering.
     - low
     - One chain run was added (the hot low-R crossing). The skewed corners and every other crossing run in ``make crossings-chain``. Steering was not kept, so the model needs none.
     - the CI time in the README
   * - A13
     - Cheaper alternative: a second RF-CF pole would cut the preamble's ripple at the OTA's input and give the pair its transconductance back.
     - low
     - Run with a W=40 L=2 pair: 20 kohm and 0.5 pF at the pair's gates slowed the final approach at ss_cold (1.616 and 1.55 us against 1.475 and 1.285 us) and moved the residual at fs by 1.4 mV, so it was not kept.
     - the runs of ``doc/notes/ota-acquisition-slew.md``
   * - L1
     - Each limiter load's 0.6 mA passed through one via2 cut on its drain strap, one under the load and two via1 cuts, against 0.48 mA a via2 cut and 0.29 mA a via1 cut at 90 C, with no second cut on the signal path.
     - high
     - Three via2 side by side on every strap a load's current crosses, six via1 and six via2 under each load. Every drawn block's note has a table of its current paths against the standard-cell LEF's figures.
     - ``signoff run signoff/limiter.toml`` (DRC, LVS, rows); the tables in the layout notes, counted on the GDS
   * - L2
     - The extraction put the MIM top plate's own met4-over-met3 overlap across every MIM: 13.4 fF on each limiter input MIM, 6.2 fF on each Gilbert coupling MIM and 18.0 fF on each Gilbert load MIM, about 4 %.
     - medium
     - The extraction takes each MIM cell's own coupling, extracted alone, off the capacitor between its two nets and keeps what the wiring adds. The limiter's rows moved from 0.8407 to 0.8391 and 4.157 to 4.119 deg, the Gilbert cell's offset from -0.338 to 0.558 mV to -0.331 to 0.572 mV.
     - ``tests/mim_coupling.test``; ``doc/notes/layout-mim-coupling.md``; the limiter's and Gilbert cell's own rows
   * - L3
     - The Gilbert tails sat side by side with centroids 8.6 um apart, and each load was one segment, the two 7.2 um apart.
     - low
     - The tails are one nf=20 row with drain strips A B B A A B B A A B (centroids 0.3 um apart), and each load is two series segments in a cross-coupled quad with a common centroid.
     - ``offset_at_lock`` on the drawn Gilbert cell; the chain's ``centre_error``
   * - L4
     - The tracks ran lop, lon, rfp, rfn, so lon sat beside rfp (1.63 fF), and lon and rfn ran 5.6 um further than lop and rfp.
     - low
     - A vss track between the pairs and one outside each, and all four tracks equally long. lon to rfp is now 0.17 fF.
     - ``offset_at_lock`` on the drawn Gilbert cell; ``doc/notes/gilbert-layout.md``
   * - N1
     - The extraction writes each varactor half as 60 fingers of 10.5 um (M=60), where the schematic has one device of W=630 um with nf=60, and the kit's pfet card treats the two differently near flat band. The centre at vctrl = 0 fell by 28 to 47 MHz (4 MHz of it wiring), which leaves 4.7 MHz above 2016 MHz at ss_cold with L at +10 % and both limiters drawn.
     - medium
     - None to the circuit. The chain simulates the drawn form. The discriminator's own row holds the centre at vctrl = 0 with L at +10 % above 2016 MHz at every corner.
     - ``centre_at_zero`` in ``signoff/discriminator.toml``; the chain's lock rows from 0 V with L at +10 %; ``doc/notes/discriminator-layout-finger-merge.md``
   * - N2
     - Each varactor finger is contacted at one end, some 8 ohm of gate resistance a half and a Q near 10 at 2 GHz, and no run sees it (the card has no gate resistance and the extraction is capacitance only). A scratch chain run at tt with 8 ohm a half read the eye 16 % low (552 against 657 mV).
     - medium
     - Not fixed. Contacts at both ends would bring it near 2 ohm but add 8 to 15 fF on each V2 node, which the centre at vctrl = 0 has no room for (N1). The eye keeps a wide margin over its row.
     - ``doc/notes/discriminator-varactor-gate-resistance.md`` (a hand run, no row)
   * - N3
     - Merged fingers carried one finger's mismatch: the card sizes its sample by sqrt(l*w*mult) with w one finger's width and mult at 1, so the OTA pair's threshold mismatch read sqrt(8) times the schematic's.
     - medium
     - The extraction adds mult=N to every merged transistor.
     - ``tests/merged_devices.test``; ``centre_error``
   * - N4
     - The drawn OTA's wiring slows its coarse detector: the hand-back to tracking comes 72 to 130 ns later and the start-up release 35 to 77 ns later over the corners, and the OTA is 51955 um2, three quarters of the blocks' area, most of it routing channels.
     - medium
     - The averages, the comparator outputs, the pair's gates and drive were moved apart or onto short columns of their own (``doc/notes/ota-layout-wire-load.md``). The area stands until the macro is floor-planned.
     - the chain's lock rows at every corner; ``time_to_tracking_hot``; ``startup_acquiring``
   * - N5
     - Under the kit's HSPICE-compatible parsing every point of ota_range's threshold sweep needs gmin stepping, and on the drawn OTA the bench took 20 minutes at tt.
     - low
     - 5 mV steps with KLU read the thresholds within 0.05 mV of 0.5 mV steps, and the bench takes 84 s.
     - ``divider_ratio`` in ``signoff/ota.toml``; ``doc/notes/ota-range-dc-sweep.md``
   * - N6
     - With every block drawn, 7 of 40 mismatch samples of the offset bench at ss_cold stopped on a bit edge with a timestep too small at a device's body node.
     - medium
     - The offset bench damps the trapezoidal rule a little (xmu 0.45), which reads within 0.1 MHz of gear at 5 ps.
     - ``centre_error``; ``doc/notes/offset-timestep.md``
   * - N7
     - The planted OTA faults edited the schematic alone, which no run of the chain's configuration reads once the OTA is drawn.
     - high
     - Three now edit the schematic and the drawn OTA alike and rebuild the layout. The RF-CF capacitor slip cannot be drawn (the generator stops at 30 um) and moved to the OTA's LVS. The loop tolerates the nearest drawable slip, the RF-CF resistors ten times too long, at 46.3 degrees.
     - the faults check of ``signoff/daufsk.toml`` and ``signoff/ota.toml``; ``doc/notes/faults-drawn-ota.md``
   * - N8
     - ngspice's gmin notes, unbuffered on stderr, landed inside a figure's line of the model's OTA sub-deck, and the model's parameters failed to read.
     - low
     - The model's and the loop's command benches keep ngspice's stderr in a log of its own, and both logs are checked for errors.
     - ``model_params`` and ``model`` benches in the sign-off run
   * - C1
     - The start-up and time-to-tracking rows omitted their benches' detector conditions, and the model table named the wrong run.
     - low
     - Both documents name the conditions and the run.
     - ``startup`` and ``ota_range`` benches

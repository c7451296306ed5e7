Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification, the kit's model cards and a behavioural model of the loop. A second reading of the plan added cases S1 to S3. Findings met while building the first circuits are listed as B rows. Each row names the check that now covers it. Where a check still fails, the row says so and the item stands in ``signoff/pending``.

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
     - ``make ota-range``; chain ``lock_time``; ``loop_phase_margin``. The planted fault that opens the OTA mirror is not built yet (pending).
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
     - chain ``lock_time``; the mirror-open fault (pending)
   * - R7
     - The limiters were budgeted from 45 mV, but V2 at 1.75 GHz with L at -10 % is only about 34 mV. Unequal tone amplitudes at V2 then shift the detector average by about 40 mV.
     - medium
     - Budget from 34 mV, at least 3.2x a stage at 2.25 GHz. The first cut reaches 0.88 of full output at 34 mV at ss_hot and stage 3 gives 2.2 to 3.0x (see the limiter notes).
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

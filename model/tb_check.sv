// Self-checking cases of the model, chosen by +case=chain, dead, tone, rail, sleep, hold or wake
`timescale 1ns / 1fs
`include "daufsk_params.svh"

module tb_check;
    localparam integer PREAMBLE_BITS = 400;
    localparam real BIT_NS = 5.0;
    localparam real RAMP_NS = 200.0;
    localparam real WINDOW_NS = 200.0;
    localparam real MAX_LATENCY_NS = 10.0;
    localparam integer TONE_BITS = 24;
    localparam integer MAX_SAMPLES = 1 << 20;
    localparam real SLEEP_NS = 5000.0;
    localparam integer HOLD_RUN_BITS = 1000;
    localparam real WAKE_NS = 300.0;
    localparam real WAKE_PREAMBLE_NS = 1000.0;
    localparam real WAKE_LOCK_NS = 1000.0;
    localparam real SWING_V = 0.04;
    localparam integer POINTS = `DAUFSK_DISC_POINTS;
    localparam integer LEVELS = `DAUFSK_OTA_LEVEL_POINTS;

    real frequency, phase, supply;
    real amplitude = 0.06;
    real tank_error = 0.0;
    real vctrl;
    logic dout;
    logic en = 1'b1;
    logic hold = 1'b0;

    logic samples [0:MAX_SAMPLES-1];
    integer failures = 0;
    real centre_table [0:POINTS-1] = '{`DAUFSK_DISC_CENTRE_HZ};
    real capacitance [0:LEVELS-1] = '{`DAUFSK_OTA_C_LEVEL_F};
    // detector integral and vctrl at each ns of the wake's lock search
    real search_integral [0:4095];
    real search_level [0:4095];

    fsk_source source (.frequency(frequency), .phase(phase), .supply(supply));

    daufsk dut (
        .vdd(supply), .vss(0.0), .in_frequency(frequency), .in_phase(phase), .in_amplitude(amplitude),
        .tank_error(tank_error), .ibias(50e-6), .en(en), .hold(hold), .vctrl(vctrl), .dout(dout));

    task automatic fail(input string what);
        $display("FAIL %s", what);
        failures = failures + 1;
    endtask

    task automatic add_preamble(input integer count);
        integer k;
        for (k = 0; k < count; k = k + 1) source.add_bit((k + 1) % 2);
    endtask

    // PRBS7, x^7 + x^6 + 1, seed all ones, as the chain's packet has it
    task automatic add_prbs7;
        logic [6:0] state;
        integer k;
        state = 7'h7f;
        for (k = 0; k < 127; k = k + 1) begin
            source.add_bit(state[6]);
            state = {state[5:0], state[6] ^ state[5]};
        end
    endtask

    // lock point of the centre table: where the centre falls through the tones' RMS frequency
    function automatic real table_lock(input real lerr);
        real target;
        integer k;
        target = $sqrt(0.5 * (1.75e9 * 1.75e9 + 2.25e9 * 2.25e9)) * $sqrt(1.0 + lerr);
        for (k = 0; k < POINTS - 1; k = k + 1)
            if (centre_table[k] >= target && centre_table[k+1] < target)
                return (k + (centre_table[k] - target) / (centre_table[k] - centre_table[k+1])) * `DAUFSK_DISC_VSTEP_V;
        $fatal(1, "tb_check: the centre table never falls through %.4g Hz", target);
        return 0.0;
    endfunction

    // vctrl change that the leakage out of it gives over a time, at the largest and least capacitance
    task automatic leakage_bounds(input real seconds, output real low, output real high);
        real least, most, leak;
        integer k;
        least = capacitance[0];
        most = capacitance[0];
        for (k = 1; k < LEVELS; k = k + 1) begin
            least = capacitance[k] < least ? capacitance[k] : least;
            most = capacitance[k] > most ? capacitance[k] : most;
        end
        leak = -`DAUFSK_VCTRL_LEAK_A;
        low = leak * seconds / (leak > 0.0 ? most : least);
        high = leak * seconds / (leak > 0.0 ? least : most);
    endtask

    initial begin : bench
        string test_case, bit_path;
        integer dt_ps, start_high, n, k, shift, errors, best, check_from, check_bits, first_sample, steps_per_bit;
        integer bad_level, tracking_lost, widest, run, lock_step, before_step, after_step, ones_step, ones_end_step;
        integer preamble_bits, from_given, bits_given, starting, low_dout, live_detector, steps_per_ns, search_step, search_count;
        real t_ns, reset_ns, preamble_end_ns, stop_ns, det_sum, det_count, det_average, control_at_lock;
        real tone_start_ns, tone_end_ns, control_before, control_after, expected, moved, rail, rail_lowest, rail_highest;
        real sleep_from_ns, wake_at_ns, hold_at_ns, span_from_ns, span_to_ns, low, high, start_offset, start_level;
        real control_ones_start, control_ones_end, swing_ns, running, control_mean, lock_ns, average;
        logic tracking_at_lock;

        if (!$value$plusargs("case=%s", test_case)) $fatal(1, "tb_check: +case=chain, dead, tone, rail, sleep, hold or wake is required");
        if (!$value$plusargs("amp=%f", amplitude)) amplitude = 0.06;
        if (!$value$plusargs("lerr=%f", tank_error)) tank_error = 0.0;
        if (!$value$plusargs("start_high=%d", start_high)) start_high = 0;
        if (!$value$plusargs("dt_ps=%d", dt_ps)) dt_ps = 10;
        if (!$value$plusargs("start_offset=%f", start_offset)) start_offset = -0.05;
        from_given = $value$plusargs("check_from=%d", check_from);
        bits_given = $value$plusargs("check_bits=%d", check_bits);
        source.bit_ns = BIT_NS;
        source.ramp_ns = RAMP_NS;
        steps_per_bit = $rtoi(BIT_NS * 1000.0 / dt_ps + 0.5);
        if (steps_per_bit * dt_ps != BIT_NS * 1000.0) $fatal(1, "tb_check: +dt_ps=%0d does not divide the bit", dt_ps);
        steps_per_ns = $rtoi(1000.0 / dt_ps + 0.5);
        if (steps_per_ns * dt_ps != 1000) $fatal(1, "tb_check: +dt_ps=%0d does not divide a nanosecond", dt_ps);

        // stimulus, and en and hold: en is low from sleep_from_ns until wake_at_ns
        preamble_bits = PREAMBLE_BITS;
        sleep_from_ns = 1.0e30;
        wake_at_ns = 1.0e30;
        hold_at_ns = 1.0e30;
        if (test_case == "tone") begin
            add_preamble(PREAMBLE_BITS);
            for (k = 0; k < TONE_BITS; k = k + 1) source.add_bit(1'b1);
            for (k = 0; k < 100; k = k + 1) source.add_bit((k + 1) % 2);
        end else if (test_case == "dead") begin
            add_preamble(PREAMBLE_BITS);
        end else if (test_case == "chain" || test_case == "rail") begin
            if (!$value$plusargs("bits=%s", bit_path)) $fatal(1, "tb_check: case %s needs +bits=FILE", test_case);
            source.read_bits(bit_path);
        end else if (test_case == "sleep") begin
            // The preamble goes on through the power-down, so only en stops the chain. en
            // falls at the first step after the preamble with dout high (see the loop).
            add_preamble(PREAMBLE_BITS + $rtoi(SLEEP_NS / BIT_NS) + 2);
        end else if (test_case == "hold") begin
            add_preamble(PREAMBLE_BITS);
            add_prbs7();
            for (k = 0; k < HOLD_RUN_BITS; k = k + 1) source.add_bit(1'b1);
            add_prbs7();
            hold_at_ns = PREAMBLE_BITS * BIT_NS;
            if (!bits_given) check_bits = 127 + HOLD_RUN_BITS + 127;
        end else if (test_case == "wake") begin
            // en low from the start with vctrl held off the lock point, then a 1 us preamble
            preamble_bits = $rtoi((WAKE_NS + WAKE_PREAMBLE_NS) / BIT_NS);
            add_preamble(preamble_bits);
            add_prbs7();
            sleep_from_ns = 0.0;
            wake_at_ns = WAKE_NS;
        end else begin
            $fatal(1, "tb_check: unknown case '%s'", test_case);
        end
        if (!from_given) check_from = preamble_bits;
        if (!bits_given && test_case != "hold") check_bits = 127;
        if ((test_case == "chain" || test_case == "hold" || test_case == "wake") && check_from + check_bits > source.count)
            $fatal(1, "tb_check: the bits to check run past the %0d bits sent", source.count);

        preamble_end_ns = preamble_bits * BIT_NS;
        stop_ns = source.count * BIT_NS + 20.0;
        reset_ns = RAMP_NS > `DAUFSK_COARSE_RELEASE_S * 1e9 ? RAMP_NS : `DAUFSK_COARSE_RELEASE_S * 1e9;
        tone_start_ns = preamble_end_ns;
        tone_end_ns = preamble_end_ns + TONE_BITS * BIT_NS;
        first_sample = $rtoi(check_from * BIT_NS * 1000.0 / dt_ps + 0.5);
        lock_step = $rtoi(preamble_end_ns * 1000.0 / dt_ps + 0.5);
        if (test_case == "tone") begin
            span_from_ns = tone_start_ns;
            span_to_ns = tone_end_ns + 50.0;
        end else if (test_case == "sleep") begin
            span_from_ns = 1.0e30;
            span_to_ns = 1.0e30;
        end else begin
            span_from_ns = hold_at_ns + 10.0;
            span_to_ns = stop_ns - 10.0;
        end
        before_step = -1;
        after_step = -1;
        if (test_case == "tone" || test_case == "hold") begin
            before_step = $rtoi(span_from_ns * 1000.0 / dt_ps + 0.5);
            after_step = $rtoi(span_to_ns * 1000.0 / dt_ps + 0.5);
        end
        ones_step = $rtoi((preamble_end_ns + 127 * BIT_NS) * 1000.0 / dt_ps + 0.5);
        ones_end_step = ones_step + HOLD_RUN_BITS * steps_per_bit;
        det_sum = 0.0;
        det_count = 0.0;
        bad_level = 0;
        tracking_lost = 0;
        low_dout = 0;
        live_detector = 0;
        rail_lowest = 1.0e9;
        rail_highest = -1.0e9;
        control_before = 0.0;
        control_after = 0.0;
        control_ones_start = 0.0;
        control_ones_end = 0.0;
        swing_ns = -1.0;
        search_step = -1;
        search_count = 0;
        running = 0.0;

        // the bench switch holds vctrl through the ramp and until en is first high
        start_level = test_case == "wake" ? table_lock(tank_error) + start_offset : 0.0;
        starting = start_high == 1 || test_case == "wake";
        if (start_high == 1) force dut.centering.control = supply;
        else if (test_case == "wake") force dut.centering.control = start_level;
        n = 0;
        t_ns = 0.0;
        while (t_ns <= stop_ns + 1e-6) begin
            source.update(t_ns);
            if (test_case == "sleep" && sleep_from_ns > stop_ns && t_ns >= preamble_end_ns && dout === 1'b1) begin
                sleep_from_ns = t_ns;
                span_from_ns = sleep_from_ns + 10.0;
                span_to_ns = sleep_from_ns + SLEEP_NS;
                before_step = $rtoi(span_from_ns * 1000.0 / dt_ps + 0.5);
                after_step = $rtoi(span_to_ns * 1000.0 / dt_ps + 0.5);
            end
            en = t_ns < sleep_from_ns || t_ns >= wake_at_ns;
            hold = t_ns >= hold_at_ns;
            if (starting && t_ns >= RAMP_NS && en) begin
                starting = 0;
                release dut.centering.control;
            end

            // defined outputs after reset
            if (t_ns >= reset_ns && ($isunknown(dout) || vctrl != vctrl || dut.det != dut.det)) begin
                if (bad_level == 0) $display("FAIL undefined output at %.3f ns: dout %b, vctrl %f", t_ns, dout, vctrl);
                bad_level = bad_level + 1;
            end

            // detector average over the last window of the preamble
            if (t_ns > preamble_end_ns - WINDOW_NS && t_ns <= preamble_end_ns) begin
                det_sum = det_sum + dut.det;
                det_count = det_count + 1.0;
            end
            if (n == lock_step) begin
                tracking_at_lock = dut.tracking;
                control_at_lock = vctrl;
            end

            if (n >= first_sample && n - first_sample < MAX_SAMPLES) samples[n - first_sample] = dout;
            if (n == before_step) control_before = vctrl;
            if (n == after_step) control_after = vctrl;
            if (n == ones_step) control_ones_start = vctrl;
            if (n == ones_end_step) control_ones_end = vctrl;
            if (test_case == "tone" && t_ns > tone_start_ns && t_ns < tone_end_ns + 50.0 && dut.tracking !== 1'b1)
                tracking_lost = tracking_lost + 1;
            if (t_ns >= stop_ns - 500.0) begin
                rail_lowest = vctrl < rail_lowest ? vctrl : rail_lowest;
                rail_highest = vctrl > rail_highest ? vctrl : rail_highest;
            end

            // power-down: dout low past the slicer's delay, both detector outputs at one level
            if (t_ns >= sleep_from_ns + 1.0 && t_ns < wake_at_ns) begin
                if (dout !== 1'b0) low_dout = low_dout + 1;
                if (t_ns >= sleep_from_ns + 50.0 && (dut.slicer_in > 1e-3 || dut.slicer_in < -1e-3)) live_detector = live_detector + 1;
            end

            // The wake's lock search starts once the slicer input swings again, since with
            // the tails off the detector reads zero and vctrl stands still.
            if (test_case == "wake" && t_ns >= wake_at_ns && swing_ns < 0.0 && (dut.slicer_in >= SWING_V || dut.slicer_in <= -SWING_V)) begin
                swing_ns = t_ns;
                search_step = n + (steps_per_ns - n % steps_per_ns) % steps_per_ns;
            end
            if (search_step >= 0 && n >= search_step && t_ns <= preamble_end_ns + 1e-6) begin
                if ((n - search_step) % steps_per_ns == 0) begin
                    k = (n - search_step) / steps_per_ns;
                    if (k > 4095) $fatal(1, "tb_check: the lock search outgrew its record");
                    search_integral[k] = running;
                    search_level[k] = vctrl;
                    search_count = k + 1;
                end
                running = running + dut.det * dt_ps * 1e-3;
            end

            n = n + 1;
            t_ns = n * dt_ps * 1e-3;
            #(dt_ps * 1e-3);
        end

        if (bad_level > 0) fail($sformatf("%0d steps with an undefined output after %.1f ns", bad_level, reset_ns));
        det_average = det_count > 0.0 ? det_sum / det_count : 0.0;
        $display("det_average_mv = %.3f", det_average * 1e3);
        $display("vctrl_lock_v = %.4f", control_at_lock);

        // the loop is locked before the power-down, the hold or the PRBS7
        if (test_case == "chain" || test_case == "sleep" || test_case == "hold" || test_case == "wake") begin
            if (det_average > 0.015 || det_average < -0.015) fail("the detector average at the end of the preamble is outside 15 mV");
            if (tracking_at_lock !== 1'b1) fail("the coarse detector is not tracking at the end of the preamble");
        end

        if (test_case == "chain" || test_case == "hold" || test_case == "wake") begin
            // fewest errors over the latencies, data compared as sent; the latency is the
            // middle of the widest run of latencies with that count
            best = check_bits + 1;
            widest = 0;
            run = 0;
            for (shift = 0; shift * dt_ps <= MAX_LATENCY_NS * 1000.0; shift = shift + 1) begin
                errors = 0;
                for (k = 0; k < check_bits; k = k + 1)
                    if (samples[k * steps_per_bit + steps_per_bit / 2 + shift] !== source.sent[check_from + k]) errors = errors + 1;
                if (errors < best) begin
                    best = errors;
                    widest = 0;
                    run = 0;
                end
                run = errors == best ? run + 1 : 0;
                if (run > widest) begin
                    widest = run;
                    first_sample = shift - (run - 1) / 2;
                end
            end
            $display("bit_errors = %0d", best);
            $display("latency_ns = %.3f", first_sample * dt_ps * 1e-3);
            if (best != 0) fail($sformatf("%0d wrong bits over the %0d checked", best, check_bits));
        end

        // zero OTA current: vctrl stays at 0 V and the detector stays far from zero
        if (test_case == "dead") begin
            if (rail_highest > 1e-6 || rail_lowest < -1e-6) fail("vctrl moved with no OTA current");
            if (det_average < 0.015 && det_average > -0.015) fail("the detector average looks locked with no OTA current");
        end

        // a run of ones pulls the centre up, so vctrl falls at the tracking slew
        if (test_case == "tone") begin
            expected = -`DAUFSK_OTA_I_TRACK_A * TONE_BITS * BIT_NS * 1e-9 / `DAUFSK_OTA_C_F;
            moved = control_after - control_before;
            $display("tone_moved_mv = %.3f", moved * 1e3);
            $display("tone_expected_mv = %.3f", expected * 1e3);
            if (tracking_at_lock !== 1'b1) fail("the coarse detector is not tracking before the tone");
            if (tracking_lost > 0) fail("the tone took the coarse detector out of tracking");
            if (moved > 0.8 * expected || moved < 1.2 * expected) fail("the tone moved vctrl by other than 0.8 to 1.2 times the tracking slew over its length");
        end

        // a centre beyond the varactor's range parks vctrl on the rail it pushes towards
        if (test_case == "rail") begin
            rail = tank_error > 0.0 ? `DAUFSK_OTA_VCTRL_LOW_V : `DAUFSK_OTA_VCTRL_HIGH_V;
            $display("rail_v = %.4f", rail);
            $display("vctrl_end_v = %.4f to %.4f", rail_lowest, rail_highest);
            if (tank_error == 0.0) fail("the rail case needs a nonzero +lerr");
            // The OTA sources current near the bottom of the window whenever its input is
            // only weakly reversed, so there vctrl rides up to 10 mV above the rail with the bits.
            if (rail_lowest < rail - 1e-3 || rail_highest > rail + (tank_error > 0.0 ? 10e-3 : 1e-3))
                fail("vctrl is not held at the rail over the last 500 ns");
        end

        // with the switch open vctrl moves by the leakage alone, over the capacitance's range
        if (test_case == "sleep" || test_case == "hold") begin
            leakage_bounds((span_to_ns - span_from_ns) * 1e-9, low, high);
            moved = control_after - control_before;
            $display("open_ns = %.1f", span_to_ns - span_from_ns);
            $display("open_moved_uv = %.4f", moved * 1e6);
            $display("open_leakage_uv = %.4f to %.4f", low * 1e6, high * 1e6);
            if (moved < low - 1e-9 || moved > high + 1e-9) fail("vctrl moved by other than the leakage into the filter capacitance while its switch was open");
        end

        if (test_case == "sleep") begin
            if (sleep_from_ns > stop_ns) fail("dout was never high after the preamble, so en never fell");
            $display("sleep_from_ns = %.3f", sleep_from_ns);
            $display("dout_not_low_steps = %0d", low_dout);
            if (low_dout > 0) fail($sformatf("dout was not low for %0d steps of the power-down", low_dout));
            if (live_detector > 0) fail($sformatf("the slicer input was off zero for %0d steps of the power-down", live_detector));
        end

        if (test_case == "hold") $display("hold_drift_mv = %.6f", (control_ones_end - control_ones_start) * 1e3);

        // lock from the first window after the swing is back, as measure::lock_time reads it
        if (test_case == "wake") begin
            $display("start_v = %.4f", start_level);
            $display("swing_back_ns = %.3f", swing_ns - wake_at_ns);
            lock_ns = -1.0;
            k = $rtoi(WINDOW_NS);
            if (search_count > k) begin
                control_mean = 0.0;
                for (n = search_count - k; n < search_count; n = n + 1) control_mean = control_mean + search_level[n];
                control_mean = control_mean / k;
                for (n = search_count - 1; n >= k; n = n - 1) begin
                    average = (search_integral[n] - search_integral[n - k]) / WINDOW_NS;
                    if (average > 0.015 || average < -0.015 || search_level[n] - control_mean > 0.05 || control_mean - search_level[n] > 0.05) break;
                    lock_ns = search_step * dt_ps * 1e-3 + n;
                end
            end
            if (lock_ns < 0.0) fail("no lock within the 1 us preamble after en rose");
            else begin
                $display("wake_lock_us = %.4f", (lock_ns - wake_at_ns) * 1e-3);
                if (lock_ns - wake_at_ns > WAKE_LOCK_NS) fail("the lock came later than 1 us after en rose");
            end
        end

        if (failures > 0) $fatal(1, "tb_check: case %s failed %0d checks", test_case, failures);
        $display("PASS case %s", test_case);
        $finish;
    end
endmodule

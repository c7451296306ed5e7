// Self-checking cases of the model, chosen by +case=chain, dead, tone or rail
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

    real frequency, phase, supply;
    real amplitude = 0.06;
    real tank_error = 0.0;
    real vctrl;
    logic dout;

    logic samples [0:MAX_SAMPLES-1];
    integer failures = 0;

    fsk_source source (.frequency(frequency), .phase(phase), .supply(supply));

    daufsk dut (
        .vdd(supply), .vss(0.0), .in_frequency(frequency), .in_phase(phase), .in_amplitude(amplitude),
        .tank_error(tank_error), .ibias(50e-6), .vctrl(vctrl), .dout(dout));

    task automatic fail(input string what);
        $display("FAIL %s", what);
        failures = failures + 1;
    endtask

    initial begin : bench
        string test_case, bit_path;
        integer dt_ps, start_high, n, k, shift, errors, best, check_from, check_bits, first_sample, steps_per_bit;
        integer bad_level, tracking_lost, widest, run, lock_step, before_step, after_step;
        real t_ns, reset_ns, preamble_end_ns, stop_ns, det_sum, det_count, det_average, control_at_lock;
        real tone_start_ns, tone_end_ns, control_before, control_after, expected, moved, rail, rail_lowest, rail_highest;
        logic tracking_at_lock;

        if (!$value$plusargs("case=%s", test_case)) $fatal(1, "tb_check: +case=chain, dead, tone or rail is required");
        if (!$value$plusargs("amp=%f", amplitude)) amplitude = 0.06;
        if (!$value$plusargs("lerr=%f", tank_error)) tank_error = 0.0;
        if (!$value$plusargs("start_high=%d", start_high)) start_high = 0;
        if (!$value$plusargs("dt_ps=%d", dt_ps)) dt_ps = 10;
        if (!$value$plusargs("check_from=%d", check_from)) check_from = PREAMBLE_BITS;
        if (!$value$plusargs("check_bits=%d", check_bits)) check_bits = 127;
        source.bit_ns = BIT_NS;
        source.ramp_ns = RAMP_NS;
        steps_per_bit = $rtoi(BIT_NS * 1000.0 / dt_ps + 0.5);
        if (steps_per_bit * dt_ps != BIT_NS * 1000.0) $fatal(1, "tb_check: +dt_ps=%0d does not divide the bit", dt_ps);

        // stimulus
        if (test_case == "tone") begin
            for (k = 0; k < PREAMBLE_BITS; k = k + 1) source.add_bit((k + 1) % 2);
            for (k = 0; k < TONE_BITS; k = k + 1) source.add_bit(1'b1);
            for (k = 0; k < 100; k = k + 1) source.add_bit((k + 1) % 2);
        end else if (test_case == "dead") begin
            for (k = 0; k < PREAMBLE_BITS; k = k + 1) source.add_bit((k + 1) % 2);
        end else if (test_case == "chain" || test_case == "rail") begin
            if (!$value$plusargs("bits=%s", bit_path)) $fatal(1, "tb_check: case %s needs +bits=FILE", test_case);
            source.read_bits(bit_path);
        end else begin
            $fatal(1, "tb_check: unknown case '%s'", test_case);
        end
        if (test_case == "chain" && check_from + check_bits > source.count)
            $fatal(1, "tb_check: the bits to check run past the %0d bits sent", source.count);

        preamble_end_ns = PREAMBLE_BITS * BIT_NS;
        stop_ns = source.count * BIT_NS + 20.0;
        reset_ns = RAMP_NS > `DAUFSK_COARSE_RELEASE_S * 1e9 ? RAMP_NS : `DAUFSK_COARSE_RELEASE_S * 1e9;
        tone_start_ns = preamble_end_ns;
        tone_end_ns = preamble_end_ns + TONE_BITS * BIT_NS;
        first_sample = $rtoi(check_from * BIT_NS * 1000.0 / dt_ps + 0.5);
        lock_step = $rtoi(preamble_end_ns * 1000.0 / dt_ps + 0.5);
        before_step = $rtoi(tone_start_ns * 1000.0 / dt_ps + 0.5);
        after_step = $rtoi((tone_end_ns + 50.0) * 1000.0 / dt_ps + 0.5);
        det_sum = 0.0;
        det_count = 0.0;
        bad_level = 0;
        tracking_lost = 0;
        rail_lowest = 1.0e9;
        rail_highest = -1.0e9;
        control_before = 0.0;
        control_after = 0.0;

        if (start_high == 1) force dut.centering.control = supply;
        n = 0;
        t_ns = 0.0;
        while (t_ns <= stop_ns + 1e-6) begin
            source.update(t_ns);
            if (start_high == 1 && t_ns >= RAMP_NS) begin
                start_high = 0;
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
            if (test_case == "tone") begin
                if (n == before_step) control_before = vctrl;
                if (n == after_step) control_after = vctrl;
                if (t_ns > tone_start_ns && t_ns < tone_end_ns + 50.0 && dut.tracking !== 1'b1) tracking_lost = tracking_lost + 1;
            end
            if (t_ns >= stop_ns - 500.0) begin
                rail_lowest = vctrl < rail_lowest ? vctrl : rail_lowest;
                rail_highest = vctrl > rail_highest ? vctrl : rail_highest;
            end

            n = n + 1;
            t_ns = n * dt_ps * 1e-3;
            #(dt_ps * 1e-3);
        end

        if (bad_level > 0) fail($sformatf("%0d steps with an undefined output after %.1f ns", bad_level, reset_ns));
        det_average = det_count > 0.0 ? det_sum / det_count : 0.0;
        $display("det_average_mv = %.3f", det_average * 1e3);
        $display("vctrl_lock_v = %.4f", control_at_lock);

        if (test_case == "chain") begin
            if (det_average > 0.015 || det_average < -0.015) fail("the detector average at the end of the preamble is outside 15 mV");
            if (tracking_at_lock !== 1'b1) fail("the coarse detector is not tracking at the end of the preamble");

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

        if (failures > 0) $fatal(1, "tb_check: case %s failed %0d checks", test_case, failures);
        $display("PASS case %s", test_case);
        $finish;
    end
endmodule

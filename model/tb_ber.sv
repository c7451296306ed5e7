// Bit-error bench of the model: 2 us of 1010, then PRBS15 with input noise (+noise=1 +seed=N)
`timescale 1ns / 1fs

module tb_ber;
    localparam real PREAMBLE_NS = 2000.0;
    localparam real RAMP_NS = 200.0;
    localparam real MAX_LATENCY_NS = 10.0;
    localparam integer SEARCH_BITS = 500;
    localparam integer MAX_SAMPLES = 1 << 20;

    real frequency, phase, supply;
    real amplitude = 0.06;
    real vctrl;
    logic dout;

    logic samples [0:MAX_SAMPLES-1];

    fsk_source source (.frequency(frequency), .phase(phase), .supply(supply));

    daufsk dut (
        .vdd(supply), .vss(0.0), .in_frequency(frequency), .in_phase(phase), .in_amplitude(amplitude),
        .tank_error(0.0), .ibias(50e-6), .en(1'b1), .hold(1'b0), .vctrl(vctrl), .dout(dout));

    initial begin : bench
        integer dt_ps, ber_bits, preamble_bits, steps_per_bit, shifts, noisy, seed;
        integer n, k, shift, errors, best, widest, run, latency, first_step, last_step, next_bit, next_step;
        logic [14:0] state;
        real bit_ns;

        if (!$value$plusargs("ber_bits=%d", ber_bits)) ber_bits = 100000;
        if (!$value$plusargs("amp=%f", amplitude)) amplitude = 0.06;
        if (!$value$plusargs("dt_ps=%d", dt_ps)) dt_ps = 50;
        if (!$value$plusargs("bit_ns=%f", bit_ns)) bit_ns = 5.0;
        if (!$value$plusargs("noise=%d", noisy)) noisy = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (ber_bits < SEARCH_BITS) $fatal(1, "tb_ber: +ber_bits=%0d is fewer than the %0d bits of the latency search", ber_bits, SEARCH_BITS);
        steps_per_bit = $rtoi(bit_ns * 1000.0 / dt_ps + 0.5);
        if (steps_per_bit * dt_ps != bit_ns * 1000.0 || steps_per_bit % 2 != 0)
            $fatal(1, "tb_ber: +dt_ps=%0d does not divide half a bit of %.3f ns", dt_ps, bit_ns);
        preamble_bits = $rtoi(PREAMBLE_NS / bit_ns + 0.5);
        if (preamble_bits * bit_ns != PREAMBLE_NS) $fatal(1, "tb_ber: %.3f ns bits do not fill the 2 us preamble", bit_ns);
        shifts = $rtoi(MAX_LATENCY_NS * 1000.0 / dt_ps);
        if (SEARCH_BITS * steps_per_bit + shifts >= MAX_SAMPLES) $fatal(1, "tb_ber: the latency search does not fit its record");
        source.bit_ns = bit_ns;
        source.ramp_ns = RAMP_NS;

        // 1010 preamble, then PRBS15 (x^15 + x^14 + 1, seed all ones)
        for (k = 0; k < preamble_bits; k = k + 1) source.add_bit((k + 1) % 2);
        state = 15'h7fff;
        for (k = 0; k < ber_bits; k = k + 1) begin
            source.add_bit(state[14]);
            state = {state[13:0], state[14] ^ state[13]};
        end

        // record the search bits, then fix the latency and count live
        first_step = preamble_bits * steps_per_bit + steps_per_bit / 2;
        last_step = first_step + (SEARCH_BITS - 1) * steps_per_bit + shifts;
        errors = 0;
        latency = -1;
        next_bit = SEARCH_BITS;
        next_step = 0;
        n = 0;
        while (n * dt_ps * 1e-3 <= source.count * bit_ns + MAX_LATENCY_NS + 1e-6) begin
            source.update(n * dt_ps * 1e-3);
            if (n >= first_step && n <= last_step) samples[n - first_step] = dout;

            if (n == last_step) begin
                best = SEARCH_BITS + 1;
                widest = 0;
                run = 0;
                for (shift = 0; shift <= shifts; shift = shift + 1) begin
                    errors = 0;
                    for (k = 0; k < SEARCH_BITS; k = k + 1)
                        if (samples[k * steps_per_bit + shift] !== source.sent[preamble_bits + k]) errors = errors + 1;
                    if (errors < best) begin
                        best = errors;
                        widest = 0;
                        run = 0;
                    end
                    run = errors == best ? run + 1 : 0;
                    if (run > widest) begin
                        widest = run;
                        latency = shift - (run - 1) / 2;
                    end
                end
                errors = best;

                // bits after the search whose sample is already in the record
                while (next_bit < ber_bits && next_bit * steps_per_bit + latency <= last_step - first_step) begin
                    if (samples[next_bit * steps_per_bit + latency] !== source.sent[preamble_bits + next_bit]) errors = errors + 1;
                    next_bit = next_bit + 1;
                end
                next_step = first_step + next_bit * steps_per_bit + latency;
            end

            if (latency >= 0 && n == next_step && next_bit < ber_bits) begin
                if (dout !== source.sent[preamble_bits + next_bit]) errors = errors + 1;
                next_bit = next_bit + 1;
                next_step = next_step + steps_per_bit;
            end

            n = n + 1;
            #(dt_ps * 1e-3);
        end

        if (latency < 0 || next_bit != ber_bits) $fatal(1, "tb_ber: only %0d of %0d bits were compared", next_bit, ber_bits);
        $display("noise = %0d", noisy);
        $display("seed = %0d", seed);
        $display("amp_v = %g", amplitude);
        $display("latency_ns = %.3f", latency * dt_ps * 1e-3);
        $display("bits = %0d", ber_bits);
        $display("errors = %0d", errors);
        $finish;
    end
endmodule

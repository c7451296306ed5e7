// Chain bench of the model: plays a bit file through daufsk and writes the chain's table
`timescale 1ns / 1fs

// Phase-continuous FSK source and supply ramp, shared by the model's benches
module fsk_source (
    output real frequency,
    output real phase,
    output real supply
);
    localparam real PI = 3.14159265358979;
    localparam real F1_HZ = 1.75e9;
    localparam real F2_HZ = 2.25e9;
    localparam integer MAX_BITS = 1 << 21;

    logic sent [0:MAX_BITS-1];
    integer count = 0;
    real bit_ns = 5.0;
    real ramp_ns = 200.0;
    real final_supply = 1.8;
    real t_ns = 0.0;

    integer bit_index = 0;
    real ones_ns = 0.0;
    real edge_ns = 0.0;
    real edge_phase = 0.0;
    real rate = 2.0 * PI * F1_HZ * 1e-9;

    initial begin
        frequency = F1_HZ;
        phase = 0.0;
        supply = 0.0;
    end

    task automatic add_bit(input logic value);
        if (count == MAX_BITS) $fatal(1, "fsk_source: more than %0d bits", MAX_BITS);
        sent[count] = value;
        count = count + 1;
    endtask

    task automatic read_bits(input string path);
        integer handle, c;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "fsk_source: cannot read the bit file %s", path);
        c = $fgetc(handle);
        while (c != -1) begin
            if (c == "0" || c == "1") add_bit(c == "1");
            else if (c != " " && c != "\n" && c != "\r" && c != "\t") $fatal(1, "fsk_source: %s holds '%c', not a bit", path, c);
            c = $fgetc(handle);
        end
        $fclose(handle);
        if (count == 0) $fatal(1, "fsk_source: %s holds no bits", path);
    endtask

    // source and supply at time now_ns, called with rising times
    task update(input real now_ns);
        t_ns = now_ns;
        if (t_ns >= edge_ns + bit_ns || t_ns == 0.0) begin
            while (bit_index < count && t_ns >= (bit_index + 1) * bit_ns) begin
                if (sent[bit_index]) ones_ns = ones_ns + bit_ns;
                bit_index = bit_index + 1;
            end
            edge_ns = bit_index * bit_ns;
            frequency = (bit_index < count && sent[bit_index]) ? F2_HZ : F1_HZ;
            edge_phase = 2.0 * PI * (F1_HZ * edge_ns + (F2_HZ - F1_HZ) * ones_ns) * 1e-9;
            rate = 2.0 * PI * frequency * 1e-9;
            if (bit_index >= count) edge_ns = 1.0e30;
        end
        phase = edge_phase + rate * (t_ns - (bit_index < count ? edge_ns : count * bit_ns));
        if (supply != final_supply) supply = (ramp_ns > 0.0 && t_ns < ramp_ns) ? final_supply * t_ns / ramp_ns : final_supply;
    endtask
endmodule

module tb_chain;
    localparam integer ROW_PS = 20;

    real frequency, phase, supply;
    real amplitude = 0.06;
    real tank_error = 0.0;
    real vctrl;
    logic dout;
    logic en = 1'b1;
    logic hold = 1'b0;

    fsk_source source (.frequency(frequency), .phase(phase), .supply(supply));

    daufsk dut (
        .vdd(supply), .vss(0.0), .in_frequency(frequency), .in_phase(phase), .in_amplitude(amplitude),
        .tank_error(tank_error), .ibias(50e-6), .en(en), .hold(hold), .vctrl(vctrl), .dout(dout));

    initial begin : bench
        string bit_path, out_path;
        real stop_ns, data, sleep_ns, wake_ns, hold_ns, start_level;
        integer dt_ps, start_high, rows, n, steps_per_row, sleep_given, wake_given, hold_given, start_given, starting;

        if (!$value$plusargs("bits=%s", bit_path)) $fatal(1, "tb_chain: +bits=FILE is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_chain: +out=FILE is required");
        if (!$value$plusargs("bit_ns=%f", source.bit_ns)) source.bit_ns = 5.0;
        if (!$value$plusargs("amp=%f", amplitude)) amplitude = 0.06;
        if (!$value$plusargs("lerr=%f", tank_error)) tank_error = 0.0;
        if (!$value$plusargs("start_high=%d", start_high)) start_high = 0;
        if (!$value$plusargs("ramp_ns=%f", source.ramp_ns)) source.ramp_ns = 200.0;
        if (!$value$plusargs("dt_ps=%d", dt_ps)) dt_ps = 10;
        if (!$value$plusargs("vdd=%f", source.final_supply)) source.final_supply = 1.8;
        if (source.bit_ns <= 0.0 || source.ramp_ns < 0.0 || dt_ps <= 0) $fatal(1, "tb_chain: bit_ns, ramp_ns or dt_ps out of range");

        // en is low from +sleep_ns (from the start with +wake_ns alone) until +wake_ns
        sleep_given = $value$plusargs("sleep_ns=%f", sleep_ns);
        wake_given = $value$plusargs("wake_ns=%f", wake_ns);
        hold_given = $value$plusargs("hold_ns=%f", hold_ns);
        start_given = $value$plusargs("vctrl_start=%f", start_level);
        if (!sleep_given) sleep_ns = wake_given ? 0.0 : 1.0e30;
        if (!wake_given) wake_ns = 1.0e30;
        if (!hold_given) hold_ns = 1.0e30;
        if (sleep_ns < 0.0 || wake_ns < sleep_ns || hold_ns < 0.0) $fatal(1, "tb_chain: +sleep_ns, +wake_ns or +hold_ns out of order");
        if (start_given && start_high == 1) $fatal(1, "tb_chain: +vctrl_start and +start_high=1 both set the start");
        if (ROW_PS % dt_ps != 0 && dt_ps % ROW_PS != 0) $fatal(1, "tb_chain: +dt_ps=%0d neither divides nor is a multiple of %0d ps", dt_ps, ROW_PS);
        steps_per_row = dt_ps < ROW_PS ? ROW_PS / dt_ps : 1;

        source.read_bits(bit_path);
        rows = $fopen(out_path, "w");
        if (rows == 0) $fatal(1, "tb_chain: cannot write %s", out_path);
        $fdisplay(rows, "time det slicer control data supply");
        stop_ns = source.count * source.bit_ns + 20.0;

        // the bench switch holds vctrl at the supply or the given level through the ramp
        // and until en is first high
        starting = start_high == 1 || start_given;
        if (start_high == 1) force dut.centering.control = supply;
        else if (start_given) force dut.centering.control = start_level;

        n = 0;
        while (n * dt_ps * 1e-3 <= stop_ns + 1e-6) begin
            source.update(n * dt_ps * 1e-3);
            en = source.t_ns < sleep_ns || source.t_ns >= wake_ns;
            hold = source.t_ns >= hold_ns;
            if (starting && source.t_ns >= source.ramp_ns && en) begin
                starting = 0;
                release dut.centering.control;
            end
            if (n % steps_per_row == 0) begin
                data = dout === 1'b1 ? supply : dout === 1'b0 ? 0.0 : 0.5 * supply;
                // vctrl to 1 nV, since the leakage moves it by less than 1 uV over a hold
                $fdisplay(rows, "%.9e %.6e %.6e %.9e %.6e %.6e", source.t_ns * 1e-9, dut.det, dut.slicer_in, vctrl, data, supply);
            end
            n = n + 1;
            #(dt_ps * 1e-3);
        end
        $fclose(rows);
        $finish;
    end
endmodule

`timescale 1ns / 1ps

module seqgen_tb;

    localparam int RANDOM_CYCLES = 150000;
    localparam int EPOCH_CYCLES = 3000;
    localparam int HALF_RESET = 20;
    localparam int REPORT_LIMIT = 5;
    localparam int NEVER = -1000000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic wr_en = 1'b0;
    logic [3:0] wr_addr = '0;
    logic [7:0] wr_data = '0;
    logic [7:0] seq_i, seq_q;

    seqgen dut (
        .clk(clk),
        .rst_n(rst_n),
        .wr_en(wr_en),
        .wr_addr(wr_addr),
        .wr_data(wr_data),
        .seq_i(seq_i),
        .seq_q(seq_q)
    );

    always #2.5 clk = !clk;

    // results
    int mismatches = 0;
    int short_runs = 0;
    int quadrature_errors = 0;
    int wrong_answers = 0;
    int unknown_outputs = 0;
    int reports[4] = '{0, 0, 0, 0};

    // coverage
    int writes = 0;
    int delays_taken = 0;
    int halves_taken = 0;
    int writes_ignored = 0;
    int half_changes = 0;
    int stretched = 0;
    int resets = 0;
    int quadrature_checks = 0;

    // the first few of each kind are printed
    function automatic bit reporting(input int kind);
        reports[kind]++;
        return reports[kind] <= REPORT_LIMIT;
    endfunction

    // fixed-seed generator
    int unsigned seed = 32'h2f6b_91c5;

    function automatic int below(input int limit);
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return limit <= 1 ? 0 : int'(seed % limit);
    endfunction

    function automatic int modulo(input int value, input int base);
        int result;
        result = value % base;
        return result < 0 ? result + base : result;
    endfunction

    // reference model
    // An output waits at the phase where its own position, the phase less its delay (plus N/2
    // for Q), reaches 0 (to rise) or N (to fall), and changes level there once it has held N.
    // waiting[] maps each phase to the outputs that wait at it.
    int cycle = 0;
    bit reset_seen = 0;
    bit reset_edge = 0;
    int phase;
    int half_force;
    int half_shadow;
    int delay_shadow[8];
    int delay_active[16];
    int level_start[16];
    int target[16];
    logic [15:0] waiting[512];
    logic [15:0] model_out;

    // quadrature is checked on channels whose delay and N have stood for 8N cycles
    logic [7:0] quiet = '0;
    int quiet_count;
    int quiet_at[8];
    int quiet_next;

    function automatic void unsettle(input int channel);
        for (int k = 0; k < 8; k++)
            if (channel < 0 || k == channel) begin
                if (quiet[k]) quiet_count--;
                quiet[k] = 1'b0;
                quiet_at[k] = cycle + 1 + 8 * half_force;
                if (quiet_at[k] < quiet_next) quiet_next = quiet_at[k];
            end
    endfunction

    function automatic void settle();
        quiet_next = -NEVER;
        for (int k = 0; k < 8; k++)
            if (!quiet[k]) begin
                if (cycle >= quiet_at[k]) begin
                    quiet[k] = 1'b1;
                    quiet_count++;
                end else if (quiet_at[k] < quiet_next) quiet_next = quiet_at[k];
            end
    endfunction

    function automatic void aim(input int u);
        int lead;
        lead = u >= 8 ? half_force / 2 : 0;
        waiting[target[u]] &= ~(16'd1 << u);
        target[u] = modulo((model_out[u] ? half_force : 0) + delay_active[u] - lead, 2 * half_force);
        waiting[target[u]] |= 16'd1 << u;
    endfunction

    function automatic void model_reset();
        phase = 0;
        half_force = HALF_RESET;
        half_shadow = HALF_RESET;
        model_out = 16'hff00;
        for (int p = 0; p < 512; p++) waiting[p] = '0;
        for (int k = 0; k < 8; k++) delay_shadow[k] = 0;
        for (int u = 0; u < 16; u++) begin
            delay_active[u] = 0;
            level_start[u] = NEVER;
            target[u] = 0;
            aim(u);
        end
        unsettle(-1);
    endfunction

    function automatic int largest_delay();
        int result = 0;
        for (int k = 0; k < 8; k++)
            if (delay_shadow[k] > result) result = delay_shadow[k];
        for (int u = 0; u < 16; u++)
            if (delay_active[u] > result) result = delay_active[u];
        return result;
    endfunction

    function automatic void model_step(input bit enable, input int address, input int data);
        bit take_delay = 0;
        bit take_half = 0;
        int limit;
        logic [15:0] candidates;

        // write decision on the state before the edge
        if (enable) begin
            writes++;
            limit = 2 * (half_shadow < half_force ? half_shadow : half_force);
            if (address < 8)
                take_delay = data < limit;
            else if (address == 8)
                take_half = (data & ~1) != 0 && largest_delay() < (data & ~1) * 2;
            if (take_delay) delays_taken++;
            else if (take_half) halves_taken++;
            else writes_ignored++;
        end

        // output edges, each taking up its channel's delay
        candidates = waiting[phase];
        if (candidates != 0)
            for (int u = 0; u < 16; u++)
                if (candidates[u] && cycle - level_start[u] + 1 >= half_force) begin
                    if (delay_shadow[u % 8] != delay_active[u]) stretched++;
                    model_out[u] = !model_out[u];
                    level_start[u] = cycle + 1;
                    delay_active[u] = delay_shadow[u % 8];
                    aim(u);
                end

        // phase counter
        if (phase == 2 * half_force - 1) begin
            phase = 0;
            if (half_shadow != half_force) begin
                half_changes++;
                half_force = half_shadow;
                for (int u = 0; u < 16; u++) aim(u);
                unsettle(-1);
            end
        end else begin
            phase++;
        end

        if (take_delay) begin
            delay_shadow[address] = data;
            unsettle(address);
        end
        if (take_half) half_shadow = data & ~1;
    endfunction

    always @(posedge clk) begin
        if (!rst_n && !reset_edge) resets++;
        reset_edge = !rst_n;
        if (!rst_n) begin
            reset_seen = 1;
            model_reset();
        end else begin
            model_step(wr_en, wr_addr, wr_data);
        end
        cycle++;
    end

    // checks on the outputs, once a cycle
    logic [15:0] outputs, previous, lagging, changed;
    logic [15:0] history[512];
    int run_start[16];
    bit run_valid[16];
    int runs_done[16];
    int run_log[16][16];
    int previous_half;
    int length;

    always @(negedge clk) begin
        if (reset_seen) begin
            outputs = {seq_q, seq_i};
            history[cycle % 512] = outputs;
            if (^outputs === 1'bx) unknown_outputs++;

            // against the model
            if (outputs !== model_out) begin
                mismatches += $countbits(outputs ^ model_out, 1'b1, 1'bx, 1'bz);
                if (reports[0] < REPORT_LIMIT)
                    for (int u = 0; u < 16; u++)
                        if (outputs[u] !== model_out[u])
                            if (reporting(0))
                                $display("mismatch in cycle %0d: phase %0d, N %0d, seq_%s[%0d] is %b, model %b",
                                    cycle, phase, half_force, u < 8 ? "i" : "q", u % 8, outputs[u], model_out[u]);
            end

            // half periods, none shorter than N
            // N is read from the DUT, so that a model that has lost step cannot raise or hide a
            // short half period.
            if (reset_edge) begin
                for (int u = 0; u < 16; u++) begin
                    run_valid[u] = 0;
                    run_start[u] = cycle;
                end
            end else if (outputs !== previous) begin
                changed = outputs ^ previous;
                for (int u = 0; u < 16; u++)
                    if (changed[u] !== 1'b0) begin
                        length = cycle - run_start[u];
                        if (run_valid[u] && length < previous_half) begin
                            short_runs++;
                            if (reporting(1))
                                $display("short half period in cycle %0d: seq_%s[%0d] held %b for %0d cycles, N %0d",
                                    cycle, u < 8 ? "i" : "q", u % 8, previous[u], length, previous_half);
                        end
                        if (run_valid[u]) begin
                            run_log[u][runs_done[u] % 16] = length;
                            runs_done[u]++;
                        end
                        run_valid[u] = 1;
                        run_start[u] = cycle;
                    end
            end

            // quadrature, Q leading I by N/2
            if (cycle >= quiet_next) settle();
            if (quiet != 0) begin
                quadrature_checks += quiet_count;
                lagging = history[(cycle - half_force / 2) % 512];
                if (((outputs[7:0] ^ lagging[15:8]) & quiet) !== 8'd0) begin
                    quadrature_errors++;
                    if (reporting(2))
                        $display("quadrature error in cycle %0d: seq_i %b, seq_q %0d cycles before %b, N %0d",
                            cycle, outputs[7:0], half_force / 2, lagging[15:8], half_force);
                end
            end

            previous = outputs;
            previous_half = dut.half;
        end
    end

    // stimulus, driven between clock edges
    task automatic next_cycle();
        @(negedge clk);
        rst_n = 1'b1;
        wr_en = 1'b0;
    endtask

    task automatic put(input int address, input int data);
        wr_en = 1'b1;
        wr_addr = 4'(address);
        wr_data = 8'(data);
    endtask

    task automatic write(input int address, input int data);
        next_cycle();
        put(address, data);
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) next_cycle();
    endtask

    task automatic wait_phase(input int target);
        do next_cycle(); while (phase != target);
    endtask

    // the reset writes random data, which must be ignored
    task automatic hold_reset(input int cycles);
        repeat (cycles) begin
            next_cycle();
            rst_n = 1'b0;
            if (below(2) == 0) put(below(16), below(256));
        end
    endtask

    // known answers on the DUT
    // Of the four half periods of output u completed after mark, the one at place where must
    // last longest cycles and the others N.
    function automatic void expect_runs(input int u, input int mark, input int where, input int longest);
        int expected;
        if (runs_done[u] < mark + 4) begin
            wrong_answers++;
            if (reporting(3))
                $display("output %0d completed %0d half periods, 4 expected", u, runs_done[u] - mark);
            return;
        end
        for (int n = 0; n < 4; n++) begin
            expected = n == where ? longest : half_force;
            if (run_log[u][(mark + n) % 16] != expected) begin
                wrong_answers++;
                if (reporting(3))
                    $display("output %0d half period %0d after the write is %0d, %0d expected",
                        u, n, run_log[u][(mark + n) % 16], expected);
            end
        end
    endfunction

    function automatic void expect_half(input int half);
        if (dut.half !== 8'(half) || half_force != half) begin
            wrong_answers++;
            if (reporting(3))
                $display("N in force is %0d in the DUT and %0d in the model, %0d expected",
                    dut.half, half_force, half);
        end
    endfunction

    task automatic delay_case(input int channel, input int at_phase, input int data,
                              input int where_i, input int where_q, input int longest);
        int mark_i, mark_q;
        wait_phase(at_phase);
        put(channel, data);
        mark_i = runs_done[channel];
        mark_q = runs_done[channel + 8];
        idle(8 * half_force);
        expect_runs(channel, mark_i, where_i, longest);
        expect_runs(channel + 8, mark_q, where_q, longest);
    endtask

    function automatic int random_write_data(input int address, input int ceiling);
        int limit, smallest;
        limit = 2 * (half_shadow < half_force ? half_shadow : half_force);
        if (address < 8) begin
            case (below(10))
                0: return limit - 1 + below(3);
                1: return below(256);
                2: return 0;
                default: return below(limit);
            endcase
        end
        if (address > 8) return below(256);

        // smallest even N that every delay allows
        smallest = largest_delay() / 2 + 1;
        smallest += smallest % 2;
        case (below(10))
            0: return below(2);
            1: return 2 * below(128) + 1;
            2: return smallest - 2 + 2 * below(2);
            3: return below(256);
            default: return smallest + below(ceiling > smallest ? ceiling - smallest + 1 : 1);
        endcase
    endfunction

    int rates[5] = '{2, 8, 40, 300, 3000};
    int ceilings[4] = '{8, 24, 64, 254};

    initial begin
        int rate, ceiling, gap, burst, address, kind;

        // reset at start
        hold_reset(4);

        // known answers at N = 20, each channel at delay 0 beforehand
        idle(200);
        delay_case(1, 5, 39, 1, 1, 59);
        delay_case(2, 5, 19, 1, 1, 39);
        delay_case(2, 25, 0, 1, 1, 41);
        delay_case(2, 5, 21, 1, 1, 41);
        delay_case(3, 5, 20, 1, 1, 40);

        // one cycle ahead of the rising edge of seq_i[4], and on the edge of seq_i[5]
        delay_case(4, 39, 10, 1, 1, 30);
        delay_case(5, 0, 10, 2, 1, 30);

        // out of range, so every half period stays at N
        delay_case(6, 5, 40, -1, -1, 0);
        delay_case(6, 5, 255, -1, -1, 0);

        // N with odd data, zero data and too small for the delays in force
        write(8, 31);
        idle(400);
        expect_half(30);
        write(8, 0);
        write(8, 1);
        idle(200);
        expect_half(30);
        write(8, 20);
        write(8, 254);
        write(8, 14);
        idle(1200);
        expect_half(254);

        // N down, first refused while the old delays are still active
        write(1, 0);
        write(2, 0);
        write(2, 3);
        write(3, 0);
        write(4, 0);
        write(5, 0);
        write(8, 6);
        write(8, 4);
        idle(1200);
        expect_half(254);
        write(8, 6);
        idle(700);
        expect_half(6);
        write(8, 40);
        idle(400);
        expect_half(40);

        // random writes in epochs of different rate and N range
        for (int epoch = 0; epoch * EPOCH_CYCLES < RANDOM_CYCLES; epoch++) begin
            rate = rates[below(5)];
            ceiling = ceilings[below(4)];
            gap = below(2 * rate);
            burst = 1;
            if (epoch == RANDOM_CYCLES / EPOCH_CYCLES / 2) begin
                $display("reset in cycle %0d at N %0d, shadow %0d, delays %0d %0d %0d %0d %0d %0d %0d %0d",
                    cycle, half_force, half_shadow, delay_shadow[0], delay_shadow[1], delay_shadow[2],
                    delay_shadow[3], delay_shadow[4], delay_shadow[5], delay_shadow[6], delay_shadow[7]);
                hold_reset(3 + below(4));
            end
            repeat (EPOCH_CYCLES) begin
                next_cycle();
                if (gap > 0) begin
                    gap--;
                end else begin
                    kind = below(20);
                    address = kind < 12 ? below(8) : kind < 17 ? 8 : 9 + below(7);
                    put(address, random_write_data(address, ceiling));
                    burst--;
                    if (burst == 0) begin
                        burst = below(4) == 0 ? 2 + below(4) : 1;
                        gap = below(2 * rate);
                    end
                end
            end
        end
        idle(10);

        $display("cycles %0d, writes %0d, delays taken %0d, N taken %0d, ignored %0d, N changes %0d",
            cycle, writes, delays_taken, halves_taken, writes_ignored, half_changes);
        $display("stretched half periods %0d, resets %0d, quadrature checks %0d",
            stretched, resets, quadrature_checks);
        $display("mismatches %0d, short half periods %0d, quadrature errors %0d, wrong known answers %0d",
            mismatches, short_runs, quadrature_errors, wrong_answers);
        $display("failures = %0d", mismatches + short_runs + quadrature_errors + wrong_answers);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

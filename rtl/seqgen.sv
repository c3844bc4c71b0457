// sequences for the eight commutators, I and Q, on the 200 MHz grid
module seqgen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr_en,
    input  logic [3:0] wr_addr,
    input  logic [7:0] wr_data,
    output logic [7:0] seq_i,
    output logic [7:0] seq_q
);

    localparam logic [3:0] ADDR_HALF = 4'd8;
    localparam logic [7:0] HALF_RESET = 8'd20;

    // half period in force and its shadow
    logic [7:0] half, half_shadow;
    logic [8:0] phase;
    logic [7:0] delay_shadow [8];
    logic [7:0] delay_active [16];

    logic wrap;
    assign wrap = phase == {half, 1'b0} - 9'd1;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase <= '0;
            half <= HALF_RESET;
        end else if (wrap) begin
            phase <= '0;
            half <= half_shadow;
        end else begin
            phase <= phase + 9'd1;
        end
    end

    // write port
    // A write that would leave any delay at 2N or more is ignored, so every channel always meets
    // its schedule within one period.
    logic [7:0] half_limit;
    logic [7:0] half_write;
    logic delay_ok, half_ok;

    assign half_limit = half_shadow < half ? half_shadow : half;
    assign half_write = {wr_data[7:1], 1'b0};
    assign delay_ok = {1'b0, wr_data} < {half_limit, 1'b0};

    always_comb begin
        half_ok = half_write != 8'd0;
        for (int k = 0; k < 8; k++)
            if ({1'b0, delay_shadow[k]} >= {half_write, 1'b0}) half_ok = 1'b0;
        for (int u = 0; u < 16; u++)
            if ({1'b0, delay_active[u]} >= {half_write, 1'b0}) half_ok = 1'b0;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            half_shadow <= HALF_RESET;
            for (int k = 0; k < 8; k++) delay_shadow[k] <= '0;
        end else if (wr_en) begin
            if (wr_addr == ADDR_HALF && half_ok)
                half_shadow <= half_write;
            else if (!wr_addr[3] && delay_ok)
                delay_shadow[wr_addr[2:0]] <= wr_data;
        end
    end

    // one edge scheduler for each output, units 0-7 for I and 8-15 for Q
    // An output toggles when the phase reaches its rise or fall point and it has held for at
    // least N steps. A new delay is taken up only at that toggle, so the half period that starts
    // there is stretched by (d_new - d_old) mod 2N and no half period is shorter than N.
    logic [15:0] level;

    // The points are found from the phase less the delay, which lies within +-2N, so each point
    // mod 2N is one of two differences. Q leads I by N/2 steps.
    logic signed [10:0] n_full, n_half, n_three_halves;

    assign n_full = $signed({3'b0, half});
    assign n_half = $signed({4'b0, half[7:1]});
    assign n_three_halves = n_full + n_half;

    for (genvar u = 0; u < 16; u++) begin : g_unit
        localparam bit QUADRATURE = u >= 8;

        logic [8:0] delay;
        logic signed [10:0] offset, point;
        logic [7:0] held;
        logic toggle;

        assign delay = {1'b0, delay_active[u]};
        assign offset = $signed({2'b0, phase}) - $signed({2'b0, delay});

        // low waits for the rise point, high for the fall point
        if (!QUADRATURE) begin : g_in_phase
            assign point = level[u] ? n_full : 11'sd0;
        end else begin : g_quadrature
            assign point = level[u] ? n_half : n_three_halves;
        end

        assign toggle = held >= half && (offset == point || offset == point - 2 * n_full);

        always_ff @(posedge clk) begin
            if (!rst_n) begin
                level[u] <= QUADRATURE;
                held <= 8'hff;
                delay_active[u] <= '0;
            end else if (toggle) begin
                level[u] <= !level[u];
                held <= 8'd1;
                delay_active[u] <= delay_shadow[u % 8];
            end else if (held != 8'hff) begin
                held <= held + 8'd1;
            end
        end
    end

    assign seq_i = level[7:0];
    assign seq_q = level[15:8];

endmodule

// Lock detector and reference watchdog

module lock_detect #(
    parameter int WIDTH = 10,
    parameter int TARGET = 128,
    parameter int GOOD_CYCLES = 64,
    parameter int WATCHDOG_CYCLES = 64
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             loop_rst_n,
    input  logic             div4_clk,
    input  logic             sampling,
    input  logic             restart,
    input  logic             phase_ok,
    input  logic [WIDTH-1:0] count,
    input  logic             count_valid,
    output logic             locked,
    output logic             lost,
    output logic             ref_lost
);

    // Toggle once a reference cycle for the watchdog
    logic ref_toggle;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_toggle <= 1'b0;
        else        ref_toggle <= ~ref_toggle;

    // Watch the toggle from the div4_clk domain
    logic       div_rst_meta, div_rst_n;
    logic [2:0] toggle_sync;
    logic [6:0] quiet;
    always_ff @(posedge div4_clk or negedge rst_n)
        if (!rst_n) {div_rst_n, div_rst_meta} <= 2'b00;
        else        {div_rst_n, div_rst_meta} <= {div_rst_meta, 1'b1};

    always_ff @(posedge div4_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            toggle_sync <= '0;
            quiet       <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            if (toggle_sync[2] != toggle_sync[1]) begin
                quiet    <= '0;
                ref_lost <= 1'b0;
            end else if (quiet == WATCHDOG_CYCLES - 1) begin
                ref_lost <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end

    // Judge the window count
    logic in_range;
    assign in_range = count >= TARGET - 1 && count <= TARGET + 1;

    // Count bad phase_ok cycles among the last 16
    logic [15:0] bad_history;
    logic [4:0]  bad_cycles;
    always_comb begin
        bad_cycles = '0;
        for (int i = 0; i < 16; i++)
            bad_cycles = bad_cycles + bad_history[i];
    end

    // A phase that crosses the window in fewer than GOOD_CYCLES cycles leaves it before lock is flagged
    logic [$clog2(GOOD_CYCLES + 1)-1:0] good_run;
    logic                               count_ok;
    logic                               lose;
    assign lose = locked && (bad_cycles >= 4 || (count_valid && !in_range));

    always_ff @(posedge ref_clk or negedge loop_rst_n)
        if (!loop_rst_n) begin
            bad_history <= '0;
            good_run    <= '0;
            count_ok    <= 1'b0;
            locked      <= 1'b0;
            lost        <= 1'b0;
        end else if (!sampling || restart) begin
            // A band write drops the flag on the edge that takes it, also when sampling goes on
            bad_history <= '0;
            good_run    <= '0;
            count_ok    <= 1'b0;
            locked      <= 1'b0;
            lost        <= 1'b0;
        end else begin
            bad_history <= {bad_history[14:0], ~phase_ok};
            if (!phase_ok)                good_run <= '0;
            else if (good_run != GOOD_CYCLES) good_run <= good_run + 1'b1;
            if (count_valid) count_ok <= in_range;
            lost <= lose;
            if (lose)
                locked <= 1'b0;
            else if (good_run == GOOD_CYCLES && count_ok && bad_cycles < 4 && !lost)
                locked <= 1'b1;
        end

endmodule

// Crissa control logic

module crissa_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div4_clk,
    input  logic       active,
    input  logic       phase_ok,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic [4:0] band,
    output logic       vctrl_preset,
    output logic       helper_en,
    output logic       sspd_en,
    output logic       pd,
    output logic       locked
);

    logic       ref_lost;
    logic       enable, band_write, calibrated, cal_failed, loss_event;
    logic [7:0] timeout_units;
    logic       search_start, searching, search_run, sampling, search_done, window_start;
    logic [4:0] search_band;
    logic [9:0] count;
    logic       count_valid, lost;

    // Release the resets synchronously to ref_clk, the loop's also after a lost reference
    logic [1:0] por_sync, loop_sync;
    logic       loop_clear_n;
    assign loop_clear_n = rst_n && !ref_lost;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) por_sync <= 2'b00;
        else        por_sync <= {por_sync[0], 1'b1};

    always_ff @(posedge ref_clk or negedge loop_clear_n)
        if (!loop_clear_n) loop_sync <= 2'b00;
        else               loop_sync <= {loop_sync[0], 1'b1};

    logic por_n, loop_rst_n;
    assign por_n = por_sync[1];
    assign loop_rst_n = loop_sync[1];

    regs registers (
        .ref_clk, .rst_n(por_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .locked, .calibrated, .cal_failed, .loss_event, .loop_rst_n, .band,
        .enable, .timeout_units, .band_write
    );

    sequencer control (
        .ref_clk, .rst_n(por_n), .loop_rst_n, .enable, .timeout_units,
        .band_write, .band_wdata(reg_wdata), .active, .phase_ok, .search_done, .search_band,
        .locked, .lost, .search_start, .searching, .sampling, .band, .vctrl_preset,
        .helper_en, .sspd_en, .pd, .calibrated, .cal_failed, .loss_event
    );

    // Stop the search on the edge where the sequencer leaves it
    assign search_run = searching && enable && !band_write;

    band_search search (
        .ref_clk, .rst_n(loop_rst_n), .run(search_run), .start(search_start), .count, .count_valid,
        .window_start, .band(search_band), .done(search_done)
    );

    freq_count counter (
        .ref_clk, .rst_n(por_n), .div4_clk, .start(window_start), .count, .valid(count_valid)
    );

    lock_detect detector (
        .ref_clk, .rst_n(por_n), .loop_rst_n, .div4_clk, .sampling, .restart(band_write), .phase_ok,
        .count, .count_valid, .locked, .lost, .ref_lost
    );

endmodule

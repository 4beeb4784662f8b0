// Control logic for the acquisition runs

`timescale 1ps / 1ps

module crissa_acquire #(
    parameter int BAND = 16,
    parameter bit WRITE_BAND = 1'b1
) (
    input  logic ref_clk,
    input  logic div4_clk,
    input  logic active,
    input  logic phase_ok,
    output logic band4,
    output logic band3,
    output logic band2,
    output logic band1,
    output logic band0,
    output logic vctrl_preset,
    output logic helper_en,
    output logic sspd_en,
    output logic pd,
    output logic locked
);

    // Reset at the start of the run, then write the band with its override bit when asked
    // The reset falls after time zero, where an initial value would raise no edge.
    logic rst_n = 1'b1;
    logic written = 1'b0;
    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
    end

    always @(posedge ref_clk)
        if (ctrl.por_n) written <= 1'b1;

    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic       ctrl_preset, ctrl_helper, ctrl_sspd, ctrl_pd, ctrl_locked;

    crissa_ctrl ctrl (
        .ref_clk, .rst_n, .div4_clk, .active, .phase_ok,
        .reg_addr(4'd1), .reg_wdata(8'h80 | 8'(BAND)), .reg_write(WRITE_BAND && !written), .reg_rdata,
        .band, .vctrl_preset(ctrl_preset), .helper_en(ctrl_helper), .sspd_en(ctrl_sspd), .pd(ctrl_pd),
        .locked(ctrl_locked)
    );

    // Drive the reset values until the reset has acted
    // The bridges take the outputs at the operating point, before any flop has been reset, and an
    // unknown level there leaves the enable gates of the analog top half on.
    logic reset_done = 1'b0;
    always @(posedge rst_n) reset_done <= 1'b1;

    assign {band4, band3, band2, band1, band0} = reset_done ? band : 5'd16;
    assign vctrl_preset = reset_done ? ctrl_preset : 1'b0;
    assign helper_en    = reset_done ? ctrl_helper : 1'b0;
    assign sspd_en      = reset_done ? ctrl_sspd : 1'b0;
    assign pd           = reset_done ? ctrl_pd : 1'b0;
    assign locked       = reset_done ? ctrl_locked : 1'b0;

endmodule

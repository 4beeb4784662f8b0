// Lock logic for the transistor loop

`timescale 1ps / 1ps

module crissa_lock #(
    parameter int BAND = 16
) (
    input  logic ref_clk,
    input  logic div4_clk,
    input  logic phase_ok,
    output logic sspd_en,
    output logic helper_en,
    output logic locked
);

    // Reset at the start of the run, then write the band with its override and bypass bits
    // The reset falls after time zero, where an initial value would raise no edge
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
    logic       vctrl_preset, pd;

    crissa_ctrl ctrl (
        .ref_clk, .rst_n, .div4_clk, .active(1'b0), .phase_ok,
        .reg_addr(4'd1), .reg_wdata(8'hc0 | 8'(BAND)), .reg_write(!written), .reg_rdata,
        .band, .vctrl_preset, .helper_en, .sspd_en, .pd, .locked
    );

endmodule

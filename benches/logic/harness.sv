// Closed-loop testbench top

`timescale 1ps / 1fs

module harness;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       div4_clk = 1'b0;
    logic       active = 1'b0;
    logic       phase_ok = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic       vctrl_preset, helper_en, sspd_en, pd, locked;

    // Divided ring clock at the rate the plant sets for each reference cycle
    real  div4_half_ps = 500.0;
    logic div4_run = 1'b0;
    always begin
        if (div4_run) #(div4_half_ps) div4_clk = ~div4_clk;
        else          #(100.0);
    end

    // Time of the last rising edge, for the cases that place div4_clk against the reference
    real div4_last_rise = 0.0;
    always @(posedge div4_clk) div4_last_rise = $realtime;

    crissa_ctrl dut (.*);

endmodule

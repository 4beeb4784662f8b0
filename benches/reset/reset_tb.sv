// Reset testbench of crissa_ctrl

`timescale 1ps / 1fs

module reset_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       div4_clk = 1'b0;
    logic       active = 1'bx;
    logic       phase_ok = 1'bx;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic       vctrl_preset, helper_en, sspd_en, pd, locked;

    crissa_ctrl dut (.*);

    logic ref_running = 1'b0;
    logic div_running = 1'b0;
    always #2000 if (ref_running) ref_clk = ~ref_clk;
    always #500 if (div_running) div4_clk = ~div4_clk;

    integer unknown = 0;

    // Count every output bit that is x or z
    task automatic check(input string when);
        integer bits;
        bits = 0;
        for (int i = 0; i < 8; i++) bits += $isunknown(reg_rdata[i]);
        for (int i = 0; i < 5; i++) bits += $isunknown(band[i]);
        bits += $isunknown(vctrl_preset) + $isunknown(helper_en) + $isunknown(sspd_en)
              + $isunknown(pd) + $isunknown(locked);

        // Count the bypass flag too, because it reaches no output until the loop samples
        bits += $isunknown(dut.control.bypassed);
        unknown += bits;
        $display("%s: %0d unknown output bits (rdata %b band %b preset %b helper %b sspd %b pd %b locked %b bypass %b)",
                 when, bits, reg_rdata, band, vctrl_preset, helper_en, sspd_en, pd, locked, dut.control.bypassed);
    endtask

    // Write one register between falling edges of ref_clk
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    initial begin
        // Reset with the reference and the divided clock stopped and the analog inputs unknown
        #1000 rst_n = 1'b0;
        #5000 check("in reset, no clocks, inputs unknown");
        rst_n = 1'b1;
        #20000 check("after reset, no clocks");

        // Reset again with both clocks running
        active = 1'b0;
        phase_ok = 1'b0;
        ref_running = 1'b1;
        div_running = 1'b1;
        #20000 rst_n = 1'b0;
        #9000 check("in reset, clocks running");
        rst_n = 1'b1;
        #40000 check("10 cycles after reset, clocks running");
        reg_addr = 4'd3;
        #400000 check("100 cycles after reset, status read");

        // Clear the enable in the band search and set it again, then write band 15 with the bypass bit
        write(4'd0, 8'h00);
        #8000 check("enable cleared in the band search");
        write(4'd0, 8'h01);
        #40000 check("10 cycles after the enable was set again");
        write(4'd1, 8'hcf);
        #40000 check("10 cycles after a bypass write");
        reg_addr = 4'd3;

        // Stop the reference in operation, then reset while it is stopped
        ref_running = 1'b0;
        #1000000 check("1 us after the reference stopped");
        rst_n = 1'b0;
        #5000 check("in reset, reference stopped");
        rst_n = 1'b1;
        #20000 check("after reset, reference stopped");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

// Register block

module regs (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    input  logic       locked,
    input  logic       calibrated,
    input  logic       cal_failed,
    input  logic       loss_event,
    input  logic       loop_rst_n,
    input  logic [4:0] band,
    output logic       enable,
    output logic [7:0] timeout_units,
    output logic       band_write
);

    localparam logic [3:0] CONTROL = 4'd0, MANUAL_BAND = 4'd1, HELPER_TIMEOUT = 4'd2,
                           STATUS = 4'd3, BAND = 4'd4;

    logic [7:0] manual_band;
    logic       lost_lock, lost_reference, clear_lost_lock, clear_lost_reference;

    assign band_write = reg_write && reg_addr == MANUAL_BAND;
    assign clear_lost_lock = reg_write && reg_addr == STATUS && reg_wdata[3];
    assign clear_lost_reference = reg_write && reg_addr == STATUS && reg_wdata[4];

    // Writable registers
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b1;
            manual_band   <= 8'd16;
            timeout_units <= 8'd32;
        end else if (reg_write) begin
            case (reg_addr)
                CONTROL:        enable <= reg_wdata[0];
                MANUAL_BAND:    manual_band <= {reg_wdata[7:6], 1'b0, reg_wdata[4:0]};
                HELPER_TIMEOUT: timeout_units <= reg_wdata;
                default: ;
            endcase
        end

    // Sticky status bits, cleared by writing ones
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)               lost_lock <= 1'b0;
        else if (loss_event)      lost_lock <= 1'b1;
        else if (clear_lost_lock) lost_lock <= 1'b0;

    // Set the reference-lost bit while the loop is still held after the reference returns
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)                    lost_reference <= 1'b0;
        else if (!loop_rst_n)          lost_reference <= 1'b1;
        else if (clear_lost_reference) lost_reference <= 1'b0;

    // Read data, one cycle after the address
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CONTROL:        reg_rdata <= {7'd0, enable};
                MANUAL_BAND:    reg_rdata <= manual_band;
                HELPER_TIMEOUT: reg_rdata <= timeout_units;
                STATUS:         reg_rdata <= {3'd0, lost_reference, lost_lock, cal_failed, calibrated, locked};
                BAND:           reg_rdata <= {3'd0, band};
                default:        reg_rdata <= '0;
            endcase
        end

endmodule

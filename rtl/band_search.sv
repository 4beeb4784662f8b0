// Band search by successive approximation

module band_search #(
    parameter int WIDTH = 10,
    parameter int TARGET = 128,
    parameter int SETTLE = 4
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic             start,
    input  logic [WIDTH-1:0] count,
    input  logic             count_valid,
    output logic             window_start,
    output logic [4:0]       band,
    output logic             done
);

    localparam logic [1:0] IDLE = 2'd0, SETTLING = 2'd1, COUNTING = 2'd2;
    localparam logic [1:0] STEP_BITS = 2'd0, STEP_NEAR = 2'd1, STEP_NEIGHBOUR = 2'd2;

    logic [1:0]       state, step;
    logic [2:0]       bit_index;
    logic [4:0]       result;
    logic [2:0]       settle;
    logic             have_kept;
    logic [WIDTH-1:0] kept_count;

    // Distances from the target of the chosen band and of its slower neighbour
    logic [WIDTH-1:0] kept_distance, neighbour_distance;
    logic [4:0]       kept_band;
    assign kept_band = (count >= TARGET) ? band : result;
    assign kept_distance = (kept_count >= TARGET) ? kept_count - TARGET : TARGET - kept_count;
    assign neighbour_distance = (count >= TARGET) ? count - TARGET : TARGET - count;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            step         <= STEP_BITS;
            bit_index    <= 3'd4;
            result       <= 5'd0;
            band         <= 5'd16;
            settle       <= '0;
            have_kept    <= 1'b0;
            kept_count   <= '0;
            window_start <= 1'b0;
            done         <= 1'b0;
        end else if (!run) begin
            // Stop and clear the search whenever the sequencer leaves it, so that no trial runs on
            // through a power-down or a band write with the band pins frozen
            state        <= IDLE;
            step         <= STEP_BITS;
            bit_index    <= 3'd4;
            result       <= 5'd0;
            band         <= 5'd16;
            settle       <= '0;
            have_kept    <= 1'b0;
            kept_count   <= '0;
            window_start <= 1'b0;
            done         <= 1'b0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        step      <= STEP_BITS;
                        bit_index <= 3'd4;
                        result    <= 5'd0;
                        band      <= 5'd16;
                        have_kept <= 1'b0;
                        settle    <= '0;
                        state     <= SETTLING;
                    end

                // Let the ring settle on the new band, then open a window
                SETTLING:
                    if (settle == SETTLE - 1) begin
                        window_start <= 1'b1;
                        state        <= COUNTING;
                    end else begin
                        settle <= settle + 1'b1;
                    end

                // A count that ends as the window opens belongs to the trial before
                COUNTING: begin
                    if (count_valid && !window_start) begin
                        settle <= '0;
                        state  <= SETTLING;
                        case (step)
                            // Keep the bit while the trial runs at or above the target
                            STEP_BITS: begin
                                if (count >= TARGET) begin
                                    have_kept  <= 1'b1;
                                    kept_count <= count;
                                end
                                result <= kept_band;
                                if (bit_index != 0) begin
                                    bit_index <= bit_index - 1'b1;
                                    band      <= kept_band | (5'd1 << (bit_index - 1'b1));
                                end else if (count >= TARGET || have_kept) begin
                                    step <= STEP_NEIGHBOUR;
                                    if (kept_band == 5'd31) begin
                                        state <= IDLE;
                                        done  <= 1'b1;
                                        band  <= kept_band;
                                    end else begin
                                        band <= kept_band + 1'b1;
                                    end
                                end else begin
                                    step <= STEP_NEAR;
                                    band <= kept_band;
                                end
                            end

                            // No trial reached the target, so band 0 is measured for the comparison
                            STEP_NEAR: begin
                                kept_count <= count;
                                step       <= STEP_NEIGHBOUR;
                                band       <= result + 1'b1;
                            end

                            // Keep the nearer of the result and its slower neighbour
                            default: begin
                                state <= IDLE;
                                done  <= 1'b1;
                                band  <= (neighbour_distance < kept_distance) ? band : result;
                            end
                        endcase
                    end

                    // A neighbour at or above the target means that an earlier trial read slow, as the
                    // first trial can while vctrl still settles after the preset, so walk on by one band
                    if (count_valid && !window_start && step == STEP_NEIGHBOUR && count >= TARGET
                        && band != 5'd31) begin
                        state      <= SETTLING;
                        done       <= 1'b0;
                        result     <= band;
                        kept_count <= count;
                        band       <= band + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule

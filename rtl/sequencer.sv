// Start-up and lock sequencer

module sequencer #(
    parameter int BIAS_CYCLES = 25,
    parameter int QUIET_CYCLES = 64,
    parameter int WINDOW_CYCLES = 10,
    parameter int FALLBACK_CYCLES = 128,
    parameter int CAPTURE_CYCLES = 256,
    parameter int CONFIRM_CYCLES = 1024,
    parameter int RETRIES = 2
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       loop_rst_n,
    input  logic       enable,
    input  logic [7:0] timeout_units,
    input  logic       band_write,
    input  logic [7:0] band_wdata,
    input  logic       active,
    input  logic       phase_ok,
    input  logic       search_done,
    input  logic [4:0] search_band,
    input  logic       locked,
    input  logic       lost,
    output logic       search_start,
    output logic       searching,
    output logic       sampling,
    output logic [4:0] band,
    output logic       vctrl_preset,
    output logic       helper_en,
    output logic       sspd_en,
    output logic       pd,
    output logic       calibrated,
    output logic       cal_failed,
    output logic       loss_event
);

    localparam logic [2:0] IDLE = 3'd0, BIAS_WAIT = 3'd1, SEARCH = 3'd2, HELPER = 3'd3,
                           SAMPLING = 3'd4, FAILED = 3'd5;

    // Catch short active pulses, cleared once the reference domain has seen them
    logic caught, active_meta, active_seen, caught_clear;
    assign caught_clear = active_meta || !rst_n;
    always_ff @(posedge active or posedge caught_clear)
        if (caught_clear) caught <= 1'b0;
        else              caught <= 1'b1;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {active_seen, active_meta} <= 2'b00;
        else        {active_seen, active_meta} <= {active_meta, caught};

    // Calibration state, kept through a loss of the reference
    logic [1:0] retries;
    logic       manual;
    logic       retry, give_up, confirmed;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            calibrated <= 1'b0;
            cal_failed <= 1'b0;
            manual     <= 1'b0;
            retries    <= '0;
            band       <= 5'd16;
            pd         <= 1'b0;
        end else if (!enable) begin
            pd         <= 1'b1;
            calibrated <= 1'b0;
            cal_failed <= 1'b0;
            manual     <= 1'b0;
            retries    <= '0;
        end else if (band_write) begin
            pd         <= 1'b0;
            calibrated <= band_wdata[7];
            cal_failed <= 1'b0;
            manual     <= band_wdata[7];
            retries    <= '0;
            if (band_wdata[7]) band <= band_wdata[4:0];
        end else begin
            pd <= 1'b0;
            if (searching) band <= search_band;
            if (confirmed) retries <= '0;
            if (searching && search_done) calibrated <= 1'b1;
            if (retry) begin
                retries    <= retries + 1'b1;
                calibrated <= 1'b0;
            end
            if (give_up) begin
                cal_failed <= 1'b1;
                calibrated <= 1'b0;
            end
        end

    // Loop state, reset again when the reference stops
    logic [2:0]  state;
    logic [11:0] timer;
    logic [6:0]  quiet;
    logic        timed_out, early_loss, capture_missed, bypassed;

    // Ten samples in a row inside the window, at most 40 ps wide (ss), bound the drift to 40/9 = 4.4 ps
    // a cycle, about 4.4 MHz, below the 4.69 MHz that the sampling loop pulls in from the widest dead
    // zone. A drift of 2.9 ps a cycle still gives ten samples in the narrowest window (31.7 ps at ff).
    // The run also needs the helper pump idle, because the window repeats at every harmonic of the
    // reference, and a ring on another harmonic (or a divider that miscounts) keeps the pump busy.
    logic [$clog2(WINDOW_CYCLES + 1)-1:0] window_run;
    logic                                 in_window, window_handoff, quiet_handoff;
    assign in_window = phase_ok && !active_seen;
    assign window_handoff = in_window && window_run == WINDOW_CYCLES - 1;

    // The quiet count hands over only after the wait, so that a slow drift can reach the window first
    assign quiet_handoff = !active_seen && quiet == QUIET_CYCLES - 1 && timer >= FALLBACK_CYCLES - 1;

    // A lock lost within CONFIRM_CYCLES of the handoff counts as a failed capture, because a slow
    // drift through the phase window can pass the good run and then leave the window. Sampling
    // started by a bypass write had no handoff, so its missed capture or loss only falls back to
    // the helper.
    assign capture_missed = state == SAMPLING && !locked && timer == CAPTURE_CYCLES - 1;
    assign early_loss = state == SAMPLING && lost && timer != CONFIRM_CYCLES - 1 && !bypassed;
    assign confirmed  = state == SAMPLING && locked && timer == CONFIRM_CYCLES - 1;
    assign timed_out = (state == HELPER && timer[11:4] >= timeout_units)
                    || (capture_missed && !bypassed) || early_loss;
    assign retry   = timed_out && !manual && retries != RETRIES;
    assign give_up = timed_out && !retry;

    assign searching = state == SEARCH;
    assign sampling  = state == SAMPLING;

    always_ff @(posedge ref_clk or negedge loop_rst_n)
        if (!loop_rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            quiet        <= '0;
            window_run   <= '0;
            search_start <= 1'b0;
            vctrl_preset <= 1'b0;
            helper_en    <= 1'b0;
            sspd_en      <= 1'b0;
            loss_event   <= 1'b0;
            bypassed     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            loss_event   <= 1'b0;
            timer        <= timer + 1'b1;
            if (!enable) begin
                state        <= IDLE;
                vctrl_preset <= 1'b0;
                helper_en    <= 1'b0;
                sspd_en      <= 1'b0;
                bypassed     <= 1'b0;
            end else if (band_write) begin
                // A written band restarts the helper, or goes straight to the sampling loop when bypassed
                timer        <= '0;
                quiet        <= '0;
                window_run   <= '0;
                vctrl_preset <= 1'b0;
                bypassed     <= band_wdata[7] && band_wdata[6];
                if (!band_wdata[7]) begin
                    state        <= SEARCH;
                    search_start <= 1'b1;
                    vctrl_preset <= 1'b1;
                    helper_en    <= 1'b0;
                    sspd_en      <= 1'b0;
                end else if (band_wdata[6]) begin
                    state     <= SAMPLING;
                    helper_en <= 1'b0;
                    sspd_en   <= 1'b1;
                end else begin
                    state     <= HELPER;
                    helper_en <= 1'b1;
                    sspd_en   <= 1'b0;
                end
            end else begin
                case (state)
                    IDLE: begin
                        timer      <= '0;
                        quiet      <= '0;
                        window_run <= '0;
                        if (cal_failed) begin
                            state     <= FAILED;
                            helper_en <= 1'b1;
                        end else if (calibrated) begin
                            state     <= HELPER;
                            helper_en <= 1'b1;
                        end else begin
                            state <= BIAS_WAIT;
                        end
                    end

                    BIAS_WAIT:
                        if (timer == BIAS_CYCLES - 1) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                            vctrl_preset <= 1'b1;
                        end

                    SEARCH:
                        if (search_done) begin
                            state        <= HELPER;
                            timer        <= '0;
                            quiet        <= '0;
                            window_run   <= '0;
                            vctrl_preset <= 1'b0;
                            helper_en    <= 1'b1;
                        end

                    // Hand over on a run inside the phase window, or on the quiet count after the wait
                    HELPER: begin
                        window_run <= in_window ? window_run + 1'b1 : '0;
                        if (active_seen)
                            quiet <= '0;
                        else if (quiet != QUIET_CYCLES - 1)
                            quiet <= quiet + 1'b1;

                        if (timed_out) begin
                            helper_en <= give_up;
                            state     <= give_up ? FAILED : SEARCH;
                            if (retry) begin
                                search_start <= 1'b1;
                                vctrl_preset <= 1'b1;
                            end
                        end else if (window_handoff || quiet_handoff) begin
                            state     <= SAMPLING;
                            timer     <= '0;
                            helper_en <= 1'b0;
                            sspd_en   <= 1'b1;
                            bypassed  <= 1'b0;
                        end
                    end

                    // Fall back to the helper on a loss of lock or a missed bypassed capture, or search
                    // again after a failed capture
                    SAMPLING: begin
                        if (timer == CONFIRM_CYCLES - 1)
                            timer <= timer;
                        if (lost)
                            loss_event <= 1'b1;
                        if (timed_out) begin
                            sspd_en   <= 1'b0;
                            helper_en <= give_up;
                            state     <= give_up ? FAILED : SEARCH;
                            if (retry) begin
                                search_start <= 1'b1;
                                vctrl_preset <= 1'b1;
                            end
                        end else if (lost || capture_missed) begin
                            state      <= HELPER;
                            timer      <= '0;
                            quiet      <= '0;
                            window_run <= '0;
                            sspd_en    <= 1'b0;
                            helper_en  <= 1'b1;
                        end
                    end

                    FAILED: begin
                        helper_en <= 1'b1;
                        sspd_en   <= 1'b0;
                    end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule

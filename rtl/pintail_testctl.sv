// Test-mode controller for the charge injector, clocked by the bunch clock.
// A rising test_en first refreshes the injector's series-gate nodes with the
// preamp's loop held, then keeps the loop held while the keepers ramp off, and
// gives one lead period before the code steps 0 to 7 with one strobe every
// `period` clocks. A falling test_en lets the current period (or the entry up to
// the end of its lead period) finish before inj_en drops. Reset is rst_n or the
// power-on reset por_n, and ready rises one clock after its synchronized release.

`timescale 1ns / 1ps

module pintail_testctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       por_n,
    input  logic       test_en,
    input  logic [7:0] period,
    output logic       inj_en,
    output logic [2:0] inj_fire,
    output logic [2:0] code,
    output logic       strobe_flag,
    output logic       refresh,
    output logic       hold,
    output logic       ready
);

    localparam logic [7:0] MinPeriod = 8'd16;
    localparam logic [7:0] RefreshClocks = 8'd16;
    localparam logic [7:0] HoldClocks = 8'd16;

    typedef enum logic [2:0] {
        Idle    = 3'd0,
        Refresh = 3'd1,
        Hold    = 3'd2,
        Lead    = 3'd3,
        Run     = 3'd4
    } state_t;

    // reset synchronizer
    // Either reset clears both stages at once. The release reaches the rest of
    // the controller only through the second stage, so it is a timed path.
    logic reset_async_n, reset_meta_n, reset_n;

    assign reset_async_n = rst_n & por_n;

    always_ff @(posedge clk or negedge reset_async_n) begin
        if (!reset_async_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // test_en synchronizer
    logic enable_meta, enable_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= test_en;
            enable_sync <= enable_meta;
        end
    end

    // sequence state
    state_t     state, state_next;
    logic [7:0] count, count_next;
    logic [7:0] length, length_next;
    logic [2:0] step, step_next;
    logic       stopping, stopping_next;
    logic       period_end;

    assign period_end = (count == length - 8'd1);

    always_comb begin
        state_next    = state;
        count_next    = count + 8'd1;
        length_next   = length;
        step_next     = step;
        stopping_next = stopping | ~enable_sync;

        case (state)
            Idle: begin
                count_next    = 8'd0;
                step_next     = 3'd0;
                stopping_next = 1'b0;
                if (enable_sync) begin
                    state_next  = Refresh;
                    length_next = (period < MinPeriod) ? MinPeriod : period;
                end
            end

            // A falling test_en is only noted here, so the entry always runs
            // to the end of its lead period and leaves the nodes refreshed.
            Refresh: begin
                if (count == RefreshClocks - 8'd1) begin
                    state_next = Hold;
                    count_next = 8'd0;
                end
            end

            Hold: begin
                if (count == HoldClocks - 8'd1) begin
                    state_next = Lead;
                    count_next = 8'd0;
                end
            end

            Lead, Run: begin
                if (period_end) begin
                    count_next = 8'd0;
                    if (stopping_next) begin
                        state_next    = Idle;
                        step_next     = 3'd0;
                        stopping_next = 1'b0;
                    end else if (state == Lead) begin
                        state_next = Run;
                    end else begin
                        step_next = step + 3'd1;
                    end
                end
            end

            default: begin
                state_next    = Idle;
                count_next    = 8'd0;
                step_next     = 3'd0;
                stopping_next = 1'b0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state    <= Idle;
            count    <= 8'd0;
            length   <= MinPeriod;
            step     <= 3'd0;
            stopping <= 1'b0;
        end else begin
            state    <= state_next;
            count    <= count_next;
            length   <= length_next;
            step     <= step_next;
            stopping <= stopping_next;
        end
    end

    // Registered outputs
    // The outputs are decoded from the next state and registered, so the
    // injector switches never see a decode glitch.
    logic strobe_next;

    assign strobe_next = (state_next == Run) && (count_next < (length_next >> 1));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            inj_en      <= 1'b0;
            inj_fire    <= 3'd0;
            code        <= 3'd0;
            strobe_flag <= 1'b0;
            refresh     <= 1'b0;
            hold        <= 1'b0;
            ready       <= 1'b0;
        end else begin
            inj_en      <= (state_next != Idle);
            inj_fire    <= strobe_next ? step_next : 3'd0;
            code        <= step_next;
            strobe_flag <= (state_next == Run) && (count_next == 8'd0);
            refresh     <= (state_next == Refresh);
            hold        <= (state_next == Refresh) || (state_next == Hold);
            ready       <= 1'b1;
        end
    end

endmodule

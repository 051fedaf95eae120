// tav_ctrl

`timescale 1ns/1ps

module tav_ctrl #(
    parameter int NCAL_MIN = 40,
    parameter int NCAL_MAX = 220
) (
    input  logic       TICK,
    input  logic       WIN,
    input  logic       EN,
    input  logic       START,
    output logic       RUN,
    output logic       CONV,
    output logic       SAMP_STORE,
    output logic       SAMP_CAL,
    output logic [8:0] CODE,
    output logic [7:0] RAW,
    output logic       VALID,
    output logic       UNDER,
    output logic       OVF
);

    // Last tick of each timed phase
    localparam logic [7:0] WAKE_LAST = 8'd15;
    localparam logic [7:0] SAMPLE_LAST = 8'd63;
    localparam logic [7:0] HOLD_LAST = 8'd1;

    // Accepted calibration codes
    localparam logic [7:0] NCAL_LOW = NCAL_MIN;
    localparam logic [7:0] NCAL_HIGH = NCAL_MAX;

    typedef enum logic [2:0] {
        WAKE,
        CAL_SAMPLE,
        CAL_HOLD,
        CAL_CONVERT,
        IDLE,
        READ_SAMPLE,
        READ_HOLD,
        READ_CONVERT
    } state_t;

    state_t     state, state_next;
    logic [7:0] count, count_next;
    logic [7:0] ncal;
    logic       busy;
    logic       valid_reg;

    // START request
    // The request flop is clocked by START itself, so it is set even while
    // the loop is stopped. It loads the inverse of the acknowledge, so a
    // second START while one is pending changes nothing.
    logic request, acknowledge;
    logic request_sync1, request_sync2;
    logic pending, pending_sync;

    always_ff @(posedge START or negedge EN)
        if (!EN) request <= 1'b0;
        else     request <= ~acknowledge;

    always_ff @(posedge TICK or negedge EN)
        if (!EN) begin
            request_sync1 <= 1'b0;
            request_sync2 <= 1'b0;
        end else begin
            request_sync1 <= request;
            request_sync2 <= request_sync1;
        end

    assign pending = request ^ acknowledge;
    assign pending_sync = request_sync2 ^ acknowledge;

    // Decode the conversion end
    logic       convert_done;
    logic [7:0] wins;
    logic       saturated;

    always_comb begin
        convert_done = 1'b0;
        saturated = 1'b0;
        wins = count;
        if (!WIN) begin
            convert_done = 1'b1;
        end else if (count == 8'd254) begin
            convert_done = 1'b1;
            saturated = 1'b1;
            wins = 8'd255;
        end
    end

    // Step the sequencer
    always_comb begin
        state_next = state;
        count_next = count + 8'd1;
        case (state)
            WAKE:
                if (count == WAKE_LAST) begin
                    state_next = CAL_SAMPLE;
                    count_next = '0;
                end
            CAL_SAMPLE:
                if (count == SAMPLE_LAST) begin
                    state_next = CAL_HOLD;
                    count_next = '0;
                end
            CAL_HOLD:
                if (count == HOLD_LAST) begin
                    state_next = CAL_CONVERT;
                    count_next = '0;
                end
            CAL_CONVERT:
                if (convert_done) begin
                    if (wins >= NCAL_LOW && wins <= NCAL_HIGH) state_next = IDLE;
                    else state_next = CAL_SAMPLE;
                    count_next = '0;
                end
            IDLE: begin
                count_next = '0;
                if (pending_sync) state_next = READ_SAMPLE;
            end
            READ_SAMPLE:
                if (count == SAMPLE_LAST) begin
                    state_next = READ_HOLD;
                    count_next = '0;
                end
            READ_HOLD:
                if (count == HOLD_LAST) begin
                    state_next = READ_CONVERT;
                    count_next = '0;
                end
            READ_CONVERT:
                if (convert_done) begin
                    state_next = IDLE;
                    count_next = '0;
                end
            default: begin
                state_next = IDLE;
                count_next = '0;
            end
        endcase
    end

    // Register state and controls
    // The acknowledge is taken one tick after the sequencer leaves IDLE, so
    // busy is already high and RUN does not glitch when the request clears.
    always_ff @(posedge TICK or negedge EN)
        if (!EN) begin
            state <= WAKE;
            count <= '0;
            busy <= 1'b1;
            acknowledge <= 1'b0;
            CONV <= 1'b0;
            SAMP_CAL <= 1'b0;
            SAMP_STORE <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            busy <= state_next != IDLE;
            if (state == READ_SAMPLE && count == '0) acknowledge <= request_sync2;
            CONV <= state_next == CAL_CONVERT || state_next == READ_CONVERT;
            SAMP_CAL <= state_next == CAL_SAMPLE;
            SAMP_STORE <= state_next == READ_SAMPLE;
        end

    // Store the calibration and the reading
    always_ff @(posedge TICK or negedge EN)
        if (!EN) begin
            ncal <= '0;
            RAW <= '0;
            CODE <= '0;
            UNDER <= 1'b0;
            OVF <= 1'b0;
            valid_reg <= 1'b0;
        end else begin
            if (state == CAL_CONVERT && state_next == IDLE) ncal <= wins;
            if (state == READ_CONVERT && convert_done) begin
                RAW <= wins;
                CODE <= {1'b0, wins} - {1'b0, ncal};
                UNDER <= wins == 8'd0;
                OVF <= saturated;
                valid_reg <= 1'b1;
            end else if (state == IDLE && pending_sync) begin
                valid_reg <= 1'b0;
            end
        end

    // Gate the outputs
    // A new request drops VALID at once, before the loop has ticked.
    assign RUN = EN & (busy | pending);
    assign VALID = valid_reg & ~pending;

endmodule

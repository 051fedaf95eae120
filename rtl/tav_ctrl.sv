// tav_ctrl

`timescale 1ns/100ps

module tav_ctrl #(
    parameter int NCAL_MIN = 40,
    parameter int NCAL_MAX = 220,
    parameter int CAL_ATTEMPTS = 4
) (
    input  logic       TICK,
    input  logic       WIN,
    input  logic       EN,
    input  logic       START,
    input  logic       RECAL,
    output logic       RUN,
    output logic       CONV,
    output logic       SAMP_STORE,
    output logic       SAMP_CAL,
    output logic       SELECT,
    output logic [8:0] CODE,
    output logic [7:0] RAW,
    output logic       VALID,
    output logic       UNDER,
    output logic       OVF,
    output logic       CALERR
);

    // Last tick of each timed phase
    localparam logic [7:0] WAKE_LAST = 8'd15;
    localparam logic [7:0] SELECT_LAST = 8'd1;
    localparam logic [7:0] SAMPLE_LAST = 8'd15;
    localparam logic [7:0] HOLD_LAST = 8'd1;

    // Accepted calibration codes
    localparam logic [7:0] NCAL_LOW = NCAL_MIN;
    localparam logic [7:0] NCAL_HIGH = NCAL_MAX;
    localparam logic [1:0] LAST_ATTEMPT = CAL_ATTEMPTS - 1;

    typedef enum logic [3:0] {
        WAKE,
        RELEASE,
        CAL_SELECT,
        CAL_SAMPLE,
        CAL_HOLD,
        CAL_CONVERT,
        IDLE,
        READ_SELECT,
        READ_SAMPLE,
        READ_HOLD,
        READ_CONVERT,
        HALT
    } state_t;

    state_t     state, state_next;
    logic [7:0] count, count_next;
    logic [7:0] ncal;
    logic [1:0] attempts, attempts_next;
    logic       then_read, then_read_next;
    logic       retry, retry_next;
    logic       busy;
    logic       valid_reg;

    // START request
    // The request flop is clocked by START itself, so it is set even while
    // the loop is stopped. It loads the inverse of the acknowledge, so a
    // second START while one is pending changes nothing. RECAL is taken on
    // the same edge and read two ticks later, once the request has passed
    // the synchroniser.
    logic request, acknowledge, recal_request;
    logic request_sync1, request_sync2;
    logic pending, pending_sync;

    always_ff @(posedge START or negedge EN)
        if (!EN) begin
            request <= 1'b0;
            recal_request <= 1'b0;
        end else begin
            request <= ~acknowledge;
            recal_request <= RECAL;
        end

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
    logic       ncal_ok;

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

    assign ncal_ok = wins >= NCAL_LOW && wins <= NCAL_HIGH;

    // Step the sequencer
    // A conversion that leads straight into another select phase passes
    // through RELEASE, so SELECT is low for one tick and the selector
    // compares afresh.
    always_comb begin
        state_next = state;
        count_next = count + 8'd1;
        attempts_next = attempts;
        then_read_next = then_read;
        retry_next = retry;
        case (state)
            WAKE:
                if (count == WAKE_LAST) begin
                    state_next = CAL_SELECT;
                    count_next = '0;
                end
            RELEASE: begin
                if (retry) state_next = CAL_SELECT;
                else state_next = READ_SELECT;
                count_next = '0;
            end
            CAL_SELECT:
                if (count == SELECT_LAST) begin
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
                    count_next = '0;
                    retry_next = !ncal_ok;
                    if (ncal_ok) begin
                        attempts_next = '0;
                        if (then_read) state_next = RELEASE;
                        else state_next = IDLE;
                    end else if (attempts == LAST_ATTEMPT) begin
                        state_next = HALT;
                    end else begin
                        attempts_next = attempts + 2'd1;
                        state_next = RELEASE;
                    end
                end
            IDLE: begin
                count_next = '0;
                if (pending_sync) begin
                    then_read_next = recal_request;
                    if (recal_request) state_next = CAL_SELECT;
                    else state_next = READ_SELECT;
                end
            end
            READ_SELECT:
                if (count == SELECT_LAST) begin
                    state_next = READ_SAMPLE;
                    count_next = '0;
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
                    then_read_next = 1'b0;
                    count_next = '0;
                end
            HALT:
                count_next = '0;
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
            attempts <= '0;
            then_read <= 1'b0;
            retry <= 1'b0;
            busy <= 1'b1;
            acknowledge <= 1'b0;
            CONV <= 1'b0;
            SAMP_CAL <= 1'b0;
            SAMP_STORE <= 1'b0;
            SELECT <= 1'b0;
            CALERR <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            attempts <= attempts_next;
            then_read <= then_read_next;
            retry <= retry_next;
            busy <= state_next != IDLE && state_next != HALT;
            if (state == READ_SAMPLE && count == '0) acknowledge <= request_sync2;
            CONV <= state_next == CAL_CONVERT || state_next == READ_CONVERT;
            SAMP_CAL <= state_next == CAL_SAMPLE;
            SAMP_STORE <= state_next == READ_SAMPLE;
            SELECT <= state_next != WAKE && state_next != RELEASE && state_next != IDLE
                      && state_next != HALT;
            CALERR <= state_next == HALT;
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
            if (state == CAL_CONVERT && convert_done && ncal_ok) ncal <= wins;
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
    // A new request drops VALID at once, before the loop has ticked. After
    // the last rejected calibration the loop stays stopped until EN falls.
    assign RUN = EN & ~CALERR & (busy | pending);
    assign VALID = valid_reg & ~pending;

endmodule

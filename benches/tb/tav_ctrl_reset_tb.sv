// tav_ctrl reset check

`timescale 1ns/100ps

module tav_ctrl_reset_tb;

    localparam int CAL_WINS = 100;
    localparam int RECAL_WINS = 90;
    localparam int LOW_CAL_WINS = 10;
    localparam int READ_WINS = 37;

    logic        tick = 1'b0, win = 1'b0, en = 1'b1, start = 1'b0, recal = 1'b0;
    logic        armed = 1'b0;
    wire  [25:0] dout;
    int          failures = 0;
    int          unknowns = 0;
    int          cal_wins = CAL_WINS;
    int          read_wins = READ_WINS;
    int          wins_given = 0;
    int          ticks = 0;
    int          select_tick = -1;
    int          cal_samples = 0;
    int          select_misses = 0;
    logic        cal_sampled = 1'b0;

    tav_ctrl_cosim dut (.din({tick, win, en, start, recal}), .dout(dout));

    wire       run = dout[25];
    wire       conv = dout[24];
    wire       samp_store = dout[23];
    wire       samp_cal = dout[22];
    wire       select = dout[21];
    wire [8:0] code = dout[20:12];
    wire [7:0] raw = dout[11:4];
    wire       valid = dout[3];
    wire       under = dout[2];
    wire       ovf = dout[1];
    wire       calerr = dout[0];

    // Tick only while RUN is high, as the self-timed loop does
    always #2.5 if (run || tick) tick = ~tick;
    always @(posedge tick) ticks++;

    // Answer each convert step half a tick ahead of its sample
    always @(posedge samp_cal) begin
        cal_sampled = 1'b1;
        cal_samples++;
    end
    always @(posedge samp_store) cal_sampled = 1'b0;

    always @(negedge tick)
        if (conv) begin
            win <= wins_given < (cal_sampled ? cal_wins : read_wins);
            wins_given <= wins_given + 1;
        end else begin
            win <= 1'b0;
            wins_given <= 0;
        end

    // Check the select phase around every sample
    // SELECT must rise two ticks before each sample and fall with CONV.
    always @(posedge select) select_tick = ticks;
    always @(posedge samp_cal or posedge samp_store)
        if (ticks - select_tick != 2) begin
            select_misses++;
            $display("FAIL %t: sample %0d ticks after SELECT rose, expected 2", $realtime, ticks - select_tick);
        end
    always @(negedge conv) begin
        #1;
        if (select !== 1'b0 && armed) begin
            select_misses++;
            $display("FAIL %t: SELECT still high after CONV fell", $realtime);
        end
    end
    always @(posedge samp_cal or posedge samp_store)
        if (!select) begin
            select_misses++;
            $display("FAIL %t: sample without SELECT", $realtime);
        end

    // Flag any unknown output once reset has been applied
    always @(dout)
        if (armed && $isunknown(dout)) begin
            unknowns++;
            $display("%t: unknown output %b", $realtime, dout);
        end

    task automatic expect_equal(input string name, input logic signed [31:0] got, input int want);
        if (got !== want) begin
            failures++;
            $display("FAIL %s = %0d, expected %0d", name, got, want);
        end else begin
            $display("ok   %s = %0d", name, got);
        end
    endtask

    task automatic pulse_start(input logic with_recal);
        recal = with_recal;
        #1 start = 1'b1;
        #2 start = 1'b0;
        #1 recal = 1'b0;
    endtask

    task automatic wait_valid;
        fork
            wait (valid === 1'b1);
            #5000 $display("timeout waiting for VALID");
        join_any
        disable fork;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("reset with EN low");
        #1 en = 1'b0;
        #1 armed = 1'b1;
        if ($isunknown(dout)) unknowns++;
        expect_equal("dout_in_reset", dout, 0);

        #18 en = 1'b1;
        $display("enable, wake and calibration");
        #600 pulse_start(1'b0);
        $display("START during calibration at %t", $realtime);

        wait_valid();
        $display("first reading valid at %t", $realtime);
        expect_equal("raw", raw, READ_WINS);
        expect_equal("code", $signed(code), READ_WINS - CAL_WINS);
        expect_equal("under", under, 0);
        expect_equal("ovf", ovf, 0);
        expect_equal("cal_samples", cal_samples, 1);

        #20 expect_equal("run_idle", run, 0);
        expect_equal("select_idle", select, 0);

        $display("START in idle with the loop stopped");
        read_wins = 0;
        pulse_start(1'b0);
        #1 expect_equal("valid_after_start", valid, 0);
        expect_equal("run_after_start", run, 1);
        wait_valid();
        expect_equal("raw_zero", raw, 0);
        expect_equal("under_zero", under, 1);
        expect_equal("code_zero", $signed(code), -CAL_WINS);
        expect_equal("cal_samples_plain", cal_samples, 1);

        $display("START with RECAL high");
        cal_wins = RECAL_WINS;
        read_wins = READ_WINS;
        #20 pulse_start(1'b1);
        wait_valid();
        expect_equal("cal_samples_recal", cal_samples, 2);
        expect_equal("raw_recal", raw, READ_WINS);
        expect_equal("code_recal", $signed(code), READ_WINS - RECAL_WINS);
        expect_equal("calerr_recal", calerr, 0);

        $display("recalibration with every code out of range");
        cal_wins = LOW_CAL_WINS;
        #20 pulse_start(1'b1);
        fork
            wait (calerr === 1'b1);
            #20000 $display("timeout waiting for CALERR");
        join_any
        disable fork;
        #20 expect_equal("calerr", calerr, 1);
        expect_equal("cal_samples_rejected", cal_samples, 6);
        expect_equal("run_halted", run, 0);
        expect_equal("valid_halted", valid, 0);
        expect_equal("select_halted", select, 0);

        #20 en = 1'b0;
        #1 expect_equal("dout_after_disable", dout, 0);

        failures += unknowns + select_misses;
        $display("select_misses = %0d", select_misses);
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "tav_ctrl reset check failed");
        $finish;
    end

endmodule

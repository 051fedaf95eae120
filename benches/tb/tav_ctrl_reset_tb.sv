// tav_ctrl reset check

`timescale 1ns/1ps

module tav_ctrl_reset_tb;

    localparam int CAL_WINS = 100;
    localparam int READ_WINS = 37;

    logic        tick = 1'b0, win = 1'b0, en = 1'b1, start = 1'b0;
    logic        armed = 1'b0;
    wire  [23:0] dout;
    int          failures = 0;
    int          unknowns = 0;
    int          read_wins = READ_WINS;
    int          wins_given = 0;
    int          conversions = 0;

    tav_ctrl_cosim dut (.din({tick, win, en, start}), .dout(dout));

    wire       run = dout[23];
    wire       conv = dout[22];
    wire [8:0] code = dout[19:11];
    wire [7:0] raw = dout[10:3];
    wire       valid = dout[2];
    wire       under = dout[1];
    wire       ovf = dout[0];

    // Tick only while RUN is high, as the self-timed loop does
    always #2.5 if (run || tick) tick = ~tick;

    // Answer each convert step half a tick ahead of its sample
    always @(negedge conv) if (armed) conversions++;

    always @(negedge tick)
        if (conv) begin
            win <= wins_given < (conversions == 0 ? CAL_WINS : read_wins);
            wins_given <= wins_given + 1;
        end else begin
            win <= 1'b0;
            wins_given <= 0;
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

    task automatic pulse_start;
        start = 1'b1;
        #2 start = 1'b0;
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
        #600 pulse_start();
        $display("START during calibration at %t", $realtime);

        fork
            wait (valid === 1'b1);
            #5000 $display("timeout waiting for VALID");
        join_any
        disable fork;
        $display("first reading valid at %t", $realtime);
        expect_equal("raw", raw, READ_WINS);
        expect_equal("code", $signed(code), READ_WINS - CAL_WINS);
        expect_equal("under", under, 0);
        expect_equal("ovf", ovf, 0);

        #20 expect_equal("run_idle", run, 0);

        $display("START in idle with the loop stopped");
        read_wins = 0;
        pulse_start();
        #1 expect_equal("valid_after_start", valid, 0);
        expect_equal("run_after_start", run, 1);
        fork
            wait (valid === 1'b1);
            #5000 $display("timeout waiting for VALID");
        join_any
        disable fork;
        expect_equal("raw_zero", raw, 0);
        expect_equal("under_zero", under, 1);
        expect_equal("code_zero", $signed(code), -CAL_WINS);

        #20 en = 1'b0;
        #1 expect_equal("dout_after_disable", dout, 0);

        failures += unknowns;
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "tav_ctrl reset check failed");
        $finish;
    end

endmodule

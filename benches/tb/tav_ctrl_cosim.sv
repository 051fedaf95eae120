// tav_ctrl co-simulation wrapper

`timescale 1ns/1ps

// d_cosim lists every vector most significant bit first, so the bridge
// lists in tav_logic follow the port order of tav_ctrl:
//   din  = {TICK, WIN, EN, START}
//   dout = {RUN, CONV, SAMP_STORE, SAMP_CAL, CODE[8:0], RAW[7:0], VALID, UNDER, OVF}
module tav_ctrl_cosim (
    input  wire [3:0]  din,
    output wire [23:0] dout
);

    wire       run, conv, samp_store, samp_cal, valid, under, ovf;
    wire [8:0] code;
    wire [7:0] raw;

    tav_ctrl ctrl (
        .TICK(din[3]),
        .WIN(din[2]),
        .EN(din[1]),
        .START(din[0]),
        .RUN(run),
        .CONV(conv),
        .SAMP_STORE(samp_store),
        .SAMP_CAL(samp_cal),
        .CODE(code),
        .RAW(raw),
        .VALID(valid),
        .UNDER(under),
        .OVF(ovf)
    );

    // Delay the outputs by the clock to output of a standard-cell flop
    assign #0.3 dout = {run, conv, samp_store, samp_cal, code, raw, valid, under, ovf};

endmodule

// tav_ctrl co-simulation wrapper

`timescale 1ns/100ps

// The co-simulation shim reports a time reversal whenever ngspice rejects a step that
// Icarus has already passed by more than one time precision. ngspice backs up by tens of
// picoseconds, so the logic runs on a 100 ps precision, and its events land within 100 ps.

// d_cosim lists every vector most significant bit first, so the bridge
// lists in tav_logic follow the port order of tav_ctrl:
//   din  = {TICK, WIN, EN, START, RECAL}
//   dout = {RUN, CONV, SAMP_STORE, SAMP_CAL, SELECT, CODE[8:0], RAW[7:0], VALID, UNDER, OVF, CALERR}
module tav_ctrl_cosim (
    input  wire [4:0]  din,
    output wire [25:0] dout
);

    wire       run, conv, samp_store, samp_cal, select, valid, under, ovf, calerr;
    wire [8:0] code;
    wire [7:0] raw;

    tav_ctrl ctrl (
        .TICK(din[4]),
        .WIN(din[3]),
        .EN(din[2]),
        .START(din[1]),
        .RECAL(din[0]),
        .RUN(run),
        .CONV(conv),
        .SAMP_STORE(samp_store),
        .SAMP_CAL(samp_cal),
        .SELECT(select),
        .CODE(code),
        .RAW(raw),
        .VALID(valid),
        .UNDER(under),
        .OVF(ovf),
        .CALERR(calerr)
    );

    // Delay the outputs by the clock to output of a standard-cell flop
    assign #0.3 dout = {run, conv, samp_store, samp_cal, select, code, raw, valid, under, ovf, calerr};

endmodule

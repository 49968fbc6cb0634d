// Sequencer behind one input vector and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [6:0]  din,   // clk rst_n start tm[1] tm[0] comp_hi comp_lo
    output logic [31:0] dout,  // 20 switch controls, code[9:0], done, busy
    output logic [1:0]  clamps // s1_clamp, s2_clamp
);

    // The Icarus shim passes at most 32 bits a port, so the start-up clamps leave on a port of
    // their own, after dout in the deck's list of outputs.

    // d_cosim passes each input change through an unknown value, so a rising clock would give
    // two posedge events (0 to x, x to 1). Only known levels reach the sequencer.
    logic [6:0] inputs;

    always @(din)
        for (int i = 0; i < 7; i++)
            if (din[i] === 1'b0 || din[i] === 1'b1) inputs[i] = din[i];

    logic [9:0] code;
    logic       done, busy;
    logic [19:0] controls;
    logic [1:0]  clamp_controls;

    sequencer sequencer (
        .clk        (inputs[6]),
        .rst_n      (inputs[5]),
        .start      (inputs[4]),
        .tm         (inputs[3:2]),
        .comp_hi    (inputs[1]),
        .comp_lo    (inputs[0]),
        .s1_unity   (controls[19]),
        .s1_join    (controls[18]),
        .c0_in      (controls[17]),
        .c0_cm      (controls[16]),
        .c0_tap_pos (controls[15]),
        .c0_tap_neg (controls[14]),
        .c0_ref_pos (controls[13]),
        .c0_ref_neg (controls[12]),
        .c1_fb      (controls[11]),
        .c1_cm      (controls[10]),
        .c1_out2    (controls[9]),
        .c2_fb      (controls[8]),
        .c2_cm      (controls[7]),
        .s2_unity   (controls[6]),
        .c3_in      (controls[5]),
        .c3_fb      (controls[4]),
        .comp_en    (controls[3]),
        .cm1        (controls[2]),
        .cm2        (controls[1]),
        .cm_preset  (controls[0]),
        .s1_clamp   (clamp_controls[1]),
        .s2_clamp   (clamp_controls[0]),
        .code       (code),
        .done       (done),
        .busy       (busy)
    );

    // Outputs read 0 before Icarus first runs, so the operating point would see every switch open.
    // Controls that are high in reset leave inverted, and the deck inverts them back, so the
    // operating point sees the reset state.
    localparam logic [19:0] HIGH_IN_RESET = 20'b1101_0000_0100_1110_0011;

    assign dout   = {controls ^ HIGH_IN_RESET, code, done, busy};
    assign clamps = clamp_controls;  // both low in reset

endmodule

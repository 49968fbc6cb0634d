// Phase sequencer and digital correction of the Sourceprobe cyclic ADC.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, active low
    input  logic       start,
    input  logic [1:0] tm,          // test mode, latched at start
    input  logic       comp_hi,     // residue above +alpha Vref / 4
    input  logic       comp_lo,     // residue above -alpha Vref / 4

    // stage 1 switches, high closes
    output logic       s1_unity,
    output logic       s1_join,
    output logic       c0_in,
    output logic       c0_cm,
    output logic       c0_tap_pos,
    output logic       c0_tap_neg,
    output logic       c0_ref_pos,
    output logic       c0_ref_neg,
    output logic       c1_fb,
    output logic       c1_cm,
    output logic       c1_out2,
    output logic       c2_fb,
    output logic       c2_cm,

    // stage 2 switches
    output logic       s2_unity,
    output logic       c3_in,
    output logic       c3_fb,

    // comparators and common-mode feedback
    output logic       comp_en,
    output logic       cm1,
    output logic       cm2,
    output logic       cm_preset,
    output logic       s1_clamp,    // unity-phase clamp of each OTA
    output logic       s2_clamp,

    output logic [9:0] code,
    output logic       done,
    output logic       busy
);

    localparam int LAST = 32;  // clock of the eleventh decision

    // RESET SYNCHRONIZER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n   = reset_pipe[1];
    assign cm_preset = ~reset_n;

    // The common-mode feedback runs from the clock itself, so it keeps refreshing in reset and idle.
    assign cm1 = clk;
    assign cm2 = ~clk;

    // UNITY-PHASE CLAMPS
    // Each clamp acts in the first half of every clock outside reset in which its stage's unity
    // switches are closed. A unity phase that begins with both outputs of a stage near AVDD, as
    // after an overrange residue, would otherwise carry them to the PMOS pair's gates and latch
    // the stage there. The clamp opens at the falling edge, so the stage settles without it before
    // the unity switches open.
    assign s1_clamp = ~cm_preset & s1_unity & clk;
    assign s2_clamp = ~cm_preset & s2_unity & clk;

    // PHASE COUNTER
    logic [5:0] count, count_next;
    logic       busy_next;
    logic       begin_conversion;

    assign begin_conversion = start && (!busy || count == LAST);

    always_comb begin
        busy_next  = busy;
        count_next = count;
        if (begin_conversion) begin
            busy_next  = 1'b1;
            count_next = '0;
        end else if (busy) begin
            if (count == LAST) busy_next  = 1'b0;
            else               count_next = count + 6'd1;
        end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            busy  <= 1'b0;
            count <= '0;
        end else begin
            busy  <= busy_next;
            count <= count_next;
        end

    // DECISION STROBE
    // The comparators evaluate in the second half of each refuge clock and of the last clock, so
    // stage 2 has held for 100 ns before they latch. The strobe rises on the falling edge and
    // falls on the next rising edge, where the decision is captured.
    logic decide_clock, strobe_fall, strobe_rise;

    assign decide_clock = busy && ((count % 3 == 2 && count < 30) || count == LAST);

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) strobe_rise <= 1'b0;
        else          strobe_rise <= decide_clock;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) strobe_fall <= 1'b0;
        else          strobe_fall <= strobe_rise;

    assign comp_en = strobe_rise & ~strobe_fall;

    // DECISIONS AND CORRECTION
    // d is +1 above the upper threshold, -1 below the lower one, 0 between them.
    logic signed [1:0]  decision;
    logic signed [12:0] sum, sum_next;
    logic               decide_plus, decide_minus;

    assign decision = comp_hi ? 2'sd1 : (comp_lo ? 2'sd0 : -2'sd1);
    assign sum_next = (count == 6'd2 ? 13'sd0 : 13'(2 * sum)) + 13'(decision);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            decide_plus  <= 1'b0;
            decide_minus <= 1'b0;
            sum          <= '0;
        end else if (decide_clock) begin
            decide_plus  <= decision == 2'sd1;
            decide_minus <= decision == -2'sd1;
            sum          <= sum_next;
        end

    // The final sum spans -2047 to 2047, so the normal code spans 0 to 1023 without a clamp.
    // With the input shorted the code carries the sum itself plus 512, a quarter LSB a step, so
    // a tester can read noise well below one LSB.
    logic [1:0]         mode;
    logic [12:0]        normal_code;
    logic signed [12:0] fine_code;
    logic [9:0]         code_next;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)              mode <= 2'b00;
        else if (begin_conversion) mode <= tm;

    assign normal_code = 13'(sum_next + 13'sd2048);
    assign fine_code   = sum_next + 13'sd512;

    assign code_next = mode != 2'b01    ? normal_code[11:2] :
                       fine_code < 0     ? 10'd0 :
                       fine_code > 1023  ? 10'd1023 : fine_code[9:0];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code <= '0;
            done <= 1'b0;
        end else begin
            done <= busy && count == LAST;
            if (busy && count == LAST) code <= code_next;
        end

    // SWITCH CONTROLS
    // Registered from the next state, so every control changes once, on the rising edge.
    logic sample, add, refuge, store, hold_last, idle, reference_phase;
    logic in_next, tap_pos_next, tap_neg_next, ref_pos_next, ref_neg_next;

    always_comb begin
        idle            = !busy_next;
        sample          = busy_next && count_next == 0;
        add             = busy_next && count_next % 3 == 1 && count_next < LAST;
        refuge          = busy_next && count_next % 3 == 2 && count_next < 30;
        store           = busy_next && count_next % 3 == 0 && count_next != 0 && count_next < LAST;
        hold_last       = busy_next && count_next == LAST;
        reference_phase = (add || refuge) && count_next >= 4;

        in_next      = sample && tm == 2'b00;
        tap_pos_next = sample && tm == 2'b10;
        tap_neg_next = sample && tm == 2'b11;
        ref_pos_next = reference_phase && decide_plus;
        ref_neg_next = reference_phase && decide_minus;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            {s1_unity, s1_join, c0_cm, c1_cm, c2_cm, s2_unity, c3_in} <= '1;
            {c0_in, c0_tap_pos, c0_tap_neg, c0_ref_pos, c0_ref_neg}   <= '0;
            {c1_fb, c1_out2, c2_fb, c3_fb}                           <= '0;
        end else begin
            s1_unity   <= idle || sample || store || hold_last;
            s1_join    <= !store;
            c0_in      <= in_next;
            c0_tap_pos <= tap_pos_next;
            c0_tap_neg <= tap_neg_next;
            c0_ref_pos <= ref_pos_next;
            c0_ref_neg <= ref_neg_next;
            c0_cm      <= !(in_next || tap_pos_next || tap_neg_next || ref_pos_next || ref_neg_next);
            c1_fb      <= add;
            c1_cm      <= idle || sample || refuge || hold_last;
            c1_out2    <= store;
            c2_fb      <= refuge;
            c2_cm      <= idle || sample || add || hold_last;
            s2_unity   <= idle || sample || add;
            c3_in      <= idle || sample || add;
            c3_fb      <= refuge || store || hold_last;
        end

endmodule

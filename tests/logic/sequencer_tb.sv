// Self-checking bench of the sequencer around an ideal charge model of both stages.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 200.0;
    localparam real VREF   = 1.2;
    localparam real LSB    = 2.0 * VREF / 1024.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [1:0] tm = 2'b00;
    logic       comp_hi, comp_lo;

    logic s1_unity, s1_join, c0_in, c0_cm, c0_tap_pos, c0_tap_neg, c0_ref_pos, c0_ref_neg;
    logic c1_fb, c1_cm, c1_out2, c2_fb, c2_cm, s2_unity, c3_in, c3_fb;
    logic comp_en, cm1, cm2, cm_preset, done, busy;
    logic [9:0] code;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // CHARGE MODEL
    // Differential voltages about VCM; the summing node is an ideal virtual ground.
    real c0 = 1.0, c1 = 1.5, c2 = 1.5, c3 = 1.5;
    real vin = 0.0;
    real analog_offset = 0.0;  // input-referred, added to what C0 samples
    real threshold_hi = 0.2, threshold_lo = -0.2;
    real q0, q1, q2, q3, out1, out2;

    assign comp_hi = out2 > threshold_hi;
    assign comp_lo = out2 > threshold_lo;

    initial begin
        q0 = 0.0;
        q1 = 0.0;
        q2 = 0.0;
        q3 = 0.0;
        out1 = 0.0;
        out2 = 0.0;
    end

    function automatic real c0_plate();
        if (c0_in)      return vin;
        if (c0_tap_pos) return VREF / 2.0;
        if (c0_tap_neg) return -VREF / 2.0;
        if (c0_ref_pos) return VREF;
        if (c0_ref_neg) return -VREF;
        return 0.0;
    endfunction

    // Each phase settles right after the edge, once the controls have changed. C2 keeps its
    // charge while the join switch is open.
    always @(posedge clk) begin
        real total;
        #1;
        if (s1_unity) begin
            q0 = -c0 * (c0_plate() + (dut.count == 0 ? analog_offset : 0.0));
            q1 = c1_out2 ? -c1 * out2 : 0.0;
            if (s1_join) q2 = 0.0;
            out1 = 0.0;
        end else if (c1_fb) begin
            total = q0 + q1 + q2;
            q0 = -c0 * c0_plate();
            q2 = 0.0;
            out1 = -(total - q0) / c1;
            q1 = -c1 * out1;
        end else if (c2_fb) begin
            total = q0 + q1 + q2;
            q1 = 0.0;
            out1 = -(total - q0) / c2;
            q2 = -c2 * out1;
        end

        if (s2_unity && c3_in) begin
            q3 = -c3 * out1;
            out2 = 0.0;
        end else if (c3_fb) begin
            out2 = -q3 / c3;
        end
    end

    // CHECKS
    int failures = 0;
    int unknown_outputs = 0;
    int conversions = 0;
    real worst_error = 0.0;

    always @(clk) begin
        // Icarus 13 returns 1 from $isunknown on some known concatenations, so an unknown bit is
        // found by the XOR reduction instead.
        if ($time > 1 && (^{s1_unity, s1_join, c0_in, c0_cm, c0_tap_pos, c0_tap_neg, c0_ref_pos,
                            c0_ref_neg, c1_fb, c1_cm, c1_out2, c2_fb, c2_cm, s2_unity,
                            c3_in, c3_fb, comp_en, cm1, cm2, cm_preset, code, done, busy}) === 1'bx)
        begin
            unknown_outputs++;
            if (unknown_outputs < 5) $display("unknown output at %0t ns", $time);
        end
    end

    // Closed switches on one plate must never short two sources.
    always @(posedge clk) begin
        #2;
        if (int'(c0_in) + int'(c0_cm) + int'(c0_tap_pos) + int'(c0_tap_neg) + int'(c0_ref_pos)
                + int'(c0_ref_neg) > 1 || int'(c1_fb) + int'(c1_cm) + int'(c1_out2) > 1 || (c2_fb && c2_cm) || (c3_in && c3_fb) ||
            (s1_unity && (c1_fb || c2_fb)) || (s2_unity && c3_fb)) begin
            failures++;
            if (failures < 5) $display("FAIL overlapping switches at %0t: %b", $time,
                {c0_in, c0_cm, c0_tap_pos, c0_tap_neg, c0_ref_pos, c0_ref_neg, c1_fb, c1_cm,
                 c1_out2, c2_fb, c2_cm, c3_in, c3_fb, s1_unity, s2_unity});
        end
    end

    task automatic expect_code(input string name, input real ideal, input real tolerance);
        @(posedge done);
        #1;
        conversions++;
        if ($abs($itor(code) - ideal) > worst_error) worst_error = $abs($itor(code) - ideal);
        if ($abs($itor(code) - ideal) > tolerance) begin
            failures++;
            $display("FAIL %s: code %0d, ideal %.3f", name, code, ideal);
        end
    endtask

    task automatic convert_once(input real input_volts, input logic [1:0] mode, input real ideal,
                                input real tolerance, input string name);
        vin = input_volts;
        tm = mode;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        expect_code(name, ideal, tolerance);
        @(negedge clk);
        if (busy) begin
            failures++;
            $display("FAIL %s: busy after done", name);
        end
    endtask

    function automatic real ideal_code(input real volts);
        real value;
        value = 511.5 + volts / LSB;
        if (value < 0.0) value = 0.0;
        if (value > 1023.0) value = 1023.0;
        return value;
    endfunction

    // Quantization error is at most half an LSB plus the fixed 1/8 LSB shift of the mapping.
    localparam real TOLERANCE = 0.625 + 1e-6;
    localparam real FINE_TOLERANCE = 0.5 + 1e-6;
    real shorted_offsets[4] = '{0.7, -0.3, 5.1, -20.4};

    initial begin : stimulus
        int seed;
        real volts;

        seed = 11;
        rst_n = 1'b0;
        // RESET TEST
        repeat (3) @(negedge clk);
        if (cm_preset !== 1'b1 || busy !== 1'b0 || done !== 1'b0 || s1_unity !== 1'b1) begin
            failures++;
            $display("FAIL reset state");
        end
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // TEST MODES
        // With the input shorted the code steps a quarter LSB, and its edges are not shifted.
        convert_once(0.0, 2'b01, 512.0, FINE_TOLERANCE, "shorted");
        foreach (shorted_offsets[i]) begin
            analog_offset = shorted_offsets[i] * LSB;
            convert_once(0.0, 2'b01, 512.0 + 4 * shorted_offsets[i], FINE_TOLERANCE,
                         $sformatf("shorted with %.2f LSB offset", shorted_offsets[i]));
        end
        analog_offset = 300 * LSB;
        convert_once(0.0, 2'b01, 1023.0, 0.0, "shorted above the fine range");
        analog_offset = -300 * LSB;
        convert_once(0.0, 2'b01, 0.0, 0.0, "shorted below the fine range");
        analog_offset = 0.0;
        convert_once(0.0, 2'b10, 767.5, TOLERANCE, "plus half reference");
        convert_once(0.0, 2'b11, 255.5, TOLERANCE, "minus half reference");

        // DC INPUTS
        for (int i = 0; i < 200; i++) begin
            volts = (($urandom(seed) % 100001) / 100000.0 * 2.0 - 1.0) * VREF * 0.999;
            seed = seed + 1;
            convert_once(volts, 2'b00, ideal_code(volts), TOLERANCE, $sformatf("input %.5f V", volts));
        end

        // OVERRANGE
        convert_once(1.35, 2'b00, 1023.0, 0.0, "over full scale");
        convert_once(-1.35, 2'b00, 0.0, 0.0, "under full scale");

        // RATIO INDEPENDENCE AND REDUNDANCY
        c2 = 1.5 * 1.05;
        convert_once(0.4321, 2'b00, ideal_code(0.4321), TOLERANCE, "C2 5% high");
        c2 = 1.5 * 0.95;
        convert_once(-0.8765, 2'b00, ideal_code(-0.8765), TOLERANCE, "C2 5% low");
        c2 = 1.5;
        threshold_hi = 0.2 + 0.15;
        threshold_lo = -0.2 - 0.15;
        convert_once(0.6789, 2'b00, ideal_code(0.6789), TOLERANCE, "comparator offset +0.15 V");
        threshold_hi = 0.2 - 0.15;
        threshold_lo = -0.2 + 0.15;
        convert_once(-0.3456, 2'b00, ideal_code(-0.3456), TOLERANCE, "comparator offset -0.15 V");
        threshold_hi = 0.2;
        threshold_lo = -0.2;

        // BACK TO BACK
        vin = 0.25;
        tm = 2'b00;
        @(negedge clk) start = 1'b1;
        repeat (3) @(negedge clk);
        vin = -0.5;
        expect_code("back to back 1", ideal_code(0.25), TOLERANCE);
        expect_code("back to back 2", ideal_code(-0.5), TOLERANCE);
        @(negedge clk) start = 1'b0;
        if (!busy) begin
            failures++;
            $display("FAIL back to back: busy fell between conversions");
        end
        @(posedge done);
        @(negedge clk);
        @(negedge clk);
        if (busy || done) begin
            failures++;
            $display("FAIL back to back: no idle after start fell");
        end

        // RESET DURING A CONVERSION
        vin = 0.1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (10) @(negedge clk);
        rst_n = 1'b0;
        #1;
        if (busy || !s1_unity || !s1_join || !c0_cm || !c1_cm || !c2_cm || !s2_unity || !c3_in ||
            c0_in || c0_ref_pos || c0_ref_neg || c1_fb || c1_out2 || c2_fb || c3_fb || comp_en ||
            !cm_preset) begin
            failures++;
            $display("FAIL reset during a conversion left a switch out of its reset state");
        end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        convert_once(-0.05, 2'b00, ideal_code(-0.05), TOLERANCE, "after reset");

        $display("conversions = %0d", conversions);
        $display("worst_error_codes = %.4f", worst_error);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        // With +figures the failures are left to the reader of the figures, so a run that
        // completes exits 0 and only a time-out stops it.
        if ((failures != 0 || unknown_outputs != 0) && !$test$plusargs("figures"))
            $fatal(1, "sequencer bench failed");
        $finish;
    end

    initial begin
        #(PERIOD * 40 * 250);
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "sequencer bench timed out");
    end

endmodule

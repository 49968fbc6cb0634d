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
    logic comp_en, cm1, cm2, cm_preset, s1_clamp, s2_clamp, done, busy;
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
    logic sampling;

    // The sample clock is the only one with both unity switches closed during a conversion. It is
    // read from the ports, so the bench also runs on the routed netlist.
    assign sampling = busy && s1_unity && s2_unity;

    // A correction line drives the comparators itself, one decision for each comp_en pulse.
    logic  forcing = 1'b0;
    logic  forced_hi = 1'b0, forced_lo = 1'b0;
    string forced_decisions;  // d(1) to d(11) as "+", "0" and "-"
    int    forced_count = 0;

    assign comp_hi = forcing ? forced_hi : out2 > threshold_hi;
    assign comp_lo = forcing ? forced_lo : out2 > threshold_lo;

    always @(posedge comp_en)
        if (forcing) begin
            if (forced_count < forced_decisions.len()) begin
                forced_hi = forced_decisions[forced_count] == "+";
                forced_lo = forced_decisions[forced_count] != "-";
            end
            forced_count++;
        end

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
            q0 = -c0 * (c0_plate() + (sampling ? analog_offset : 0.0));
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
    realtime deadline = PERIOD * 40 * 250;  // time-out, extended by the correction lines

    always @(clk) begin
        // Icarus 13 returns 1 from $isunknown on some known concatenations, so an unknown bit is
        // found by the XOR reduction instead.
        if ($time > 1 && (^{s1_unity, s1_join, c0_in, c0_cm, c0_tap_pos, c0_tap_neg, c0_ref_pos,
                            c0_ref_neg, c1_fb, c1_cm, c1_out2, c2_fb, c2_cm, s2_unity,
                            c3_in, c3_fb, comp_en, cm1, cm2, cm_preset, s1_clamp, s2_clamp, code, done,
                            busy}) === 1'bx)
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

    // Each unity-phase clamp is closed in the first half of every clock outside reset in which its
    // stage's unity switches are closed, and open in the second half of every clock.
    always @(clk) begin
        #50;
        if (s1_clamp !== (!cm_preset && s1_unity && clk) || s2_clamp !== (!cm_preset && s2_unity && clk)) begin
            failures++;
            if (failures < 5) $display("FAIL unity-phase clamps at %0t: %b%b", $time, s1_clamp, s2_clamp);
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

    // CORRECTION LINES
    // Each line reads MODE DECISIONS CODE, for example "00 +0-+00-+0+- 734", with d(1) first.
    localparam int SHOWN_MISMATCHES = 5;
    int correction_mismatches = 0;

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // Icarus 13 allows no output argument in a function, so a task parses the line. A byte cast
    // to a string crashes vvp, so characters are copied with substr.
    task automatic parse_correction(input string line, output bit valid, output logic [1:0] mode,
                                    output string decisions, output int expected);
        string tokens[3];
        string token;
        int count;
        count = 0;
        token = "";
        valid = 1'b0;
        mode = 2'b00;
        decisions = "";
        expected = 0;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || is_space(line[i])) begin
                if (token.len() > 0) begin
                    if (count < 3) tokens[count] = token;
                    count++;
                end
                token = "";
            end else begin
                token = {token, line.substr(i, i)};
            end
        end
        if (count != 3) return;

        token = tokens[0];
        if (token.len() != 2) return;
        for (int i = 0; i < 2; i++) begin
            if (token[i] != "0" && token[i] != "1") return;
            mode[1 - i] = token[i] == "1";
        end

        token = tokens[1];
        if (token.len() != 11) return;
        for (int i = 0; i < 11; i++)
            if (token[i] != "+" && token[i] != "0" && token[i] != "-") return;
        decisions = token;

        token = tokens[2];
        if (token.len() < 1 || token.len() > 4) return;
        for (int i = 0; i < token.len(); i++) begin
            if (token[i] < "0" || token[i] > "9") return;
            expected = 10 * expected + (token[i] - "0");
        end
        valid = expected <= 1023;
    endtask

    task automatic convert_forced(input logic [1:0] mode, input string decisions,
                                  input int expected, input string name);
        tm = mode;
        vin = 0.0;
        forced_decisions = decisions;
        forced_count = 0;
        forcing = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge done);
        #1;
        forcing = 1'b0;
        if (forced_count != 11 || code !== 10'(expected)) begin
            failures++;
            correction_mismatches++;
            if (correction_mismatches <= SHOWN_MISMATCHES)
                $display("FAIL %s: code %0d after %0d decisions, expected %0d", name, code,
                         forced_count, expected);
        end
        @(negedge clk);
    endtask

    // Static, because queues in an automatic task crash vvp.
    task check_corrections();
        string path, line, decisions;
        int file, line_number, first, expected;
        bit valid;
        logic [1:0] mode;
        logic [1:0] modes[$];
        string decision_lists[$];
        int expected_codes[$], line_numbers[$];

        if (!$value$plusargs("corrections=%s", path)) path = "tests/cases/corrections.txt";
        file = $fopen(path, "r");
        if (file == 0) begin
            failures++;
            $display("FAIL corrections: cannot open %s", path);
            return;
        end

        // Every line is read before the first conversion, so the time-out can grow with the file.
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            line_number++;
            first = 0;
            while (first < line.len() && is_space(line[first])) first++;
            if (first == line.len() || line[first] == "#") continue;
            parse_correction(line, valid, mode, decisions, expected);
            if (!valid) begin
                failures++;
                while (line.len() > 0 && is_space(line[line.len() - 1]))
                    line = line.substr(0, line.len() - 2);
                $display("FAIL %s line %0d is malformed: %s", path, line_number, line);
                continue;
            end
            modes.push_back(mode);
            decision_lists.push_back(decisions);
            expected_codes.push_back(expected);
            line_numbers.push_back(line_number);
        end
        $fclose(file);

        if (modes.size() == 0) begin
            failures++;
            $display("FAIL corrections: %s holds no conversion", path);
            return;
        end

        deadline = $realtime + PERIOD * 40 * (modes.size() + 10);
        for (int n = 0; n < modes.size(); n++)
            convert_forced(modes[n], decision_lists[n], expected_codes[n],
                           $sformatf("%s line %0d", path, line_numbers[n]));
        $display("correction lines checked: %0d from %s, %0d mismatched", modes.size(), path,
                 correction_mismatches);
    endtask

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
        if (cm_preset !== 1'b1 || s1_clamp !== 1'b0 || s2_clamp !== 1'b0 || busy !== 1'b0 ||
            done !== 1'b0 || s1_unity !== 1'b1) begin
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

        // DIGITAL CORRECTION
        check_corrections();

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
        while ($realtime < deadline) #(deadline - $realtime);
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "sequencer bench timed out");
    end

endmodule

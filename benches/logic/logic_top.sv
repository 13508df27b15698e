// Test logic around the loop model

module logic_top (
    input logic clk
);

    logic rst_n, test_en, test_neg, model_bit, script_bit, bit_in, scripted;
    logic [8:0] count;
    logic done, pass, shaped;
    real vin, x1, x2;

    // Run the model free: no replayed bits, no state set
    natdsm_model model (.*, .replay(1'b0), .replay_bit(1'b0), .sync(1'b0), .sync_x1(0.0),
                        .sync_x2(0.0), .bit_out(model_bit));

    testcount logic_under_test (.*);

    assign bit_in = scripted ? script_bit : model_bit;

    string stimulus_path, out_path;
    int stimulus, out, clock, fields, reset_value, enable_value, negative_value, script_value;
    real level;
    bit ended;

    // Read one clock of stimulus: rst_n test_en test_neg vin bit, where bit -1 takes the model's
    function automatic void next_line();
        fields = $fscanf(stimulus, "%d %d %d %f %d\n", reset_value, enable_value, negative_value, level,
                         script_value);
        if (fields <= 0 && $feof(stimulus)) begin
            ended = 1'b1;
            $fclose(out);
            $finish;
            return;
        end
        if (fields != 5) $fatal(1, "logic_top: %s line %0d is not five fields", stimulus_path, clock + 1);
        if (script_value < -1 || script_value > 1 || reset_value < 0 || reset_value > 1
            || enable_value < 0 || enable_value > 1 || negative_value < 0 || negative_value > 1)
            $fatal(1, "logic_top: %s line %0d holds a value out of range", stimulus_path, clock + 1);
    endfunction

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "logic_top: +stimulus=FILE is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "logic_top: +out=FILE is required");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "logic_top: cannot open %s", stimulus_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "logic_top: cannot write %s", out_path);
        $fwrite(out, "clock bit count done pass shaped x1 x2\n");
        clock = 0;
        next_line();
        rst_n = reset_value[0];
        test_en = enable_value[0];
        test_neg = negative_value[0];
        vin = level;
        scripted = script_value >= 0;
        script_bit = 1'b0;
    end

    // Write the bit decided on the last rising edge and the logic's outputs after it sampled that bit
    // rst_n moves here, half a period ahead of the edge that samples its line, because the reset is
    // asynchronous and would otherwise clear the outputs before this row is written.
    always @(posedge clk) begin
        if (clock > 0 && !ended)
            $fwrite(out, "%0d %0d %0d %0d %0d %0d %.6e %.6e\n", clock - 1, bit_in, count, done, pass, shaped,
                    x1, x2);
        script_bit <= script_value == 1;
        rst_n <= reset_value[0];
    end

    // Change the pins just after the falling edge, as a tester does
    always @(negedge clk) begin
        clock <= clock + 1;
        if (!ended) next_line();
        test_en <= enable_value[0];
        test_neg <= negative_value[0];
        vin <= level;
        scripted <= script_value >= 0;
    end

endmodule

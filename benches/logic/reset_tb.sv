// Test logic reset in Icarus
`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'b0;
    logic rst_n, test_en, test_neg, bit_in;
    logic [8:0] count;
    logic done, pass, shaped;

    testcount logic_under_test (.*);

    string stimulus_path, out_path;
    integer stimulus, out, clock, fields, reset_value, enable_value, negative_value, bit_value;
    real level;
    bit ended;

    // 2.56 MHz, starting low
    always #195.3125 clk = !clk;

    // Read one clock of stimulus: rst_n test_en test_neg vin bit, with every bit scripted
    task automatic next_line();
        fields = $fscanf(stimulus, "%d %d %d %f %d\n", reset_value, enable_value, negative_value, level, bit_value);
        if (fields <= 0 && $feof(stimulus)) begin
            ended = 1'b1;
            $fclose(out);
            $finish;
        end else if (fields != 5) begin
            $fatal(1, "reset_tb: %s line %0d is not five fields", stimulus_path, clock + 1);
        end else if (bit_value < 0 || bit_value > 1) begin
            $fatal(1, "reset_tb: %s line %0d has no scripted bit", stimulus_path, clock + 1);
        end
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "reset_tb: +stimulus=FILE is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "reset_tb: +out=FILE is required");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "reset_tb: cannot open %s", stimulus_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "reset_tb: cannot write %s", out_path);
        $fwrite(out, "clock bit count done pass shaped\n");
        ended = 1'b0;
        clock = 0;
        next_line();
        rst_n = reset_value[0];
        test_en = enable_value[0];
        test_neg = negative_value[0];
        bit_in = bit_value[0];
    end

    // Write the outputs after the falling edge that sampled the last line, with x and z as printed
    // rst_n moves half a period ahead of the edge that samples its line, as in the Verilator bench
    always @(posedge clk) begin
        if (clock > 0 && !ended) $fwrite(out, "%0d %b %b %b %b %b\n", clock - 1, bit_in, count, done, pass, shaped);
        bit_in <= bit_value[0];
        rst_n <= reset_value[0];
    end

    // Move the pins just after the falling edge, as a tester does
    always @(negedge clk) begin
        clock = clock + 1;
        if (!ended) next_line();
        test_en <= enable_value[0];
        test_neg <= negative_value[0];
    end

endmodule

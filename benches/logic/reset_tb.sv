// Test logic reset and power-up in Icarus
`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'b0;
    logic test_en, test_neg, bit_in;
    logic [8:0] count;
    logic done, pass;
    integer clock, enable_clock, negative_clock, clocks, seed;

    testcount logic_under_test (.*);

    // 2.56 MHz, starting low
    always #195.3125 clk = !clk;

    initial begin
        if (!$value$plusargs("enable_clock=%d", enable_clock)) $fatal(1, "reset_tb: +enable_clock=N is required");
        if (!$value$plusargs("negative_clock=%d", negative_clock)) $fatal(1, "reset_tb: +negative_clock=N is required");
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "reset_tb: +clocks=N is required");
        seed = 7;
        clock = 0;
        test_en = enable_clock <= 0;
        test_neg = negative_clock <= 0;
        bit_in = 1'b0;
    end

    // Bits at about +1/4 with runs of three, decided on the rising edge
    always @(posedge clk) bit_in <= ($urandom(seed) % 8) < 5;

    // Print the outputs after each falling edge, from the next rising edge
    always @(posedge clk)
        if (clock > 0) $display("%0d %b %b %b", clock - 1, count, done, pass);

    // Move the pins just after the falling edge
    always @(negedge clk) begin
        clock = clock + 1;
        test_en <= clock >= enable_clock;
        test_neg <= clock >= negative_clock;
        if (clock == clocks + 1) $finish;
    end

endmodule

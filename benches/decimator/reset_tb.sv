// Decimator reset in Icarus
`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'b0;
    logic rst_n, bit_in, word_valid;
    logic signed [23:0] word;
    integer clock, clocks, reset_clocks, seed;

    decimator filter (.*);

    // 2.56 MHz, starting low
    always #195.3125 clk = !clk;

    initial begin
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "reset_tb: +clocks=N is required");
        if (!$value$plusargs("reset_clocks=%d", reset_clocks)) $fatal(1, "reset_tb: +reset_clocks=N is required");
        seed = 5;
        clock = 0;
        rst_n = 1'b0;
        bit_in = 1'bx;
    end

    // Print rst_n and the outputs after each falling edge, from the next rising edge
    always @(posedge clk)
        if (clock > 0) $display("%0d %b %b %b", clock, rst_n, word_valid, word);

    // Hold an unknown bit through reset, then random bits
    always @(posedge clk) begin
        rst_n <= clock >= reset_clocks;
        bit_in <= clock >= reset_clocks ? 1'($urandom(seed) % 2) : 1'bx;
    end

    always @(negedge clk) begin
        clock = clock + 1;
        if (clock == clocks + 1) $finish;
    end

endmodule

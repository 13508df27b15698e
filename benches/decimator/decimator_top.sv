// Decimator on a bitstream file

module decimator_top (
    input logic clk
);

    // Clocks of reset before the first bit, and of zero bits after the last, which let the last
    // whole word out and no word that the file does not fill
    localparam int RESET_CLOCKS = 4;
    localparam int FLUSH_CLOCKS = 32;

    logic rst_n, bit_in, word_valid;
    logic signed [23:0] word;

    decimator filter (.*);

    string bits_path, out_path;
    int bits_file, out, clock, flushed, value;
    bit ended;

    // Read the next bit, skipping line ends; -1 at the end of the file
    function automatic int next_bit();
        int character = $fgetc(bits_file);
        while (character == 10 || character == 13) character = $fgetc(bits_file);
        if (character == -1) return -1;
        if (character != 48 && character != 49)
            $fatal(1, "decimator_top: %s holds a character other than 0 and 1", bits_path);
        return character - 48;
    endfunction

    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "decimator_top: +bits=FILE is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "decimator_top: +out=FILE is required");
        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0) $fatal(1, "decimator_top: cannot open %s", bits_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "decimator_top: cannot write %s", out_path);
        $fwrite(out, "word\n");
        rst_n = 1'b0;
        bit_in = 1'b0;
        clock = 0;
        flushed = 0;
        ended = 1'b0;
    end

    // Drive each bit on the rising edge, half a period before the decimator takes it, and write
    // each word posted on the falling edge before
    always @(posedge clk) begin
        if (word_valid) $fwrite(out, "%0d\n", word);
        clock <= clock + 1;
        if (clock >= RESET_CLOCKS && !ended) begin
            value = next_bit();
            if (value < 0) ended = 1'b1;
        end
        if (clock < RESET_CLOCKS) begin
            rst_n <= 1'b0;
            bit_in <= 1'b0;
        end else if (!ended) begin
            rst_n <= 1'b1;
            bit_in <= value[0];
        end else begin
            bit_in <= 1'b0;
            flushed <= flushed + 1;
            if (flushed == FLUSH_CLOCKS) begin
                $fclose(out);
                $fclose(bits_file);
                $finish;
            end
        end
    end

endmodule

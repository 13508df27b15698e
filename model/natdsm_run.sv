// natdsm model run
module natdsm_run (
    input logic clk
);

    import natdsm_numbers::*;

    localparam real PI = 3.14159265358979323846;

    logic test_en, test_neg, bit_out;
    real vin, x1, x2;

    natdsm_model model (.*);

    string mode, path;
    int file, clocks, clock, enable_clock, negative_clock;
    real amplitude, frequency, phase, level;

    function automatic int whole(string name, int least);
        real value = plusarg(name);
        if (value != real'(int'(value)) || value < least)
            $fatal(1, "natdsm_run: +%s must be a whole number of at least %0d", name, least);
        return int'(value);
    endfunction

    // Input of clock n, held over its period, with the sine timed by the model's period from its phase
    // at clock 0
    function automatic real source(int n);
        if (mode == "sine") return amplitude * $sin(2.0 * PI * frequency * n * model.period + phase);
        if (mode == "dc") return level;
        return 0.0;
    endfunction

    function automatic bit enabled(int n, int from);
        return mode == "test" && n >= from;
    endfunction

    initial begin
        // Read the run's settings
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "natdsm_run: +mode=sine, dc or test is required");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "natdsm_run: +out=FILE is required");
        clocks = whole("clocks", 1);
        if (mode == "sine") begin
            amplitude = plusarg("amplitude_v");
            frequency = plusarg("frequency_hz");
            phase = plusarg("phase_deg") * PI / 180.0;
        end else if (mode == "dc")
            level = plusarg("level_v");
        else if (mode == "test") begin
            enable_clock = whole("test_en_clock", 0);
            negative_clock = whole("test_neg_clock", 0);
        end else
            $fatal(1, "natdsm_run: +mode=%s is not sine, dc or test", mode);

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "natdsm_run: cannot write %s", path);
        $fwrite(file, "bit x1 x2\n");
        clock = 0;
        vin = source(0);
        test_en = enabled(0, enable_clock);
        test_neg = enabled(0, negative_clock);
    end

    // Write the bit and the integrator outputs of each decision, then set up the next period. The
    // model reads its inputs on this edge too, so they change only after it has read them.
    always @(negedge clk) begin
        $fwrite(file, "%0d %.9e %.9e\n", bit_out, x1, x2);
        if (clock + 1 == clocks) begin
            $fclose(file);
            $finish;
        end
        clock <= clock + 1;
        vin <= source(clock + 1);
        test_en <= enabled(clock + 1, enable_clock);
        test_neg <= enabled(clock + 1, negative_clock);
    end

endmodule

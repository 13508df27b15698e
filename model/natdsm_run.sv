// natdsm model run
module natdsm_run (
    input logic clk
);

    import natdsm_numbers::*;

    localparam real PI = 3.14159265358979323846;

    logic test_en, test_neg, replay, replay_bit, sync, bit_out;
    real vin, sync_x1, sync_x2, x1, x2;

    natdsm_model model (.*);

    string mode, path, replay_path;
    int file, clocks, clock, enable_clock, negative_clock, sync_every;
    real amplitude, frequency, phase, level;
    bit replayed[$];
    real replayed_x1[$], replayed_x2[$];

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

    // Read the bit, x1 and x2 of each clock, one line a clock, for the comparator to replay and the
    // state to follow
    task automatic read_replay(string name);
        int input_file, got, number;
        string line, bit_text, first, second, extra;
        input_file = $fopen(name, "r");
        if (input_file == 0) $fatal(1, "natdsm_run: cannot open replay file %s", name);
        number = 0;
        while ($fgets(line, input_file) != 0) begin
            number++;
            // Count three fields and refuse a fourth, because $sscanf in this simulator gives -1, not the
            // count, when the line ends early
            got = $sscanf(line, "%s %s %s", bit_text, first, second);
            if (got == 3 && $sscanf(line, "%s %s %s %s", bit_text, first, second, extra) == 4) got = 4;
            if (got != 3 || !(bit_text == "0" || bit_text == "1") || !is_number(first) || !is_number(second))
                $fatal(1, "natdsm_run: %s line %0d is not a bit, x1 and x2", name, number);
            replayed.push_back(bit_text == "1");
            replayed_x1.push_back(first.atoreal());
            replayed_x2.push_back(second.atoreal());
        end
        $fclose(input_file);
        if (replayed.size() < clocks)
            $fatal(1, "natdsm_run: %s holds %0d clocks of %0d", name, replayed.size(), clocks);
    endtask

    // Set the replayed inputs of clock n
    function automatic void replay_inputs(int n);
        replay_bit = replay ? replayed[n] : 1'b0;
        sync = replay && sync_every > 0 && n % sync_every == 0;
        sync_x1 = replay ? replayed_x1[n] : 0.0;
        sync_x2 = replay ? replayed_x2[n] : 0.0;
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

        // Replay a record in place of the comparator's decisions, moving the state onto the record's
        // every sync_every clocks (0 never)
        replay = $value$plusargs("replay=%s", replay_path);
        sync_every = 0;
        if (replay) begin
            read_replay(replay_path);
            sync_every = whole("sync_every", 0);
        end

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "natdsm_run: cannot write %s", path);
        $fwrite(file, "bit x1 x2\n");
        clock = 0;
        vin = source(0);
        test_en = enabled(0, enable_clock);
        test_neg = enabled(0, negative_clock);
        replay_inputs(0);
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
        replay_inputs(clock + 1);
    end

endmodule

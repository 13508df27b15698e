// natdsm real-number loop model

package natdsm_numbers;

    // Accept a plain decimal number such as -1.5e-6, and nothing else
    function automatic bit is_number(string token);
        int i = 0;
        int digits = 0;
        int exponent = 0;
        if (i < token.len() && (token.getc(i) == "+" || token.getc(i) == "-")) i++;
        while (i < token.len() && token.getc(i) >= "0" && token.getc(i) <= "9") begin
            i++;
            digits++;
        end
        if (i < token.len() && token.getc(i) == ".") begin
            i++;
            while (i < token.len() && token.getc(i) >= "0" && token.getc(i) <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < token.len() && (token.getc(i) == "e" || token.getc(i) == "E")) begin
            i++;
            if (i < token.len() && (token.getc(i) == "+" || token.getc(i) == "-")) i++;
            while (i < token.len() && token.getc(i) >= "0" && token.getc(i) <= "9") begin
                i++;
                exponent++;
            end
            if (exponent == 0) return 0;
        end
        return i == token.len();
    endfunction

    // Read a required numeric plusarg
    function automatic real plusarg(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "natdsm: +%s=VALUE is required", name);
        if (!is_number(text)) $fatal(1, "natdsm: +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

endpackage

module natdsm_model (
    input  logic clk,
    input  logic test_en,
    input  logic test_neg,
    input  real  vin,
    input  logic replay,
    input  logic replay_bit,
    input  logic sync,
    input  real  sync_x1,
    input  real  sync_x2,
    output logic bit_out,
    output real  x1,
    output real  x2
);

    import natdsm_numbers::*;

    // Sub-steps of a clock period, even, since each clock edge runs half of them
    localparam int SUBSTEPS = 16;
    localparam real PI = 3.14159265358979323846;

    // State: each integrator before and after its pole, the summer output, and the drive of
    // integrator 1, which is held over an interval so that one matrix integrates it exactly
    localparam int V1 = 0, X1 = 1, V2 = 2, X2 = 3, SUM = 4, DRIVE = 5, SIZE = 6;
    typedef real matrix_t[SIZE][SIZE];
    typedef real vector_t[SIZE];

    // Parameter file
    real period, vref, r_in, r_dac, tau_in, tau_dac, tau2, gain1, gain2;
    real lag1, lag2, swing1, swing2;
    real weight1, weight2, summer_tau;
    real offset, delay0_rise, delay0_fall, tau_regen;
    real ron_high, ron_low, dac_delay_rise, dac_delay_fall;
    real tap_pos, tap_neg, tap_source, noise_density;

    // Stimulus
    real source_ohm;
    longint unsigned noise_state;

    // Derived loop constants, for the input pins (normal) and for the taps (test)
    real step, latest, dac_level, leak2, pole1, pole2, noise_sigma;
    real tau_normal, tau_test;
    matrix_t system_normal, system_test, step_normal, step_test;

    // Loop state
    vector_t state;
    real level_before, level_after, switch_time;

    // Parameters as read, taken out one by one so that any name left over is unknown
    real values[string];

    function automatic real take(string name);
        real value;
        if (!values.exists(name)) $fatal(1, "natdsm_model: parameter %s is missing", name);
        value = values[name];
        values.delete(name);
        return value;
    endfunction

    function automatic real positive(string name);
        real value = take(name);
        if (!(value > 0.0)) $fatal(1, "natdsm_model: parameter %s = %g must be positive", name, value);
        return value;
    endfunction

    function automatic real at_least_zero(string name);
        real value = take(name);
        if (!(value >= 0.0)) $fatal(1, "natdsm_model: parameter %s = %g must not be negative", name, value);
        return value;
    endfunction

    function automatic string trim(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && (text.getc(first) == " " || text.getc(first) == "\t")) first++;
        while (last >= first && (text.getc(last) == " " || text.getc(last) == "\t" || text.getc(last) == "\n"
                                 || text.getc(last) == "\r")) last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    function automatic bit is_name(string text);
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++) begin
            byte c = text.getc(i);
            if (!((c >= "a" && c <= "z") || (c >= "A" && c <= "Z") || c == "_" || (i > 0 && c >= "0" && c <= "9")))
                return 0;
        end
        return 1;
    endfunction

    // Read name = value lines; # starts a comment
    task automatic read_parameters(string path);
        int file, number, equals;
        string line, body, name, token;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "natdsm_model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            body = line;
            for (int i = 0; i < line.len(); i++)
                if (line.getc(i) == "#") begin
                    body = i == 0 ? "" : line.substr(0, i - 1);
                    break;
                end
            body = trim(body);
            if (body.len() == 0) continue;
            equals = -1;
            for (int i = 0; i < body.len(); i++)
                if (body.getc(i) == "=") begin
                    equals = i;
                    break;
                end
            if (equals <= 0 || equals == body.len() - 1)
                $fatal(1, "natdsm_model: %s line %0d is not name = value: %s", path, number, body);
            name = trim(body.substr(0, equals - 1));
            token = trim(body.substr(equals + 1, body.len() - 1));
            if (!is_name(name) || !is_number(token))
                $fatal(1, "natdsm_model: %s line %0d is not name = number: %s", path, number, body);
            if (values.exists(name)) $fatal(1, "natdsm_model: %s line %0d repeats %s", path, number, name);
            values[name] = token.atoreal();
        end
        $fclose(file);
    endtask

    // Matrix product
    function automatic matrix_t product(matrix_t a, matrix_t b);
        matrix_t c;
        for (int i = 0; i < SIZE; i++)
            for (int j = 0; j < SIZE; j++) begin
                c[i][j] = 0.0;
                for (int k = 0; k < SIZE; k++) c[i][j] += a[i][k] * b[k][j];
            end
        return c;
    endfunction

    function automatic matrix_t identity();
        matrix_t m;
        for (int i = 0; i < SIZE; i++)
            for (int j = 0; j < SIZE; j++) m[i][j] = i == j ? 1.0 : 0.0;
        return m;
    endfunction

    // exp(a h) by scaling, Taylor series and squaring: the exact solution over h with the drive held
    function automatic matrix_t exponential(matrix_t a, real h);
        matrix_t term, sum;
        real norm = 0.0;
        real scale;
        int squarings = 0;

        // Scale until the norm is below one half
        for (int i = 0; i < SIZE; i++) begin
            real row = 0.0;
            for (int j = 0; j < SIZE; j++) row += (a[i][j] < 0.0 ? -a[i][j] : a[i][j]) * h;
            if (row > norm) norm = row;
        end
        scale = h;
        while (norm > 0.5) begin
            norm /= 2.0;
            scale /= 2.0;
            squarings++;
        end

        // Sum the series
        term = identity();
        sum = identity();
        for (int k = 1; k <= 18; k++) begin
            term = product(term, a);
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++) begin
                    term[i][j] *= scale / k;
                    sum[i][j] += term[i][j];
                end
        end

        // Square back to h
        for (int s = 0; s < squarings; s++) sum = product(sum, sum);
        return sum;
    endfunction

    // Loop equations, one row a state, per unit capacitance
    function automatic matrix_t system(real tau_source);
        matrix_t a;
        real leak1;
        for (int i = 0; i < SIZE; i++)
            for (int j = 0; j < SIZE; j++) a[i][j] = 0.0;

        // Integrator 1: C1 dv1/dt = i1 - G1 v1 / A1, with G1 from the input and DAC resistors
        leak1 = (1.0 / tau_source + 1.0 / (tau_dac * (1.0 + (ron_high + ron_low) / (2.0 * r_dac)))) / gain1;
        a[V1][V1] = -leak1;
        a[V1][DRIVE] = 1.0;
        a[X1][V1] = 1.0 / pole1;
        a[X1][X1] = -1.0 / pole1;

        // Integrator 2: C2 dv2/dt = x1 / R2 - G2 v2 / A2
        a[V2][X1] = 1.0 / tau2;
        a[V2][V2] = -leak2;
        a[X2][V2] = 1.0 / pole2;
        a[X2][X2] = -1.0 / pole2;

        // Summer: sum = w1 x1 + w2 x2 through one pole
        a[SUM][X1] = weight1 / summer_tau;
        a[SUM][X2] = weight2 / summer_tau;
        a[SUM][SUM] = -1.0 / summer_tau;
        return a;
    endfunction

    // Gaussian numbers from splitmix64 and Box-Muller
    function automatic real uniform();
        longint unsigned z;
        noise_state += 64'h9E3779B97F4A7C15;
        z = noise_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // Advance the state over one interval with the drive held
    function automatic void advance(matrix_t transition, real drive);
        vector_t next;
        state[DRIVE] = drive;
        for (int i = 0; i < DRIVE; i++) begin
            next[i] = 0.0;
            for (int j = 0; j < SIZE; j++) next[i] += transition[i][j] * state[j];
        end
        for (int i = 0; i < DRIVE; i++) state[i] = next[i];
    endfunction

    function automatic real clip(real value, real limit);
        return value > limit ? limit : value < -limit ? -limit : value;
    endfunction

    // Run sub-steps first to last - 1 of the period, with the inputs as they are now
    function automatic void run_substeps(int first, int last);
        bit test = test_en;
        real source = test ? (test_neg ? tap_neg : tap_pos) : vin;
        real tau_source = test ? tau_test : tau_normal;
        for (int k = first; k < last; k++) begin
            real start = k * step;
            real stop = (k + 1) * step;
            real noisy = source + noise_sigma * gaussian();
            real drive_before = noisy / tau_source - level_before / tau_dac;
            real drive_after = noisy / tau_source - level_after / tau_dac;

            // Split the sub-step where the DAC switches
            if (level_before == level_after || switch_time <= start)
                advance(test ? step_test : step_normal, drive_after);
            else if (switch_time >= stop)
                advance(test ? step_test : step_normal, drive_before);
            else begin
                matrix_t a = test ? system_test : system_normal;
                advance(exponential(a, switch_time - start), drive_before);
                advance(exponential(a, stop - switch_time), drive_after);
            end

            // Clip each OTA at its swing, per side, so twice that differentially
            state[V1] = clip(state[V1], 2.0 * swing1);
            state[X1] = clip(state[X1], 2.0 * swing1);
            state[V2] = clip(state[V2], 2.0 * swing2);
            state[X2] = clip(state[X2], 2.0 * swing2);
        end
    endfunction

    initial begin
        string path;
        real seed;

        // Read the parameter file and the stimulus settings
        if (!$value$plusargs("params=%s", path)) $fatal(1, "natdsm_model: +params=FILE is required");
        read_parameters(path);
        period = positive("period_s");
        vref = positive("vref_v");
        r_in = positive("r_in_ohm");
        r_dac = positive("r_dac_ohm");
        tau_in = positive("tau_in_s");
        tau_dac = positive("tau_dac_s");
        tau2 = positive("tau2_s");
        gain1 = positive("gain1");
        gain2 = positive("gain2");
        lag1 = positive("lag1_s");
        lag2 = positive("lag2_s");
        swing1 = positive("swing1_v");
        swing2 = positive("swing2_v");
        weight1 = take("summer_x1_weight");
        weight2 = take("summer_x2_weight");
        summer_tau = positive("summer_tau_s");
        offset = take("cmp_offset_v");
        delay0_rise = at_least_zero("cmp_delay0_rise_s");
        delay0_fall = at_least_zero("cmp_delay0_fall_s");
        tau_regen = at_least_zero("cmp_tau_regen_s");
        ron_high = at_least_zero("dac_ron_high_ohm");
        ron_low = at_least_zero("dac_ron_low_ohm");
        dac_delay_rise = at_least_zero("dac_delay_rise_s");
        dac_delay_fall = at_least_zero("dac_delay_fall_s");
        tap_pos = take("tap_pos_v");
        tap_neg = take("tap_neg_v");
        tap_source = at_least_zero("tap_source_ohm");
        noise_density = at_least_zero("noise_density_v_rthz");
        if (values.num() != 0) begin
            string name;
            void'(values.first(name));
            $fatal(1, "natdsm_model: %s holds the unknown parameter %s", path, name);
        end
        source_ohm = plusarg("source_ohm");
        if (!(source_ohm >= 0.0)) $fatal(1, "natdsm_model: +source_ohm must not be negative");
        seed = plusarg("seed");
        if (seed < 0.0 || seed != real'(longint'(seed))) $fatal(1, "natdsm_model: +seed must be a whole number");
        noise_state = longint'(seed);

        // The comparator decides while the clock is high, so the DAC must switch within the period
        step = period / SUBSTEPS;
        latest = period / 2.0;
        if (dac_delay_rise >= latest || dac_delay_fall >= latest)
            $fatal(1, "natdsm_model: dac_delay_rise_s = %g and dac_delay_fall_s = %g must be below half a period",
                   dac_delay_rise, dac_delay_fall);

        // Either bit puts one DAC side high and the other low, so both levels have this size
        dac_level = vref / 2.0 * (r_dac / (r_dac + ron_high) + r_dac / (r_dac + ron_low));

        // Input path per mode: the source or the tap resistance in series with Rin
        tau_normal = tau_in * (1.0 + source_ohm / r_in);
        tau_test = tau_in * (1.0 + tap_source / r_in);

        // The bleed resistors equal R2, so integrator 2's virtual ground sees twice R2's conductance
        leak2 = 2.0 / (gain2 * tau2);
        // One pole for each integrator's whole lag behind its ideal integral: the OTA loop and the
        // resistors' own distributed capacitance, which the loop crossover alone leaves out
        pole1 = lag1;
        pole2 = lag2;

        // Noise held over a sub-step of length h has a one-sided density of 2 sigma^2 h, so this sigma
        // gives the input-referred density of the .noise estimate
        noise_sigma = noise_density / $sqrt(2.0 * step);

        // Transition matrices of a whole sub-step
        system_normal = system(tau_normal);
        system_test = system(tau_test);
        step_normal = exponential(system_normal, step);
        step_test = exponential(system_test, step);

        // Start empty, with the bit low
        for (int i = 0; i < SIZE; i++) state[i] = 0.0;
        level_after = -dac_level;
        level_before = level_after;
        switch_time = 0.0;
        bit_out = 1'b0;
        x1 = 0.0;
        x2 = 0.0;
    end

    always @(posedge clk or negedge clk) begin
        if (clk) begin
            real overdrive, decision_time, shift1, shift2;
            bit decision;

            // Show the state as predicted, then move it onto the synced values, each integrator
            // with its pole and the summer by the same amounts
            x1 <= state[X1];
            x2 <= state[X2];
            if (sync) begin
                shift1 = sync_x1 - state[X1];
                shift2 = sync_x2 - state[X2];
                state[V1] += shift1;
                state[X1] += shift1;
                state[V2] += shift2;
                state[X2] += shift2;
                state[SUM] += weight1 * shift1 + weight2 * shift2;
            end
            overdrive = state[SUM] + offset;

            // A replayed bit replaces the decision, and keeps the delay of the sum's own overdrive
            decision = replay ? replay_bit : overdrive > 0.0;

            // Decision delay law, with its own t0 for each edge of the bit. Clamp it at half a
            // period, when the clock falls and the StrongARM resets. Only a sum far below a microvolt
            // comes that late, and the clamp keeps the logarithm finite at exactly zero.
            if (overdrive == 0.0) decision_time = latest;
            else decision_time = (decision ? delay0_rise : delay0_fall)
                                 + tau_regen * $ln(vref / (overdrive < 0.0 ? -overdrive : overdrive));
            if (decision_time > latest) decision_time = latest;
            if (decision_time < 0.0) decision_time = 0.0;

            // NRZ DAC switches one driver delay after the decision, rising and falling apart
            level_before = level_after;
            level_after = decision ? dac_level : -dac_level;
            switch_time = decision_time + (decision ? dac_delay_rise : dac_delay_fall);

            bit_out <= decision;
            run_substeps(0, SUBSTEPS / 2);
        end else
            run_substeps(SUBSTEPS / 2, SUBSTEPS);
    end

endmodule

// natdsm decimation filter

module decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    output logic signed [23:0] word,
    output logic               word_valid
);

    `include "decimator_coefficients.svh"

    localparam int CIC_WIDTH = 17;
    localparam int SAMPLE_WIDTH = 17;
    localparam int PAIR_WIDTH = SAMPLE_WIDTH + 1;
    localparam int HALFBAND_TAPS = 15;
    localparam int FINAL_TAPS = 19;
    localparam int WORD_WIDTH = 24;
    localparam int OPERAND_WIDTH = MIDDLE_WIDTH + 1;
    localparam int PRODUCT_WIDTH = OPERAND_WIDTH + COEFFICIENT_WIDTH;

    // sinc4 output at a ones density of one half
    localparam logic [CIC_WIDTH-1:0] MIDSCALE = 17'd32768;

    localparam logic signed [ACCUMULATOR_WIDTH-1:0] WORD_TOP = ACCUMULATOR_WIDTH'(2 ** (WORD_WIDTH - 1) - 1);
    localparam logic signed [ACCUMULATOR_WIDTH-1:0] WORD_BOTTOM = -ACCUMULATOR_WIDTH'(2 ** (WORD_WIDTH - 1));
    localparam logic signed [ACCUMULATOR_WIDTH-1:0] HALFBAND_HALF = ACCUMULATOR_WIDTH'(2 ** (HALFBAND_SHIFT - 1));
    localparam logic signed [ACCUMULATOR_WIDTH-1:0] FINAL_HALF = ACCUMULATOR_WIDTH'(2 ** (FINAL_SHIFT - 1));

    // Frame of 64 clocks: four sinc4 outputs, two half-band outputs, one word
    logic [5:0] phase;
    logic       primed;

    // sinc4 by 16
    logic [CIC_WIDTH-1:0]          integrator [4];
    logic [CIC_WIDTH-1:0]          comb [4];
    logic [CIC_WIDTH-1:0]          partial [4];
    logic [CIC_WIDTH-1:0]          remainder [5];
    logic [CIC_WIDTH-1:0]          integrated [4];
    logic [CIC_WIDTH-1:0]          differenced [5];
    logic signed [SAMPLE_WIDTH-1:0] sample;

    // Delay lines, newest first
    logic signed [SAMPLE_WIDTH-1:0] halfband_line [HALFBAND_TAPS];
    logic signed [MIDDLE_WIDTH-1:0] final_line [FINAL_TAPS];

    // Shared multiplier-accumulator
    logic [3:0]                          step;
    logic                                active, first, halfband_last, final_last;
    logic [3:0]                          halfband_near, halfband_far;
    logic [4:0]                          final_near, final_far;
    logic signed [PAIR_WIDTH-1:0]        halfband_pair;
    logic signed [OPERAND_WIDTH-1:0]     final_pair;
    logic signed [OPERAND_WIDTH-1:0]     operand;
    logic signed [PRODUCT_WIDTH-1:0]     product;
    logic signed [ACCUMULATOR_WIDTH-1:0] accumulator, total, middle, rounded, saturated;

    // Integrate each bit through all four stages at once, and difference at the output rate.
    // Every sum is formed from the registers alone and the bit only picks it or its increment,
    // because the bit arrives late in the cycle and a carry chain through all eight stages after it
    // missed setup by 11 ns.
    always_comb begin
        partial[0] = integrator[0];
        for (int k = 1; k < 4; k++) partial[k] = integrator[k] + partial[k - 1];
        remainder[0] = partial[3];
        for (int k = 0; k < 4; k++) remainder[k + 1] = remainder[k] - comb[k];
        for (int k = 0; k < 4; k++) integrated[k] = bit_in ? partial[k] + 1'b1 : partial[k];
        for (int k = 0; k < 5; k++) differenced[k] = bit_in ? remainder[k] + 1'b1 : remainder[k];
    end

    // The difference lies in 0 to 65536, so taking off midscale leaves a 17-bit signed sample
    assign sample = signed'(differenced[4] - MIDSCALE);

    // Schedule the steps: half-band at phases 32 to 36 and 0 to 4, final FIR at 5 to 14.
    // The first frame has no earlier sinc4 outputs, so its phases 0 to 14 stay idle.
    always_comb begin
        step = 4'd0;
        active = 1'b0;
        if (phase >= 6'd32 && phase <= 6'd36) begin
            step = 4'(phase - 6'd32);
            active = 1'b1;
        end else if (primed && phase <= 6'd14) begin
            step = phase[3:0];
            active = 1'b1;
        end
    end

    assign first = step == 4'd0 || step == 4'd5;
    assign halfband_last = active && step == 4'd4;
    assign final_last = active && step == 4'd14;

    // Pick the mirrored pair of the step, or the centre tap alone
    assign halfband_near = {step[2:0], 1'b0};
    assign halfband_far = 4'd14 - halfband_near;
    assign final_near = step >= 4'd5 ? 5'(step - 4'd5) : 5'd0;
    assign final_far = 5'd18 - final_near;
    assign halfband_pair = PAIR_WIDTH'(halfband_line[halfband_near]) + PAIR_WIDTH'(halfband_line[halfband_far]);
    assign final_pair = OPERAND_WIDTH'(final_line[final_near]) + OPERAND_WIDTH'(final_line[final_far]);

    always_comb begin
        if (step == 4'd4) operand = OPERAND_WIDTH'(halfband_line[7]);
        else if (step == 4'd14) operand = OPERAND_WIDTH'(final_line[9]);
        else if (step < 4'd4) operand = OPERAND_WIDTH'(halfband_pair);
        else operand = final_pair;
    end

    // Multiply, accumulate, round half up
    assign product = PRODUCT_WIDTH'(operand) * PRODUCT_WIDTH'(coefficient(step));
    assign total = (first ? ACCUMULATOR_WIDTH'(0) : accumulator) + ACCUMULATOR_WIDTH'(product);
    assign middle = (total + HALFBAND_HALF) >>> HALFBAND_SHIFT;
    assign rounded = (total + FINAL_HALF) >>> FINAL_SHIFT;
    assign saturated = rounded > WORD_TOP ? WORD_TOP : rounded < WORD_BOTTOM ? WORD_BOTTOM : rounded;

    // Registers take the falling edge, where the bit is valid
    always_ff @(negedge clk) begin
        if (!rst_n) begin
            phase <= '0;
            primed <= 1'b0;
            for (int k = 0; k < 4; k++) begin
                integrator[k] <= '0;
                comb[k] <= '0;
            end
            for (int i = 0; i < HALFBAND_TAPS; i++) halfband_line[i] <= '0;
            for (int i = 0; i < FINAL_TAPS; i++) final_line[i] <= '0;
            accumulator <= '0;
            word <= '0;
            word_valid <= 1'b0;
        end else begin
            phase <= phase + 6'd1;
            if (phase == 6'd63) primed <= 1'b1;
            for (int k = 0; k < 4; k++) integrator[k] <= integrated[k];

            // Take a sinc4 output after every 16th bit
            if (phase[3:0] == 4'd15) begin
                for (int k = 0; k < 4; k++) comb[k] <= differenced[k];
                halfband_line[0] <= sample;
                for (int i = 1; i < HALFBAND_TAPS; i++) halfband_line[i] <= halfband_line[i - 1];
            end

            if (active) accumulator <= total;

            // Shift in each half-band output
            if (halfband_last) begin
                final_line[0] <= MIDDLE_WIDTH'(middle);
                for (int i = 1; i < FINAL_TAPS; i++) final_line[i] <= final_line[i - 1];
            end

            // Post a word for one clock
            word_valid <= final_last;
            if (final_last) word <= WORD_WIDTH'(saturated);
        end
    end

endmodule

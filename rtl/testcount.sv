// natdsm test-mode counter

module testcount (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       test_neg,
    input  logic       bit_in,
    output logic [8:0] count,
    output logic       done,
    output logic       pass,
    output logic       shaped
);

    // Clocks from the start to the first counted bit, the count length and the last judged clock
    localparam int WAIT = 32;
    localparam int LENGTH = 256;
    localparam int LAST = WAIT + LENGTH - 1;

    // Count windows of ones, by polarity
    localparam int POS_LOW = 154, POS_HIGH = 166;
    localparam int NEG_LOW = 90, NEG_HIGH = 102;

    logic [1:0] enable_sync, negative_sync;
    logic       enable_last, negative_last;
    logic       enabled, start, negative, majority;
    logic [8:0] phase;
    logic [1:0] run;
    logic       run_seen, run_now;
    logic [8:0] total;
    logic       in_window;

    // Synchronise the tester's pins on the falling edge
    // rst_n may rise on any clock without a synchroniser of its own, because every register is then
    // zero and the logic stays clear until test_en has passed both stages.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {enable_sync, negative_sync, enable_last, negative_last} <= '0;
        end else begin
            enable_sync <= {enable_sync[0], test_en};
            negative_sync <= {negative_sync[0], test_neg};
            enable_last <= enable_sync[1];
            negative_last <= negative_sync[1];
        end
    end

    assign enabled = enable_sync[1];
    assign start = enabled && (!enable_last || negative_sync[1] != negative_last);
    assign majority = bit_in == !negative;

    // Count and run state including this clock's bit, for the last judged clock
    assign total = count + {8'd0, bit_in};
    assign run_now = run_seen || (majority && run == 2'd2);
    assign in_window = negative ? (total >= NEG_LOW[8:0] && total <= NEG_HIGH[8:0])
                                : (total >= POS_LOW[8:0] && total <= POS_HIGH[8:0]);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {phase, count, run, run_seen, done, pass, shaped, negative} <= '0;
        end else if (!enabled || start) begin
            // Hold clear while test mode is off, and restart on entry and on every polarity change
            {count, run, run_seen, done, pass, shaped} <= '0;
            phase <= start ? 9'd1 : '0;
            negative <= negative_sync[1];
        end else if (!done) begin
            phase <= phase + 9'd1;

            // Track runs of three of the majority bit
            run <= majority ? (run == 2'd2 ? run : run + 2'd1) : 2'd0;
            run_seen <= run_now;

            // Count ones in the window, then judge
            if (phase >= WAIT[8:0]) count <= total;
            if (phase == LAST[8:0]) begin
                done <= 1'b1;
                pass <= in_window;
                shaped <= run_now;
            end
        end
    end

endmodule

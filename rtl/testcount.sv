// natdsm test-mode counter

module testcount (
    input  logic       clk,
    input  logic       test_en,
    input  logic       test_neg,
    input  logic       bit_in,
    output logic [8:0] count,
    output logic       done,
    output logic       pass
);

    // Clocks from the start to the first counted bit, and the count length
    localparam int WAIT = 32;
    localparam int LENGTH = 256;

    // Count windows of ones, by polarity
    localparam int POS_LOW = 154, POS_HIGH = 166;
    localparam int NEG_LOW = 90, NEG_HIGH = 102;

    // Second-integrator check: runs of three or more of the majority bit, counted from the
    // start of the wait to the end of the window
    localparam int RUNS_MIN = 1;
    localparam int RUNS_MAX = 63;

    logic [1:0] enable_sync, negative_sync;
    logic       enable_last, negative_last;
    logic       enabled, start, negative, majority;
    logic [8:0] phase;
    logic [1:0] run;
    logic [5:0] runs;
    logic [8:0] total;
    logic [5:0] runs_total;
    logic       in_window;

    // Synchronise the tester's pins on the falling edge
    always_ff @(negedge clk) begin
        enable_sync <= {enable_sync[0], test_en};
        negative_sync <= {negative_sync[0], test_neg};
        enable_last <= enable_sync[1];
        negative_last <= negative_sync[1];
    end

    assign enabled = enable_sync[1];
    assign start = enabled && (!enable_last || negative_sync[1] != negative_last);
    assign majority = bit_in == !negative;

    // Count and runs including this clock's bit, for the last clock of the window
    assign total = count + {8'd0, bit_in};
    assign runs_total = runs + {5'd0, majority && run == 2'd2 && runs != RUNS_MAX[5:0]};
    assign in_window = negative ? (total >= NEG_LOW[8:0] && total <= NEG_HIGH[8:0])
                                : (total >= POS_LOW[8:0] && total <= POS_HIGH[8:0]);

    always_ff @(negedge clk) begin
        if (!enabled || start) begin
            // Hold clear while test mode is off, and restart on entry and on every polarity change
            phase <= start ? 9'd1 : '0;
            count <= '0;
            run <= '0;
            runs <= '0;
            done <= 1'b0;
            pass <= 1'b0;
            negative <= negative_sync[1];
        end else if (!done) begin
            phase <= phase + 9'd1;

            // Track runs of the majority bit
            run <= majority ? (run == 2'd3 ? run : run + 2'd1) : 2'd0;
            runs <= runs_total;

            // Count ones in the window, then judge
            if (phase >= WAIT[8:0]) count <= total;
            if (phase == 9'(WAIT + LENGTH - 1)) begin
                done <= 1'b1;
                pass <= in_window && runs_total >= RUNS_MIN[5:0];
            end
        end
    end

endmodule

// natdsm logic: test counter and decimation filter

module natdsm_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               test_en,
    input  logic               test_neg,
    input  logic               bit_in,
    output logic [8:0]         count,
    output logic               done,
    output logic               pass,
    output logic               shaped,
    output logic signed [23:0] word,
    output logic               word_valid
);

    testcount test (.*);

    decimator filter (.*);

endmodule

// testcount for ngspice d_cosim

// vlnggen reorders ports by width, so the pins travel as one input and one output vector:
// pins = {clk, rst_n, test_en, test_neg, bit_in}, outputs = {count[8:0], done, pass, shaped}, MSB first
module testcount_cosim (
    input  logic [4:0]  pins,
    output logic [11:0] outputs
);

    testcount logic_under_test (
        .clk(pins[4]),
        .rst_n(pins[3]),
        .test_en(pins[2]),
        .test_neg(pins[1]),
        .bit_in(pins[0]),
        .count(outputs[11:3]),
        .done(outputs[2]),
        .pass(outputs[1]),
        .shaped(outputs[0])
    );

endmodule

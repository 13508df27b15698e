// testcount for ngspice d_cosim

// vlnggen reorders ports by width, so the pins travel as one input and one output vector:
// pins = {clk, test_en, test_neg, bit_in}, outputs = {count[8:0], done, pass}, MSB first
module testcount_cosim (
    input  logic [3:0]  pins,
    output logic [10:0] outputs
);

    testcount logic_under_test (
        .clk(pins[3]),
        .test_en(pins[2]),
        .test_neg(pins[1]),
        .bit_in(pins[0]),
        .count(outputs[10:2]),
        .done(outputs[1]),
        .pass(outputs[0])
    );

endmodule

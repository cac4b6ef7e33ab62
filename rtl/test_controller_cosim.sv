// test_controller with one input and one output vector, for ngspice d_cosim.
// The d_cosim instance lists each vector MSB first, as [clk rst_n test_en slice shift].
//
// | bit | pins_in | pins_out |
// |-----|---------|----------|
// | 4   | clk     |          |
// | 3   | rst_n   | inj_p    |
// | 2   | test_en | inj_n    |
// | 1   | slice   | scan_out |
// | 0   | shift   | done     |

`timescale 1ps / 1ps

module test_controller_cosim (
    input  logic [4:0] pins_in,
    output logic [3:0] pins_out
);

    test_controller controller (
        .clk(pins_in[4]),
        .rst_n(pins_in[3]),
        .test_en(pins_in[2]),
        .slice(pins_in[1]),
        .shift(pins_in[0]),
        .inj_p(pins_out[3]),
        .inj_n(pins_out[2]),
        .scan_out(pins_out[1]),
        .done(pins_out[0])
    );

endmodule

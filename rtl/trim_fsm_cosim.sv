// ==========================================================================
// trim_fsm_cosim.sv    Packed-port wrapper of trim_fsm for d_cosim
// ==========================================================================

`timescale 1ns / 1ps

// d_cosim lists every vector most significant bit first, so in_bus[9] is the
// first input of the A-device and out_bus[13] the first output.
module trim_fsm_cosim (
    input  logic [9:0]  in_bus,
    output logic [13:0] out_bus
);

    logic [4:0] code;
    logic [4:0] bank;
    logic       done, trim_range, bias_en, half;

    trim_fsm fsm (
        .clk        (in_bus[9]),
        .rst_n      (in_bus[8]),
        .tx_en      (in_bus[7]),
        .trim_en    (in_bus[6]),
        .pd         (in_bus[5]),
        .trim_set   (in_bus[4:0]),
        .code       (code),
        .done       (done),
        .trim_range (trim_range),
        .bias_en    (bias_en),
        .bank       (bank),
        .half       (half)
    );

    assign out_bus = {code, done, trim_range, bias_en, bank, half};

endmodule

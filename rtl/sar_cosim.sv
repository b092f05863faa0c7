// SAR logic packed for ngspice d_cosim

// vlnggen orders a module's ports by its own rule, so d_cosim sees one input vector and one output
// vector, each taken MSB first:
//   inputs:  clk en vcc_good vddd_good recal cmp
//   outputs: code5 code4 code3 code2 code1 code0 half done
module sar_cosim (
    input  logic [5:0] inputs,
    output logic [7:0] outputs
);

    logic [5:0] code;
    logic       half;
    logic       done;

    sar logic_core (
        .clk      (inputs[5]),
        .en       (inputs[4]),
        .vcc_good (inputs[3]),
        .vddd_good(inputs[2]),
        .recal    (inputs[1]),
        .cmp      (inputs[0]),
        .code     (code),
        .half     (half),
        .done     (done)
    );

    assign outputs = {code, half, done};

endmodule

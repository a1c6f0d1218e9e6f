// ----------------------------------------------------------------------------
// cal_search_cosim.sv : cal_search with one vector each way
// ----------------------------------------------------------------------------

// vlnggen maps the d_cosim pins in the order that Verilator declares the
// ports, which is not the source order, so the wrapper keeps one input vector
// and one output vector. The first pin of each d_cosim list is the top bit.
module cal_search_cosim (
    input  logic [2:0] inputs,
    output logic [4:0] outputs
);

    cal_search search (
        .clk       (inputs[2]),
        .rst_n     (inputs[1]),
        .cal_fired (inputs[0]),
        .cal_go    (outputs[4]),
        .code      (outputs[3:1]),
        .cal_done  (outputs[0])
    );

endmodule

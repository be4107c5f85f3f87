`timescale 1ns / 1ps

// The kit cells around this netlist in circuits/tracker_cosim.sp are inverters, so both vectors
// carry complements. d_cosim gives the first node of each vector to its msb.
module tracker_cosim_top (
    input  logic [4:0]  pins_n,
    output logic [11:0] codes_n
);

    logic [5:0] code_a, code_b;

    tracker core (
        .strobe (~pins_n[4]),
        .rst_n  (~pins_n[3]),
        .vddl_ok(~pins_n[2]),
        .side   (~pins_n[1]),
        .ended  (~pins_n[0]),
        .code_a (code_a),
        .code_b (code_b)
    );

    assign codes_n = ~{code_a[0], code_a[1], code_a[2], code_a[3], code_a[4], code_a[5],
                       code_b[0], code_b[1], code_b[2], code_b[3], code_b[4], code_b[5]};

endmodule

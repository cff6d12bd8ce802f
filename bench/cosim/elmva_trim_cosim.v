// =====================================================================================================================
// elmva_trim_cosim.v: trim register pins as two vectors for d_cosim
// =====================================================================================================================
// d_cosim takes the top module's ports in their own order; one input and one output vector fix it. Each vector's
// first node in the deck is its most significant bit.
`timescale 1ps / 1ps

module elmva_trim_cosim (
    input  wire [3:0] pin_in,    // {rst_n, sclk, sen, sdi}
    output wire [5:0] pin_out    // {sdo, ts, tm3, tm2, tm1, tm0}
);

    elmva_trim u_trim (
        .rst_n (pin_in[3]),
        .sclk  (pin_in[2]),
        .sen   (pin_in[1]),
        .sdi   (pin_in[0]),
        .sdo   (pin_out[5]),
        .ts    (pin_out[4]),
        .tm    (pin_out[3:0])
    );

endmodule

// A bidirectional pad driving a board net that a second, input-only pad also reads.
module pad_net (
    input  wire c2p,
    input  wire c2p_en,
    inout  wire pad,
    output wire p2c,
    output wire listen_p2c
);
    sg13g2_IOPadInOut4mA u_bidir  (.c2p(c2p), .c2p_en(c2p_en), .pad(pad), .p2c(p2c));
    sg13g2_IOPadIn       u_listen (.pad(pad), .p2c(listen_p2c));
endmodule

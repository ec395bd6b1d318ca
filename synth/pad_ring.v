// Small pad ring for the mapping check: core logic driving every output pad cell.
module pad_ring (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire pad4,
    output wire pad16,
    output wire pad30
);
    wire sum = a ^ b ^ c;
    wire carry = (a & b) | (c & (a ^ b));

    sg13g2_IOPadOut4mA  out4  (.c2p(sum),   .pad(pad4));
    sg13g2_IOPadOut16mA out16 (.c2p(carry), .pad(pad16));
    sg13g2_IOPadOut30mA out30 (.c2p(a & c), .pad(pad30));
endmodule

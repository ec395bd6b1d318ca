// One sg13g2_IOPadOut16mA on a board load just inside the pad slew rule and one just past it.
module pad_slew (
    input  wire inside_c2p,
    input  wire past_c2p,
    output wire inside_pad,
    output wire past_pad
);
    sg13g2_IOPadOut16mA u_inside (.c2p(inside_c2p), .pad(inside_pad));
    sg13g2_IOPadOut16mA u_past   (.c2p(past_c2p),   .pad(past_pad));
endmodule

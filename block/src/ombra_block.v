module ombra_block (
    input  [7:0] a,
    input  [7:0] b,
    input  [3:0] s,
    output       greater,
    output       equal,
    output [7:0] y
);
    assign greater = a > b;
    assign equal = a == b;
    assign y = s[3] ? ~(a & b) | {8{s[2]}} : ((a | b) & {8{s[1]}}) ^ {8{s[0]}};
endmodule

// Uses a wire it never declares, which Yosys warns about
module implicit_wire (input a, b, output y);
    assign partial = a & b;
    assign y = ~partial;
endmodule

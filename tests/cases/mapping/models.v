// Reference models of the placed cells, read on the gold side of the proof
// in place of their Liberty functions.
//
// The three-state drivers use the bufif0 primitive: the output follows the
// data input while the enable is low and floats while it is high. We avoid
// the "? 1'bz :" form because Yosys warns on it, and a warning fails the gate.

module sky130_fd_sc_hd__ebufn_4 (input A, TE_B, output Z);
    bufif0 driver (Z, A, TE_B);
endmodule

module sg13g2_ebufn_2 (input A, TE_B, output Z);
    bufif0 driver (Z, A, TE_B);
endmodule

module demo_ebufn (input A, TE_B, output Z);
    bufif0 driver (Z, A, TE_B);
endmodule

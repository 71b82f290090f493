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

// Scan flip-flops: on the rising clock edge the output takes SCD while SCE
// is high and D while it is low.

module sky130_fd_sc_hd__sdfxtp_1 (input CLK, D, SCD, SCE, output reg Q);
    always @(posedge CLK)
        Q <= SCE ? SCD : D;
endmodule

// With active-low asynchronous reset and set, where set wins when both are
// asserted (Q high, Q_N low). An always block with two asynchronous controls
// makes Yosys warn "Complex async reset", and a warning fails the gate, so we
// place Yosys's own $_DFFSR_PNN_ cell instead (read with -icells). That cell
// lets its reset win, so its reset is held off while set is asserted.

module sg13g2_sdfbbp_1 (input CLK, D, RESET_B, SCD, SCE, SET_B, output Q, Q_N);
    \$_DFFSR_PNN_ state (.C(CLK), .D(SCE ? SCD : D), .S(SET_B), .R(RESET_B | ~SET_B), .Q(Q));
    assign Q_N = ~Q;
endmodule

module demo_sdfbbp (input CLK, D, RESET_B, SCD, SCE, SET_B, output Q, Q_N);
    \$_DFFSR_PNN_ state (.C(CLK), .D(SCE ? SCD : D), .S(SET_B), .R(RESET_B | ~SET_B), .Q(Q));
    assign Q_N = ~Q;
endmodule

// The demo models with the scan flip-flop written as one always block with
// two asynchronous controls, on which Yosys warns, so the proof must fail
module demo_ebufn (input A, TE_B, output Z);
    bufif0 driver (Z, A, TE_B);
endmodule

module demo_sdfbbp (input CLK, D, RESET_B, SCD, SCE, SET_B, output reg Q, output Q_N);
    always @(posedge CLK or negedge RESET_B or negedge SET_B)
        if (!SET_B) Q <= 1'b1;
        else if (!RESET_B) Q <= 1'b0;
        else Q <= SCE ? SCD : D;
    assign Q_N = ~Q;
endmodule

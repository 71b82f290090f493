// Instantiates the demo ebufn with a missing semicolon, which must fail
module kit_instances (input data, enable_n, output bus);
    demo_ebufn driver (.A(data), .TE_B(enable_n), .Z(bus))
endmodule

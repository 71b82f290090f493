// Cells of the demo test libraries that ABC does not map, placed by hand
module kit_instances (input data, enable_n, output bus);
    demo_ebufn driver (.A(data), .TE_B(enable_n), .Z(bus));
endmodule

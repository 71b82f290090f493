// Cells of the demo test libraries that ABC does not map, placed by hand
module kit_instances (
    input  data, enable_n,
    input  clock, flop_data, scan_data, scan_enable, reset_n, set_n,
    output bus, q, q_n
);
    demo_ebufn driver (.A(data), .TE_B(enable_n), .Z(bus));
    demo_sdfbbp flop (.CLK(clock), .D(flop_data), .SCD(scan_data), .SCE(scan_enable),
        .RESET_B(reset_n), .SET_B(set_n), .Q(q), .Q_N(q_n));
endmodule

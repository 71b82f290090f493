// Cells of sg13g2_stdcell that ABC does not map, placed by hand
module kit_instances (
    input  data, enable_n,
    input  clock, flop_data, scan_data, scan_enable, reset_n, set_n,
    output bus, q, q_n
);
    sg13g2_ebufn_2 driver (.A(data), .TE_B(enable_n), .Z(bus));
    sg13g2_sdfbbp_1 flop (.CLK(clock), .D(flop_data), .SCD(scan_data), .SCE(scan_enable),
        .RESET_B(reset_n), .SET_B(set_n), .Q(q), .Q_N(q_n));
endmodule

*SPEF "ieee 1481-1999"
*DESIGN "pins"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a
*2 b
*3 u1

*PORTS
a I
b O

*D_NET *1 3.5
*CONN
*P a I
*I *3:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 a 1
2 *3:A 2
3 *1:1 *2:1 0.5
*RES
1 a *1:1 0.25
2 *1:1 *3:A 0.25
*END

*D_NET *2 1.5
*CONN
*P b O
*CAP
1 b 1
2 *1:1 *2:1 0.5
*RES
1 b *2:1 2
*END

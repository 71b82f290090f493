*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM

*D_NET w 0.007
*CONN
*I driver:Y O
*I load:A I
*CAP
1 driver:Y 0.001
2 w:1 0.002
3 load:A 4fF
*RES
1 driver:Y w:1 0.1
2 w:1 load:A 0.3
*END

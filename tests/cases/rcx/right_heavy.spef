*SPEF "ieee 1481-1999"
*DESIGN "zilk_rcx"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 m1_lone
*2 m1_left
*3 m1_victim
*4 m1_right

*PORTS
m1_lone I
m1_left I
m1_victim I
m1_right I

*D_NET *1 0.008
*CONN
*P m1_lone I
*CAP
1 m1_lone 0.004
2 *1:5 0.004
*RES
1 m1_lone *1:5 100
*END

*D_NET *2 0.016
*CONN
*P m1_left I
*CAP
1 m1_left 0.003
2 *2:5 0.003
3 *2:5 *3:5 0.01
*RES
1 m1_left *2:5 100
*END

*D_NET *3 0.0222
*CONN
*P m1_victim I
*CAP
1 m1_victim 0.001
2 *3:5 0.001
3 *2:5 *3:5 0.01
4 *3:5 *4:5 0.0102
*RES
1 m1_victim *3:4 60
2 *3:4 *3:5 40
*END

*D_NET *4 0.0162
*CONN
*P m1_right I
*CAP
1 m1_right 0.003
2 *4:5 0.003
3 *3:5 *4:5 0.0102
*RES
1 m1_right *4:5 100
*END

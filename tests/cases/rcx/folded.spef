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
*1 m2_lone
*2 m2_left
*3 m2_victim
*4 m2_right

*PORTS
m2_lone I
m2_left I
m2_victim I
m2_right I

*D_NET *1 0.008
*CONN
*P m2_lone I
*CAP
1 m2_lone 0.004
2 *1:5 0.004
*RES
1 m2_lone *1:5 100
*END

*D_NET *2 0.017
*CONN
*P m2_left I
*CAP
1 m2_left 0.0085
2 *2:5 0.0085
*RES
1 m2_left *2:5 100
*END

*D_NET *3 0.026
*CONN
*P m2_victim I
*CAP
1 m2_victim 0.013
2 *3:5 0.013
*RES
1 m2_victim *3:4 60
2 *3:4 *3:5 40
*END

*D_NET *4 0.017
*CONN
*P m2_right I
*CAP
1 m2_right 0.0085
2 *4:5 0.0085
*RES
1 m2_right *4:5 100
*END

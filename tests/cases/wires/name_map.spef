*SPEF "IEEE 1481-1998"
*DESIGN "wires"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n7
*2 u1
*3 u2
*4 u3

*D_NET *1 12.5
*CONN
*I *2:Y O
*I *3:A I
*I *4:A I
*CAP
1 *2:Y 1.5
2 *1:1 4
3 *3:A 2.5
4 *1:2 3
5 *4:A 1.5
*RES
1 *2:Y *1:1 120
2 *1:1 *3:A 80
3 *1:1 *1:2 200
4 *1:2 *4:A 50
*END

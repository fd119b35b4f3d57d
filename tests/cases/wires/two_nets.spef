*SPEF "IEEE 1481-1998"
*DESIGN "wires"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I

*D_NET n7 5
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 n7:1 5
*RES
1 u1:Y n7:1 100
2 n7:1 u2:A 40
*END

// a primary input drives the clock net
*D_NET clk 3
*CONN
*P clk I
*I u1:A I
*CAP
1 clk 1
2 u1:A 2
*RES
1 clk u1:A 25
*END

*SPEF "IEEE 1481-1998"
*DESIGN "wires"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// u1 drives u2 near the driver and u3 at the far end
*D_NET n7 12.5
*CONN
*I u1:Y O *D sky130_fd_sc_hd__inv_1
*I u2:A I *L 2.3 *D sky130_fd_sc_hd__inv_1
*I u3:A I
*CAP
1 u1:Y 1.5
2 n7:1 4
3 u2:A 2.5
4 n8:2 3
5 u3:A 1.5
*RES
1 u1:Y n7:1 120
2 n7:1 u2:A 80
3 n7:1 n7:2 200
4 n7:2 u3:A 50
*END

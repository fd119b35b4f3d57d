*SPEF "IEEE 1481-1998"
*DESIGN "wires"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// u1 drives u2 near the driver and u3 at the far end
*D_NET n7 0.0125
*CONN
*I u1:Y O *D sky130_fd_sc_hd__inv_1
*I u2:A I *L 0.0023 *D sky130_fd_sc_hd__inv_1
*I u3:A I
*CAP
1 u1:Y 0.0015
2 n7:1 0.004
3 u2:A 0.0025
4 n7:2 0.003
5 u3:A 0.0015
*RES
1 u1:Y n7:1 0.12
2 n7:1 u2:A 0.08
3 n7:1 n7:2 0.2
4 n7:2 u3:A 0.05
*END

*SPEF "IEEE 1481-1998"
*DESIGN "stage"
*DATE "2026-12-20"
*VENDOR "brwire"
*PROGRAM "brwire"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET line 0.1694

*CONN
*I u_drv:X O *D sky130_fd_sc_hd__buf_8
*I u_rcv:A I *D sky130_fd_sc_hd__inv_2

*CAP
1 u_drv:X 0.0847
2 u_rcv:A 0.0847

*RES
1 u_drv:X u_rcv:A 1.786 u_rcv:A
*END

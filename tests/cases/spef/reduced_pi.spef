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

*R_NET line 0.1694
*DRIVER u_drv:X
*CELL sky130_fd_sc_hd__buf_8
*C2_R1_C1 0.02999683 0.88808243 0.1435158
*LOADS
*RC u_rcv:A 0.15861936
*END

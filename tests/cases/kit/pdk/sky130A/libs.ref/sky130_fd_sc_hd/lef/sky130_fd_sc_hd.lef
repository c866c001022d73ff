VERSION 5.7 ;
MACRO sky130_fd_sc_hd__inv_2
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_2
MACRO sky130_fd_sc_hd__buf_8
  CLASS CORE ;
  SIZE 4.600 2.720 ;
END sky130_fd_sc_hd__buf_8
MACRO sky130_fd_sc_hd__nand2_4
  CLASS CORE ;
END sky130_fd_sc_hd__nand2_4
MACRO sky130_fd_sc_hd__mux2_1
  CLASS CORE ;
  SIZE 3.680 BY wide ;
END sky130_fd_sc_hd__mux2_1
END LIBRARY

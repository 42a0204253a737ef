VERSION 5.8 ;
DESIGN tousar_sar ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 7 ;
    - _001_ sky130_fd_sc_hd__nand2_1 + PLACED ( 5520 2720 ) N ;
    - code\[9\]\\sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 7360 2720 ) N ;
    - _002_ sky130_fd_sc_hd__nand2_1 + PLACED ( 5520 5440 ) FS ;
    - DN\[4\]\\sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfrtp_1 + PLACED ( 7360 5440 ) FS ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 2720 ) N ;
    - TAP_TAPCELL_ROW_1_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 5440 ) FS ;
    - FILLER_0_12 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 12880 2720 ) N ;
END COMPONENTS
END DESIGN

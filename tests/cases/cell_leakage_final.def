VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN escram_logic ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 7 ;
    - _031_ sky130_fd_sc_hd__nand2_1 + PLACED ( 106720 81600 ) FS ;
    - controller/_101_ sky130_fd_sc_hd__nand2_1 + PLACED ( 147660 68000 ) N ;
    - controller/state\[0\]$_DFF_PN0_ sky130_fd_sc_hd__nand2_1 + PLACED ( 149960 65280 ) FS ;
    - sequencer/_201_ sky130_fd_sc_hd__inv_1 + PLACED ( 152260 87040 ) FS ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 1380 2720 ) N ;
    - FILLER_0_9 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 5060 2720 ) N ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 8740 2720 ) N ;
END COMPONENTS
END DESIGN

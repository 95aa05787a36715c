module escram_logic (clk,
    a,
    y);
 input clk;
 input a;
 output y;

 wire \controller/n1 ;
 wire \sequencer/n2 ;

 sky130_fd_sc_hd__nand2_1 \controller/_101_  (.A(a),
    .B(clk),
    .Y(\controller/n1 ));
 sky130_fd_sc_hd__nand2_1 \controller/state[0]$_DFF_PN0_  (.A(\controller/n1 ),
    .B(a),
    .Y(y));
 sky130_fd_sc_hd__inv_1 \sequencer/_201_  (.A(a),
    .Y(\sequencer/n2 ));
 sky130_fd_sc_hd__nand2_1 _031_ (.A(\sequencer/n2 ),
    .B(a),
    .Y(y));
endmodule

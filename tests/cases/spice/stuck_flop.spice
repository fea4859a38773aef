* a flip-flop whose Q never moves
.subckt icdot_dfxtp_1 CLK D VGND VNB VPB VPWR Q QN
rq Q VGND 1k
rqn QN VPWR 1k
rclk CLK VGND 1meg
rd D VGND 1meg
rs S VGND 1meg
.ends

// Two cells in the form of the kit's Verilog
`timescale 1ns/10ps
`celldefine
//   module name      : demo_inv
module demo_inv (Y, A);
	output Y;
	input A;
	not (Y, A);
	specify
		(A => Y) = (0.0,0.0);
		ifnone
			(posedge A => (Y : A)) = (0.0,0.0);
	endspecify
endmodule
`endcelldefine

`celldefine
module demo_dff (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;
	demo_udp (Q, notifier, delayed_CLK, delayed_D);
	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
`endcelldefine

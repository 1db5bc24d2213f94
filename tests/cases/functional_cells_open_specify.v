module demo_buf (X, A);
	output X;
	input A;
	buf (X, A);
	specify
		(A => X) = (0.0,0.0);
endmodule

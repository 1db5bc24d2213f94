module demo_buf (X, A);
	output X;
	input A;
	buf (X, A);
module demo_inv (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule

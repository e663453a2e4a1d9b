// A module for fathom_leak's tests written with a construct verilog_truth_table does not read.
module ODD_CELL (Y, A, B);
	output Y;
	input A, B;
	reg Y;
	always @(A or B) Y = A & B;
endmodule

// odax Verilog models.  Placeholder port list only: replaced by the model
// generated from the Liberty file (tcl/odax/verilog.tcl).
module odax_ha_1 (S, CO, A, B);
  output S, CO;
  input A, B;
  assign S = A ^ B;
  assign CO = A & B;
endmodule

module trsw_ctrl (
  input  logic mode
  output logic tx_on
);
endmodule

module trsw_ctrl (
  input  logic mode,
  input  logic rst_n,
  input  logic speed,
  input  logic boost_high,
  input  logic kick_high,
  output logic tx_on,
  output logic rx_on,
  output logic boost_charge_n,
  output logic kick_charge_n,
  output logic boost,
  output logic kick
);

  logic tx_delay1, tx_delay2, tx_delay3, tx_delay4, tx_late;
  logic rx_delay1, rx_delay2, rx_delay3, rx_delay4, rx_late;
  logic fire, window;

  // decode
  assign tx_on = rst_n & mode;
  assign rx_on = rst_n & ~mode;

  // change detect
  // Five kit delay cells on each side (1.5 to 2.7 ns over corners) set the change pulse, which must
  // keep the boost timer charging until it is full and sensed. They are instanced by name, because
  // synthesis reduces a delay written in RTL to a wire, and held dont_touch in the flow, because the
  // resizer removes buffers.
  (* keep *) sg13g2_dlygate4sd3_1 tx_delay_1 (.A(tx_on), .X(tx_delay1));
  (* keep *) sg13g2_dlygate4sd3_1 tx_delay_2 (.A(tx_delay1), .X(tx_delay2));
  (* keep *) sg13g2_dlygate4sd3_1 tx_delay_3 (.A(tx_delay2), .X(tx_delay3));
  (* keep *) sg13g2_dlygate4sd3_1 tx_delay_4 (.A(tx_delay3), .X(tx_delay4));
  (* keep *) sg13g2_dlygate4sd3_1 tx_delay_5 (.A(tx_delay4), .X(tx_late));
  (* keep *) sg13g2_dlygate4sd3_1 rx_delay_1 (.A(rx_on), .X(rx_delay1));
  (* keep *) sg13g2_dlygate4sd3_1 rx_delay_2 (.A(rx_delay1), .X(rx_delay2));
  (* keep *) sg13g2_dlygate4sd3_1 rx_delay_3 (.A(rx_delay2), .X(rx_delay3));
  (* keep *) sg13g2_dlygate4sd3_1 rx_delay_4 (.A(rx_delay3), .X(rx_delay4));
  (* keep *) sg13g2_dlygate4sd3_1 rx_delay_5 (.A(rx_delay4), .X(rx_late));

  assign fire = (tx_on ^ tx_late) | (rx_on ^ rx_late);

  // timer enables, both low active
  assign boost_charge_n = ~fire;
  assign window = fire | boost_high;
  assign kick_charge_n = ~window;

  // outputs
  assign boost = speed & window;
  assign kick = kick_high | window;

endmodule

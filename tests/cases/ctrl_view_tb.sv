`timescale 1ns / 10ps

// every input state of trsw_ctrl twice in counting order, 10 ns each, as tests/cases/ctrl_view.sp drives the view
module ctrl_view_tb;

  logic mode, rst_n, speed, boost_high, kick_high;
  logic tx_on, rx_on, boost_charge_n, kick_charge_n, boost, kick;
  realtime fell_at;

  trsw_ctrl dut (
    .mode(mode), .rst_n(rst_n), .speed(speed), .boost_high(boost_high), .kick_high(kick_high),
    .tx_on(tx_on), .rx_on(rx_on), .boost_charge_n(boost_charge_n), .kick_charge_n(kick_charge_n),
    .boost(boost), .kick(kick)
  );

  initial begin
    string sdf;
    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "ctrl_view_tb: no +sdf=FILE for the delay cells");
    $sdf_annotate(sdf, dut);
  end

  always @(negedge boost_charge_n) fell_at = $realtime;
  always @(posedge boost_charge_n) if ($realtime > 0) $display("pulse %0.3f %0.3f", fell_at, $realtime - fell_at);

  initial begin
    for (int state = 0; state < 64; state++) begin
      {rst_n, mode, speed, boost_high, kick_high} = state[4:0];
      #9.0;
      $display("state %0d %b%b%b%b%b%b", state, tx_on, rx_on, boost_charge_n, kick_charge_n, boost, kick);
      #1.0;
    end
    $finish;
  end

endmodule

`timescale 1ns / 10ps

module trsw_ctrl_tb;

  // Liberty delay of one delay cell (typical, 1.20 V 25 C, as OpenSTA gives it on the routed block),
  // and timer figures from the boost block bench, middle of their ranges
  localparam realtime DELAY_CELL = 0.39;
  localparam realtime CHAIN = 5 * DELAY_CELL;
  localparam realtime BOOST_FILL = 0.5;
  localparam realtime BOOST_WINDOW = 17.0;
  localparam realtime KICK_FILL = 5.0;
  localparam realtime KICK_HOLD = 2000.0;

  logic mode, rst_n, speed;
  logic boost_high = 1'b0;
  logic kick_high = 1'b0;
  logic tx_on, rx_on, boost_charge_n, kick_charge_n, boost, kick;

  trsw_ctrl dut (
    .mode(mode), .rst_n(rst_n), .speed(speed), .boost_high(boost_high), .kick_high(kick_high),
    .tx_on(tx_on), .rx_on(rx_on), .boost_charge_n(boost_charge_n), .kick_charge_n(kick_charge_n),
    .boost(boost), .kick(kick)
  );

  // The kit's cell models have no delay of their own, so the delay cells get theirs from an SDF file,
  // which the run names with +sdf=FILE. Every other cell switches at once.
  initial begin
    string sdf;
    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "trsw_ctrl_tb: no +sdf=FILE for the delay cells");
    $sdf_annotate(sdf, dut);
  end

  // analog timers
  // Each timer is sensed full a fill time after its charger is enabled and empty a fixed time after
  // the charger lets go. The capacitors power up empty.
  realtime boost_full_at = 0.0;
  realtime boost_empty_at = 0.0;
  realtime kick_full_at = 0.0;
  realtime kick_empty_at = 0.0;

  always @(negedge boost_charge_n) boost_full_at = $realtime + BOOST_FILL;
  always @(posedge boost_charge_n) boost_empty_at = $realtime + BOOST_WINDOW;
  always @(negedge kick_charge_n) kick_full_at = $realtime + KICK_FILL;
  always @(posedge kick_charge_n) kick_empty_at = $realtime + KICK_HOLD;

  initial begin
    #0.05;
    forever begin
      if (boost_charge_n === 1'b0 && $realtime >= boost_full_at) boost_high = 1'b1;
      if (boost_charge_n === 1'b1 && $realtime >= boost_empty_at) boost_high = 1'b0;
      if (kick_charge_n === 1'b0 && $realtime >= kick_full_at) kick_high = 1'b1;
      if (kick_charge_n === 1'b1 && $realtime >= kick_empty_at) kick_high = 1'b0;
      #0.1;
    end
  end

  // expected sequence
  // The change pulse lasts while the decoded state differs from itself CHAIN earlier. The window is
  // open during the pulse and BOOST_WINDOW after it, and kick stays up KICK_HOLD longer.
  logic expect_tx, expect_rx;
  logic expect_tx_late = 1'b0;
  logic expect_rx_late = 1'b0;
  logic expect_fire;
  realtime last_fire_end = -1.0e9;

  always_comb begin
    expect_tx = rst_n === 1'b1 && mode === 1'b1;
    expect_rx = rst_n === 1'b1 && mode === 1'b0;
  end

  always @(expect_tx) expect_tx_late <= #(CHAIN) expect_tx;
  always @(expect_rx) expect_rx_late <= #(CHAIN) expect_rx;
  assign expect_fire = expect_tx !== expect_tx_late || expect_rx !== expect_rx_late;
  always @(negedge expect_fire) if ($realtime > 0) last_fire_end = $realtime;

  function automatic logic [5:0] expected(realtime now);
    logic open, kicked;
    open = expect_fire || now < last_fire_end + BOOST_WINDOW;
    kicked = open || now < last_fire_end + BOOST_WINDOW + KICK_HOLD;
    return {expect_tx, expect_rx, !expect_fire, !open, speed === 1'b1 && open, kicked};
  endfunction

  // checks, every 1 ns half-way between edges
  int mismatches = 0;
  int reset_unknowns = 0;
  bit checking = 1'b0;

  function automatic string show(logic [5:0] value);
    return $sformatf("tx_on %b rx_on %b boost_charge_n %b kick_charge_n %b boost %b kick %b",
                     value[5], value[4], value[3], value[2], value[1], value[0]);
  endfunction

  initial begin
    #0.5;
    forever begin
      if (checking) begin
        logic [5:0] seen, wanted;
        seen = {tx_on, rx_on, boost_charge_n, kick_charge_n, boost, kick};
        wanted = expected($realtime);
        if (seen !== wanted) begin
          mismatches++;
          if (mismatches <= 20)
            $display("mismatch at %0.1f ns: %s, expected %s", $realtime, show(seen), show(wanted));
        end
      end
      #1.0;
    end
  end

  task automatic apply(realtime at, logic next_rst_n, logic next_mode, logic next_speed);
    #(at - $realtime);
    {rst_n, mode, speed} = {next_rst_n, next_mode, next_speed};
  endtask

  initial begin
    // reset test, with mode and speed unknown
    {rst_n, mode, speed} = {1'b0, 1'bx, 1'bx};
    #5.0;
    begin
      logic [5:0] seen;
      seen = {tx_on, rx_on, boost_charge_n, kick_charge_n, boost, kick};
      if ((^seen) === 1'bx) begin
        reset_unknowns++;
        $display("unknown output under reset: %s", show(seen));
      end else if (seen !== 6'b001100) begin
        mismatches++;
        $display("wrong output under reset: %s", show(seen));
      end
    end

    checking = 1'b1;

    // mode moves under reset
    apply(10, 0, 0, 0);
    apply(50, 0, 1, 0);

    // normal speed, isolation to tx and tx to rx
    apply(100, 1, 1, 0);
    apply(3000, 1, 0, 0);

    // speed raised outside a window, then rx to tx and tx to rx
    apply(6000, 1, 0, 1);
    apply(6500, 1, 1, 1);
    apply(9500, 1, 0, 1);

    // changes closer than a window: back to tx after 8 ns, then reset 12 ns later
    apply(9508, 1, 1, 1);
    apply(9520, 0, 1, 1);

    // speed dropped and raised inside a window
    apply(12500, 1, 1, 1);
    apply(12505, 1, 1, 0);
    apply(12510, 1, 1, 1);

    // speed dropped just after a window
    apply(15500, 1, 0, 1);
    apply(15530, 1, 0, 0);
    apply(15600, 1, 0, 1);

    // rx to isolation and back
    apply(18500, 0, 0, 1);
    apply(21500, 1, 0, 1);

    // a 1 ns mode pulse and a 2 ns reset pulse
    apply(24500, 1, 1, 1);
    apply(24501, 1, 0, 1);
    apply(27500, 0, 0, 1);
    apply(27502, 1, 0, 1);

    // a window opened at normal speed, speed raised inside it
    apply(30500, 1, 0, 0);
    apply(30600, 1, 1, 0);
    apply(30605, 1, 0, 0);
    apply(30610, 1, 0, 1);

    #3000.0;
    checking = 1'b0;
    $display("mismatches = %0d", mismatches);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (mismatches + reset_unknowns > 0)
      $fatal(1, "trsw_ctrl_tb: %0d failures", mismatches + reset_unknowns);
    $finish;
  end

endmodule

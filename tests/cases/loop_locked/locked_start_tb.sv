// Locked start of the loop's logic shim against a steady stand-in of both ring halves.
`timescale 1ps/1ps

module locked_start_tb;

  logic        clk_half = 1'b0, rst_n = 1'b1;
  logic        posclk_h = 1'b0, posclk_l = 1'b0, strobe_h = 1'b0, strobe_l = 1'b0;
  logic [2:0]  sar_f_h, sar_f_l;
  logic [7:0]  control, status_h, status_l;
  logic [27:0] target_h, target_l;
  int          failures = 0, loads = 0, acquires = 0, unlocked = 0, slips = 0;

  // H holds position 20 (three periods, phase 2), L position 27 (four periods, phase 3), D 3 in both.
  // A late phase takes one period less than the count, so L's count is five.
  loop_logic_cosim dut (
    .clocks ({clk_half, rst_n}),
    .core_h ({posclk_h, strobe_h, 3'b001, 1'b1, 5'd3, 1'b0, 1'b1, 8'b0000_0111, sar_f_h}),
    .core_l ({posclk_l, strobe_l, 3'b101, 1'b1, 5'd5, 1'b0, 1'b1, 8'b0000_0111, sar_f_l}),
    .control, .target_h, .status_h, .target_l, .status_l
  );

  // CLOCKS
  // +reset_ps moves the release of reset, as the bench deck does for each corner.
  int reset_ps = 500;

  initial begin
    void'($value$plusargs("reset_ps=%d", reset_ps));
    #10 rst_n = 1'b0;
    #(reset_ps - 10) rst_n = 1'b1;
  end
  initial begin
    #1330;
    forever begin
      clk_half = 1'b1;
      #5000 clk_half = 1'b0;
      #5000;
    end
  end

  initial begin
    #2300;
    forever begin
      posclk_l = 1'b1;
      #300 posclk_l = 1'b0;
      #700 strobe_l = 1'b1;
      #300 strobe_l = 1'b0;
      #1200 posclk_h = 1'b1;
      #300 posclk_h = 1'b0;
      #700 strobe_h = 1'b1;
      #300 strobe_h = 1'b0;
      #1200;
    end
  end

  // REPLICAS
  // Both replicas measure F = 4, against the F = 6 and 2 that the halves start with.
  assign sar_f_h = 3'd4;
  assign sar_f_l = 3'd4;

  // MONITOR
  always @(posedge control[5]) if ($time < 85_000) loads++;   // the second refresh comes 80 ns later
  always @(posedge control[6]) acquires++;
  always @(posedge status_h[2] or posedge status_l[2]) slips++;
  always @(negedge clk_half)
    if ($time > 16_000 && (!control[0] || control[3])) unlocked++;

  initial begin
    #100_000;
    if (loads != 1)       begin failures++; $display("FAIL: %0d loads, expected 1", loads); end
    if (acquires != 0)    begin failures++; $display("FAIL: %0d acquires", acquires); end
    if (unlocked != 0)    begin failures++; $display("FAIL: lock low or bypass high on %0d edges", unlocked); end
    if (slips != 0)       begin failures++; $display("FAIL: %0d slips", slips); end
    if (target_h[2:0] != 3'd4 || target_l[2:0] != 3'd4)
      begin failures++; $display("FAIL: F after the refresh %0d and %0d, expected 4", target_h[2:0], target_l[2:0]); end
    if (target_h[5:3] != 3'd3 || target_l[5:3] != 3'd3)
      begin failures++; $display("FAIL: D after the refresh %0d and %0d, expected 3", target_h[5:3], target_l[5:3]); end
    if (dut.half_h.held_position != {5'd3, 3'd2} || dut.half_l.held_position != {5'd4, 3'd3})
      begin failures++; $display("FAIL: held positions %0d and %0d", dut.half_h.held_position, dut.half_l.held_position); end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

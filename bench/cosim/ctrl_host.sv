// Scripted register host for the ngspice benches: timed writes to the CTRL register port.
`timescale 1ps/1ps

module ctrl_host #(
  // Each write is {clk_half cycle[15:0], address[3:0], data[15:0]}; cycle 0 leaves the slot empty.
  // CTRL takes edge 3 only with its start-up hold-off preset, as in the loop bench. From power-up
  // the first edge it takes is 51, which the CTRL deck's wrapper passes as FIRST_WRITE.
  parameter int unsigned FIRST_WRITE = 3,                                   // first clk_half edge that CTRL takes
  parameter logic [35:0] WRITE0      = {16'(FIRST_WRITE), 20'h0_0007},       // en, mode track
  parameter logic [35:0] WRITE1      = {16'(FIRST_WRITE + 37), 20'h0_0000},  // disable
  parameter logic [35:0] WRITE2 = 36'h0,
  parameter logic [35:0] WRITE3 = 36'h0,
  parameter logic [35:0] WRITE4 = 36'h0,
  parameter logic [35:0] WRITE5 = 36'h0,
  parameter logic [35:0] WRITE6 = 36'h0,
  parameter logic [35:0] WRITE7 = 36'h0
) (
  input  logic        clk_half,
  input  logic        rst_n,
  output logic        reg_en,
  output logic        reg_we,
  output logic [1:0]  reg_addr,
  output logic [15:0] reg_wdata,
  input  logic [15:0] reg_rdata
);

  localparam int SLOTS = 8;

  logic [35:0] script [SLOTS];
  logic [15:0] cycle;
  logic [15:0] status_seen;
  logic        status_valid;

  // SCRIPT
  // Under Icarus, plusargs +write0=CCCCADDDD (hex) replace the parameters. The Verilator library that
  // vlnggen builds gets no arguments and hangs in $value$plusargs, so it keeps the parameters.
  initial begin
    script[0] = WRITE0;
    script[1] = WRITE1;
    script[2] = WRITE2;
    script[3] = WRITE3;
    script[4] = WRITE4;
    script[5] = WRITE5;
    script[6] = WRITE6;
    script[7] = WRITE7;
`ifndef VERILATOR
    for (int slot = 0; slot < SLOTS; slot++) begin
      logic [35:0] word;
      if ($value$plusargs($sformatf("write%0d=%%h", slot), word)) script[slot] = word;
    end
`endif
    for (int slot = 0; slot < SLOTS; slot++)
      if (script[slot][35:20] != 16'd0 && script[slot][35:20] < 16'(FIRST_WRITE))
        $display("ctrl_host: write %0d on cycle %0d comes before cycle %0d and CTRL ignores it",
                 slot, script[slot][35:20], FIRST_WRITE);
  end

  // CYCLE COUNT
  always_ff @(posedge clk_half or negedge rst_n)
    if (!rst_n) cycle <= 16'd0;
    else if (cycle != 16'hffff) cycle <= cycle + 16'd1;

  // PORT DRIVE
  // The port changes on the falling edge, half a clk_half cycle ahead of the rising edge that takes it.
  // A slot's write lands on the rising edge that brings the cycle count to its cycle field.
  always_ff @(negedge clk_half or negedge rst_n)
    if (!rst_n) begin
      reg_en    <= 1'b0;
      reg_we    <= 1'b0;
      reg_addr  <= 2'd0;
      reg_wdata <= 16'd0;
    end else begin
      reg_en    <= 1'b1;
      reg_we    <= 1'b0;
      reg_addr  <= 2'd1;
      reg_wdata <= 16'd0;
      for (int slot = 0; slot < SLOTS; slot++)
        if (script[slot][35:20] != 16'd0 && script[slot][35:20] == cycle + 16'd1) begin
          reg_we    <= 1'b1;
          reg_addr  <= script[slot][17:16];
          reg_wdata <= script[slot][15:0];
        end
    end

  // STATUS TRACE
  // STATUS is read whenever no write is due, and each new value is printed for the bench log.
  always @(posedge clk_half or negedge rst_n)
    if (!rst_n) begin
      status_seen  <= 16'd0;
      status_valid <= 1'b0;
    end else if (reg_en && reg_we) begin
      $display("ctrl_host: cycle %0d write %0d data 0x%04h at %0t ps", cycle + 16'd1, reg_addr, reg_wdata, $time);
    end else if (reg_en && reg_addr == 2'd1) begin
      status_valid <= 1'b1;
      if (!status_valid || reg_rdata != status_seen)
        $display("ctrl_host: cycle %0d status 0x%04h at %0t ps", cycle + 16'd1, reg_rdata, $time);
      status_seen <= reg_rdata;
    end

endmodule

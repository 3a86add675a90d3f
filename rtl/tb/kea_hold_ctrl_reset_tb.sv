// Power-up reset test of kea_hold_ctrl with unknown inputs.
`timescale 1ns/100fs
module kea_hold_ctrl_reset_tb;

  localparam real PERIOD = 100.0;          // ns
  localparam int  CYCLES = 40;             // after the release of reset, READY rises within them

  logic clk;
  logic rst_n;
  logic test_track;
  logic trk;
  logic ready;

  kea_hold_ctrl dut (.clk, .rst_n, .test_track, .trk, .ready);

  // UNKNOWN OUTPUT LOG
  bit trk_unknown = 1'b0;
  bit ready_unknown = 1'b0;
  bit ready_seen = 1'b0;
  bit watching = 1'b0;
  int samples = 0;

  task automatic sample_outputs;
    samples++;
    if ($isunknown(trk)) trk_unknown = 1'b1;
    if ($isunknown(ready)) ready_unknown = 1'b1;
    if (ready === 1'b1) ready_seen = 1'b1;
  endtask

  always @(clk) if (watching) #1.0 sample_outputs;

  // POWER-UP
  // Every input starts unknown. The clock starts while reset is asserted and TEST_TRACK is still
  // unknown, and the outputs are sampled after every clock edge from the assertion of reset on.
  initial begin
    #13.0 rst_n = 1'b0;
    watching = 1'b1;
    #1.0 sample_outputs;
    #36.0 clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  initial begin
    #573.0 test_track = 1'b0;
    #68.7 rst_n = 1'b1;
    repeat (CYCLES) @(posedge clk);
    #(PERIOD / 2.0);

    if (!ready_seen) $display("READY never rose after reset");
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", trk_unknown + ready_unknown);
    if (!ready_seen || samples < 2 * CYCLES) $fatal(1, "kea_hold_ctrl_reset_tb did not reach its end");
    if (trk_unknown || ready_unknown) $fatal(1, "kea_hold_ctrl_reset_tb: unknown outputs after reset");
    $finish;
  end

endmodule

// Forced track and start-up ready control for kea_hold.
module kea_hold_ctrl #(
  // The startup bench reads at worst 0.495 us (ff_hot) over the sign-off corners and 0.595 us over
  // the crossed corners, from the supply reaching its value to the output common mode staying
  // within 10 mV of VCM. That is 5 and 6 periods of CLK; READY waits 16, at least 2.7 times as long.
  parameter int READY_CYCLES = 16
) (
  input  logic clk,
  input  logic rst_n,
  input  logic test_track,
  output logic trk,
  output logic ready
);

  localparam int COUNT_WIDTH = $clog2(READY_CYCLES + 1);

  logic [1:0]             reset_sync;
  logic                   reset_n;
  logic [1:0]             track_sync;
  logic                   forced;
  logic [COUNT_WIDTH-1:0] count;         // hold phases sampled with TRK low
  logic                   done;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TEST_TRACK SYNCHRONISER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) track_sync <= '0;
    else          track_sync <= {track_sync[0], test_track};

  assign forced = track_sync[1];

  // READY COUNT
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)   count <= '0;
    else if (trk)   count <= '0;
    else if (!done) count <= count + 1'b1;

  assign done = count == COUNT_WIDTH'(READY_CYCLES);

  // OUTPUTS
  // Both move on the falling edge, so TRK never changes in a hold phase and has settled a half
  // period before clkgen holds it at the rising edge.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      trk   <= 1'b0;
      ready <= 1'b0;
    end else begin
      trk   <= forced;
      ready <= done && !forced;
    end

endmodule

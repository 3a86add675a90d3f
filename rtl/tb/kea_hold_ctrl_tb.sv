// Self-checking testbench of kea_hold_ctrl in front of the real-number track-and-hold model.
`timescale 1ns/100fs
module kea_hold_ctrl_tb;

  localparam int  READY_CYCLES = 16;       // designed count, kept apart from the RTL's own default
  localparam real PERIOD = 100.0;          // ns
  localparam real FIN = 4.921875e6;        // Hz
  localparam real AMPLITUDE = 0.3;         // V per side, 1.2 Vpp differential
  localparam real VCM = 0.9;               // V
  localparam real HOLD_ERROR = 0.01 * 2.0 * AMPLITUDE;   // V, 1 % of the peak differential input
  localparam real TRACK_ERROR = 1e-3;      // V
  localparam real CM_TOLERANCE = 10e-3;    // V
  localparam real LATENCY_MIN = 150.0;     // ns, TEST_TRACK to TRK
  localparam real LATENCY_MAX = 250.0;     // ns
  localparam real SETTLED = 40.0;          // ns after the rising edge, where settling is judged
  localparam real STEP = 0.0005;           // ns, lets every same-time update settle before a check
  localparam real TIME_LIMIT = 200000.0;   // ns

  logic clk = 1'b0;
  logic rst_n = 1'b1;                     // falls at once, so that both simulators see the edge
  logic test_track;
  logic trk;
  logic ready;
  real  inp = VCM;
  real  inn = VCM;
  real  outp;
  real  outn;

  kea_hold_ctrl dut (.clk, .rst_n, .test_track, .trk, .ready);

  kea_hold_model track_hold (.clk, .trk, .inp, .inn, .outp, .outn);

  // STIMULUS SOURCES
  always #(PERIOD / 2.0) clk = ~clk;

  // Input steps sit half a nanosecond off the clock grid, so the model and the checks see one value.
  initial begin
    #0.5;
    forever begin
      inp = VCM + AMPLITUDE * $sin(6.283185307179586 * FIN * $realtime * 1e-9);
      inn = 2.0 * VCM - inp;
      #1.0;
    end
  end

  // FAILURE LOG
  int failures = 0;
  int hold_checks = 0;
  int track_checks = 0;
  int ready_rises = 0;
  bit checking = 1'b0;                     // set once reset has been asserted

  task automatic fail(input string what);
    failures++;
    if (failures <= 25) $display("FAIL at %t: %s", $realtime, what);
  endtask

  // REFERENCE MODEL
  // TRK after a falling edge must equal TEST_TRACK as the rising edge one and a half periods earlier
  // saw it. A change of TEST_TRACK at the very time of that edge allows either value.
  int       edges_out_of_reset = 0;        // rising edges with RST_N high
  int       count_model = 0;               // hold phases sampled with TRK low
  bit [1:0] allowed_now = 2'b01;           // bit v set when TRK may become v
  bit [1:0] allowed_previous = 2'b01;
  logic     track_before = 1'bx;
  logic     track_last = 1'bx;
  realtime  track_change_time = -1.0;
  realtime  rise_time;

  always @(test_track) begin
    track_before = track_last;
    track_last = test_track;
    track_change_time = $realtime;
  end

  always @(negedge rst_n) begin
    edges_out_of_reset = 0;
    count_model = 0;
    allowed_now = 2'b01;
    allowed_previous = 2'b01;
    checking = 1'b1;
    #STEP;
    if (trk !== 1'b0 || ready !== 1'b0) fail("reset did not clear TRK and READY at once");
  end

  always @(posedge clk) begin
    rise_time = $realtime;
    #STEP;
    if (rst_n === 1'b1) begin
      edges_out_of_reset++;
      allowed_previous = allowed_now;
      if (edges_out_of_reset >= 3) begin
        if (trk === 1'b1) count_model = 0;
        else if (count_model < READY_CYCLES) count_model++;
        if (track_change_time == rise_time && (track_before === 1'b0 || track_before === 1'b1))
          allowed_now = (2'b01 << track_before) | (2'b01 << test_track);
        else if (test_track === 1'b0 || test_track === 1'b1)
          allowed_now = 2'b01 << test_track;
        else
          allowed_now = 2'b11;
      end else begin
        allowed_now = 2'b01;
      end
    end else begin
      edges_out_of_reset = 0;
      count_model = 0;
      allowed_now = 2'b01;
      allowed_previous = 2'b01;
    end
  end

  always @(negedge clk) begin
    #STEP;
    if (checking) begin
      if ($isunknown(trk) || $isunknown(ready)) begin
        fail("TRK or READY unknown");
      end else begin
        if (!allowed_previous[trk])
          fail($sformatf("TRK is %0b, TEST_TRACK at the sampling edge asks for the other value", trk));
        if (ready !== (count_model == READY_CYCLES && !trk))
          fail($sformatf("READY is %0b after %0d counted hold phases", ready, count_model));
      end
    end
  end

  // TRK AND READY MOVE ONLY AT A FALLING EDGE
  realtime fall_time = -1.0;

  always @(negedge clk) fall_time = $realtime;

  always @(trk or ready) begin
    if (rst_n === 1'b1 && checking && (clk !== 1'b0 || fall_time != $realtime))
      fail("TRK or READY moved away from a falling edge of CLK");
  end

  always @(posedge ready) if (checking && rst_n === 1'b1) ready_rises++;

  // HELD AND TRACKED OUTPUTS
  real sample;
  bit  sampled;

  task automatic check_hold;
    real difference;
    real common;
    difference = outp - outn;
    common = (outp + outn) / 2.0;
    hold_checks++;
    if (difference != difference || common != common)
      fail("model output is not a number");
    else if (difference - sample > HOLD_ERROR || sample - difference > HOLD_ERROR)
      fail($sformatf("held output %f V against a sample of %f V", difference, sample));
    else if (common - VCM > CM_TOLERANCE || VCM - common > CM_TOLERANCE)
      fail($sformatf("held output common mode %f V", common));
  endtask

  task automatic check_track;
    real difference;
    real common;
    difference = outp - outn;
    common = (outp + outn) / 2.0;
    track_checks++;
    if (difference != difference || common != common)
      fail("model output is not a number");
    else if (difference > TRACK_ERROR || -difference > TRACK_ERROR)
      fail($sformatf("tracking output %f V differential", difference));
    else if (common - VCM > CM_TOLERANCE || VCM - common > CM_TOLERANCE)
      fail($sformatf("tracking output common mode %f V", common));
  endtask

  always @(posedge clk) begin
    sample = inp - inn;
    sampled = trk === 1'b0;
    #SETTLED;
    if (ready === 1'b1 && sampled) check_hold;
    #(PERIOD / 2.0 - SETTLED - 1.0);
    if (ready === 1'b1 && sampled) check_hold;
  end

  always @(negedge clk) begin
    #(PERIOD / 4.0);
    if (ready === 1'b1) check_track;
  end

  // SCENARIO HELPERS
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  // Waits for READY and checks that it came back at all
  task automatic wait_ready(input string after);
    int cycles;
    cycles = 0;
    while (ready !== 1'b1 && cycles < READY_CYCLES + 8) begin
      @(posedge clk);
      cycles++;
    end
    #STEP;
    if (ready !== 1'b1) fail($sformatf("READY did not return after %s", after));
  endtask

  // TEST_TRACK pulse of the given width, with TRK checked at both ends of the latency window
  task automatic track_pulse(input real width);
    test_track = 1'b1;
    fork
      begin
        #(LATENCY_MIN - STEP);
        if (trk !== 1'b0) fail("TRK rose before the synchroniser latency");
        #(LATENCY_MAX - LATENCY_MIN + 2.0 * STEP);
        if (width > LATENCY_MAX && trk !== 1'b1) fail("TRK not high within the synchroniser latency");
      end
      begin
        #width;
        test_track = 1'b0;
      end
    join
    if (width > LATENCY_MAX) begin
      #(LATENCY_MIN - STEP);
      if (trk !== 1'b1) fail("TRK fell before the synchroniser latency");
      #(LATENCY_MAX - LATENCY_MIN + 2.0 * STEP);
      if (trk !== 1'b0) fail("TRK did not follow TEST_TRACK down");
    end
  endtask

  task automatic expect_still_ready(input string after);
    #STEP;
    if (ready !== 1'b1) fail($sformatf("READY dropped after %s", after));
  endtask

  // SCENARIOS
  initial begin
    $timeformat(-9, 4, " ns", 12);

    // power-up with TEST_TRACK unknown
    #3.0 rst_n = 1'b0;
    #17.0 test_track = 1'b0;
    wait_cycles(3);
    #37.3 rst_n = 1'b1;
    wait_ready("reset");
    wait_cycles(40);

    // long pulse at an odd time
    @(negedge clk) #31.7;
    track_pulse(1234.5);
    wait_ready("a long forced track");
    wait_cycles(20);

    // edges exactly at rising edges
    @(posedge clk);
    track_pulse(5.0 * PERIOD);
    wait_ready("a pulse aligned with rising edges");
    wait_cycles(10);

    // edges one picosecond either side of rising edges
    @(negedge clk) #(PERIOD / 2.0 - 0.001);
    track_pulse(3.0 * PERIOD + 0.002);
    wait_ready("a pulse one picosecond around rising edges");
    wait_cycles(10);

    // edges at falling edges
    @(negedge clk);
    track_pulse(4.0 * PERIOD - 0.001);
    wait_ready("a pulse aligned with falling edges");
    wait_cycles(10);

    // a second pulse while READY is still counting restarts the count
    @(negedge clk) #12.9;
    track_pulse(700.0);
    wait_cycles(8);
    #23.0;
    track_pulse(450.0);
    wait_ready("a pulse during the count");
    wait_cycles(10);

    // pulse of just over one period, caught by one or two rising edges
    @(posedge clk) #3.3;
    track_pulse(PERIOD + 10.0);
    wait_ready("a short pulse");
    wait_cycles(10);

    // glitch between rising edges, never sampled
    @(posedge clk) #20.0;
    test_track = 1'b1;
    #30.0 test_track = 1'b0;
    wait_cycles(6);
    expect_still_ready("a glitch between rising edges");
    wait_cycles(6);

    // reset asserted during forced track, in a hold phase
    @(negedge clk) #7.0;
    test_track = 1'b1;
    wait_cycles(4);
    #21.1 rst_n = 1'b0;
    #(2.0 * PERIOD) test_track = 1'b0;
    #64.9 rst_n = 1'b1;
    wait_ready("a reset during forced track");
    wait_cycles(10);

    // TEST_TRACK held through the release of reset
    @(negedge clk) #5.0;
    rst_n = 1'b0;
    #40.0 test_track = 1'b1;
    wait_cycles(2);
    #11.0 rst_n = 1'b1;
    wait_cycles(6);
    #STEP;
    if (trk !== 1'b1) fail("TRK not high with TEST_TRACK held through reset");
    #13.0 test_track = 1'b0;
    wait_ready("TEST_TRACK held through reset");
    wait_cycles(20);

    // every kind of check must have run
    if (hold_checks < 200) fail($sformatf("only %0d held outputs checked", hold_checks));
    if (track_checks < 100) fail($sformatf("only %0d tracking outputs checked", track_checks));
    if (ready_rises != 9) fail($sformatf("READY rose %0d times, 9 expected", ready_rises));

    $display("hold_checks = %0d", hold_checks);
    $display("track_checks = %0d", track_checks);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "kea_hold_ctrl_tb: %0d failed checks", failures);
    $finish;
  end

  initial begin
    #TIME_LIMIT;
    $fatal(1, "kea_hold_ctrl_tb did not reach its end");
  end

endmodule

// Coherent record of held samples from the real-number model, as the tran bench takes it.
`timescale 1ns / 1ps

module kea_hold_model_tb;

  real fin = 4.921875e6;
  real amplitude = 0.3;       // per side, V
  real vcm = 0.9;
  real read_after = 45.0;     // ns after the CLK rising edge
  int  points = 128;
  int  skip = 4;

  logic clk = 1'b0;
  logic trk = 1'b0;
  real  inp, inn, outp, outn;

  kea_hold_model dut (.clk, .trk, .inp, .inn, .outp, .outn);

  initial begin
    void'($value$plusargs("fin=%f", fin));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("read_after=%f", read_after));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("skip=%d", skip));
  end

  // CLOCK, HIGH MEANS HOLD
  always begin
    #50 clk = 1'b1;
    #50 clk = 1'b0;
  end

  // INPUT
  // Updated half-way between the 0.1 ns grid points, so that no edge races an input change.
  function automatic real source(real at_ns);
    return amplitude * $sin(2.0 * 3.141592653589793 * fin * at_ns * 1e-9);
  endfunction

  initial begin
    inp = vcm;
    inn = vcm;
    #0.05;
    forever begin
      inp = vcm + source($realtime);
      inn = vcm - source($realtime);
      #0.1;
    end
  end

  // RECORD
  initial begin
    real sampled;
    for (int cycle = 0; cycle < skip + points; cycle++) begin
      @(posedge clk);
      sampled = 2.0 * source($realtime);
      #(read_after + 0.05);
      if (cycle >= skip) begin
        $display("input_%0d = %.15e", cycle - skip, sampled);
        $display("held_%0d = %.15e", cycle - skip, outp - outn);
      end
    end
    $display("record_points = %0d", points);
    $finish;
  end

endmodule

// Real-number model of the kea-hold track-and-hold, one function for each mechanism.
`timescale 1ns / 1ps

module kea_hold_model (
  input  logic clk,  // high = hold
  input  logic trk,  // forces track
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn
);

  // PARAMETERS
  // Every value is an ideal device until a plusarg of the parameter file sets it.
  real vcm = 0.9;             // output common mode, V
  real sample_cap = 1e-12;    // Cs, F
  real r0 = 0.0;              // switch on-resistance at the quiescent point, ohm
  real r_series = 0.0;        // part of r0 that does not follow the gate, ohm
  real vq = 1.0;              // quiescent gate overdrive of the switch, V
  real cgg = 0.0;             // gate capacitance that shares the boost charge at turn-on, F
  real cgg_track = 0.0;       // the same while the input moves in track, F
  real cboost = 1e-12;        // F
  real drive_curvature = 0.0; // x^2 term of Vgs against the input at turn-on, 1/V
  real v1 = 0.0;              // Vth = V0 + v1 x + v2 x^2, p-well on the source
  real v2 = 0.0;              // 1/V
  real gain0 = 1e12;          // amplifier gain at zero output
  real compression = 0.0;     // A = gain0 / (1 + compression v^2), v differential output, 1/V^2
  real beta = 1.0;            // feedback factor in hold
  real f_unity = 1e15;        // amplifier unity-gain frequency, Hz
  real slew = 1e15;           // differential output slew rate, V/s
  real settle_start = 0.0;    // CLK rising edge to PH2, ns
  real offset = 0.0;          // differential output offset, V
  real noise_track = 0.0;     // kT/(beta Cs), rms differential, V
  real noise_hold = 0.0;      // hold amplifier noise, rms differential, V
  int  noise_on = 0;
  int  seed = 1;

  real share, share_track;
  int unsigned state;

  initial begin
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("sample_cap=%f", sample_cap));
    void'($value$plusargs("r0=%f", r0));
    void'($value$plusargs("r_series=%f", r_series));
    void'($value$plusargs("vq=%f", vq));
    void'($value$plusargs("cgg=%f", cgg));
    void'($value$plusargs("cgg_track=%f", cgg_track));
    void'($value$plusargs("cboost=%f", cboost));
    void'($value$plusargs("drive_curvature=%f", drive_curvature));
    void'($value$plusargs("v1=%f", v1));
    void'($value$plusargs("v2=%f", v2));
    void'($value$plusargs("gain0=%f", gain0));
    void'($value$plusargs("compression=%f", compression));
    void'($value$plusargs("beta=%f", beta));
    void'($value$plusargs("f_unity=%f", f_unity));
    void'($value$plusargs("slew=%f", slew));
    void'($value$plusargs("settle_start=%f", settle_start));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("noise_track=%f", noise_track));
    void'($value$plusargs("noise_hold=%f", noise_hold));
    void'($value$plusargs("noise_on=%d", noise_on));
    void'($value$plusargs("seed=%d", seed));

    share = cgg / (cboost + cgg);
    share_track = cgg_track / (cboost + cgg_track);

    state = (seed == 0) ? 32'h1 : seed;
    outp = vcm;
    outn = vcm;
  end

  // SWITCH IN TRACK
  // The gate takes its charge at the start of track, when the input stands at x_start, so Vgs
  // follows Eq. 7 with its curvature there, and the boost capacitor shares it again as the input
  // moves on to x. Ron = Rs + 1/(K (Vgs - Vth)) with Vth of Eq. 5: the channel's part of the paper,
  // and a series part Rs that does not follow the gate (source and drain, velocity saturation and
  // mobility degradation). For a slow input its expansion is Eq. 8, and the HD3 of Eq. 14 follows,
  // scaled by the channel's share of Ron.
  function automatic real overdrive(real x_start, real x);
    return vq - share * x_start + drive_curvature * x_start * x_start
         - share_track * (x - x_start) - v1 * x - v2 * x * x;
  endfunction

  function automatic real switch_resistance(real x_start, real x);
    return r_series + (r0 - r_series) * vq / overdrive(x_start, x);
  endfunction

  // Eq. 10: the capacitor lags the input by Ron Cs dvin/dt.
  function automatic real switch_sample(real vin, real vin_start, real slope);
    return vin - switch_resistance(vin_start - vcm, vin - vcm) * sample_cap * slope;
  endfunction

  // AMPLIFIER DC TRANSFER
  function automatic real amplifier_gain(real out);
    return gain0 / (1.0 + compression * out * out);
  endfunction

  // Flip-around hold: out (1 + 1/(A(out) beta)) = sample, solved by iteration.
  function automatic real held_value(real sample);
    real out;
    out = sample;
    repeat (6) out = sample / (1.0 + 1.0 / (amplifier_gain(out) * beta));
    return out;
  endfunction

  // SETTLING
  // First-order loop at beta f_unity, slew-limited while the error exceeds slew * tau.
  function automatic real settled(real target, real t);
    real tau, linear_span, size, direction, slewing;
    if (t <= 0.0) return 0.0;
    tau = 1.0 / (2.0 * 3.141592653589793 * beta * f_unity);
    linear_span = slew * tau;
    size = (target < 0.0) ? -target : target;
    direction = (target < 0.0) ? -1.0 : 1.0;
    if (size <= linear_span) return target * (1.0 - $exp(-t / tau));
    slewing = (size - linear_span) / slew;
    if (t < slewing) return direction * slew * t;
    return target - direction * linear_span * $exp(-(t - slewing) / tau);
  endfunction

  // NOISE
  // xorshift32 and Box-Muller, so that both simulators draw the same sequence.

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.141592653589793 * second);
  endfunction

  // INPUT SLOPE
  // The latest input and the one at the previous distinct time step give the slope at sampling.
  real time_now = 0.0, time_before = -1.0;
  real inp_now = 0.0, inn_now = 0.0, inp_before = 0.0, inn_before = 0.0;

  always @(inp or inn) begin
    if ($realtime != time_now) begin
      time_before = time_now;
      inp_before = inp_now;
      inn_before = inn_now;
      time_now = $realtime;
    end
    inp_now = inp;
    inn_now = inn;
  end

  // SAMPLE AND HOLD
  real inp_start = 0.0, inn_start = 0.0;
  real target = 0.0;
  real hold_start = 0.0;
  logic holding = 1'b0;

  always @(posedge clk) begin
    real span, sample;
    if (!trk) begin
      span = (time_now - time_before) * 1e-9;
      sample = switch_sample(inp, inp_start, (inp_now - inp_before) / span)
             - switch_sample(inn, inn_start, (inn_now - inn_before) / span);
      if (noise_on != 0) sample += noise_track * gaussian();
      target = held_value(sample) + offset;
      if (noise_on != 0) target += noise_hold * gaussian();
      hold_start = $realtime + settle_start;
      holding = 1'b1;
    end
  end

  always @(negedge clk or posedge trk) begin
    holding = 1'b0;
    inp_start = inp;
    inn_start = inn;
  end

  // OUTPUTS
  // Track resets the outputs to the common mode, as the shorting switch does.
  real difference;

  always begin
    #0.1;
    difference = holding ? settled(target, ($realtime - hold_start) * 1e-9) : 0.0;
    outp = vcm + difference / 2.0;
    outn = vcm - difference / 2.0;
  end

endmodule

// Lynqor model: a long PRBS7 eye with seeded input noise.
//
// Two copies of the model see the same photocurrent: one with its input noise (seed SEED), one
// without. The photocurrent is benches/prbs7.py's pattern (x^7 + x^6 + 1, all-ones seed): bit k is
// bit k mod 127 of the period and spans k BIT_PS <= t < (k + 1) BIT_PS; a 1 is I_ONE and a 0 is
// 0 A, with linear edges of EDGE_PS from the bit boundary (as benches/prbs7.inc). BITS bits run.
// OUT of both copies is written to FILE every SAMPLE_PS from t = 0, after the header line
//   # lynqor model eye: bit_ps=.. bits=.. step_ps=.. seed=.. corner=..
// as "time_s v_noisy v_clean"; scripts/model_eye.py measures it. The drive changes and the
// samples are taken half a step after the model's steps, so the three never race.

`timescale 1ps / 1fs

module lynqor_eye #(
    parameter PARAMS = "model/params/tt.txt",
    parameter FILE = "eye.txt",
    parameter CORNER = "tt",
    parameter integer SEED = 1,
    parameter integer BITS = 10160,        // 80 periods: 10,033 judged bits after a 200 ns skip
    parameter real BIT_PS = 2000.0,        // 500 Mb/s
    parameter real EDGE_PS = 100.0,
    parameter real I_ONE = 100e-6,
    parameter real STEP_PS = 5.0,
    parameter integer STEPS_PER_SAMPLE = 4 // samples every 20 ps
);

  real vdd = 1.8;
  real i_pd = 0.0;
  real v_noisy, v_clean;
  bit pattern[0:126];

  lynqor #(.PARAMS(PARAMS), .STEP_PS(STEP_PS), .SEED(SEED), .NOISE(1'b1)) noisy (
      .vdd(vdd), .i_pd(i_pd), .v_out(v_noisy)
  );
  lynqor #(.PARAMS(PARAMS), .STEP_PS(STEP_PS), .NOISE(1'b0)) clean (
      .vdd(vdd), .i_pd(i_pd), .v_out(v_clean)
  );

  // photocurrent at t (ps): the level of the bit it lies in, ramped from the previous bit's level
  function automatic real photocurrent(input real t);
    integer k;
    real level, previous, t_in;
    k = $rtoi(t / BIT_PS);
    t_in = t - k * BIT_PS;
    level = pattern[k % 127] ? I_ONE : 0.0;
    previous = (k == 0) ? 0.0 : (pattern[(k - 1) % 127] ? I_ONE : 0.0);
    if (t_in >= EDGE_PS) return level;
    return previous + (level - previous) * t_in / EDGE_PS;
  endfunction

  initial begin
    integer fd, steps;
    for (int k = 0; k < 7; k++) pattern[k] = 1'b1;
    for (int k = 7; k < 127; k++) pattern[k] = pattern[k - 7] ^ pattern[k - 6];
    fd = $fopen(FILE, "w");
    if (fd == 0) $fatal(1, "lynqor_eye: cannot write '%s'", FILE);
    $fdisplay(fd, "# lynqor model eye: bit_ps=%0d bits=%0d step_ps=%0g seed=%0d corner=%0s",
              $rtoi(BIT_PS), BITS, STEP_PS * STEPS_PER_SAMPLE, SEED, CORNER);
    steps = $rtoi(BITS * BIT_PS / STEP_PS);
    #(STEP_PS / 2.0);
    for (int n = 0; n < steps; n++) begin
      // the model steps at n STEP_PS; it reads the drive set here, half a step previous
      i_pd = photocurrent((n + 1) * STEP_PS);
      if (n % STEPS_PER_SAMPLE == 0)
        $fdisplay(fd, "%.12e %.9e %.9e", n * STEP_PS * 1e-12, v_noisy, v_clean);
      #(STEP_PS);
    end
    $fclose(fd);
    $finish;
  end

endmodule

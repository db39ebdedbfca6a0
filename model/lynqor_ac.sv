// Lynqor model: frequency response from the model's own time-domain response.
//
// A sine of AMP about the operating photocurrent drives IN through the photodiode (C_PD, R_SH,
// R_S as the model's parameters). At each frequency the sine's amplitude rises over RAMP_NS
// (raised cosine), runs SETTLE_NS in all, and OUT and Z are then correlated with the sine and
// its cosine over the whole number of cycles nearest to at least MEASURE_NS:
//   |H(f)| = 2 sqrt(S^2 + C^2) / (N AMP), S and C the sums over the N samples of the output's
//   change from its operating level times sin and cos of the drive's phase.
// The bandwidth is the first frequency above F_REF where |H| at OUT falls to |H(F_REF)| / sqrt 2:
// a grid of steps of GRID from F_START brackets it, and BISECTIONS halvings in log frequency
// close it. Printed: ref_ohm (|H(F_REF)| at OUT), gain_z_ohm (|H(F_REF)| at Z), bw_mhz.
// The drive changes half a step after the model samples it, so the two never race.

`timescale 1ps / 1fs

module lynqor_ac #(
    parameter PARAMS = "model/params/tt.txt",    // untyped: Icarus passes no string parameter down
    parameter real STEP_PS = 5.0,
    parameter real C_PD = 200e-15,
    parameter real R_SH = 1e6,
    parameter real R_S = 20.0,
    parameter real AMP = 1e-6,
    parameter real F_REF = 10e6,
    parameter real F_START = 50e6,
    parameter real F_STOP = 5e9,
    parameter real GRID = 1.15,
    parameter integer BISECTIONS = 10,
    parameter real RAMP_NS = 50.0,
    parameter real SETTLE_NS = 400.0,
    parameter real MEASURE_NS = 20.0
);

  localparam real PI = 3.14159265358979323846;

  real vdd = 1.8;
  real i_pd;
  real v_out;

  lynqor #(
      .PARAMS(PARAMS), .STEP_PS(STEP_PS), .C_PD(C_PD), .R_SH(R_SH), .R_S(R_S), .NOISE(1'b0)
  ) dut (
      .vdd(vdd), .i_pd(i_pd), .v_out(v_out)
  );

  // |H| at OUT and at Z, in V/A, of a sine at f started from the state the model is in
  task automatic respond(input real f, output real h_out, output real h_z);
    real t0, t, phase, envelope, sum_s_out, sum_c_out, sum_s_z, sum_c_z, dt;
    integer settle_steps, cycles, measure_steps;
    dt = STEP_PS * 1e-12;
    settle_steps = $rtoi(SETTLE_NS * 1e-9 / dt);
    cycles = $rtoi(MEASURE_NS * 1e-9 * f) + 1;
    measure_steps = $rtoi(cycles / f / dt + 0.5);
    sum_s_out = 0.0;
    sum_c_out = 0.0;
    sum_s_z = 0.0;
    sum_c_z = 0.0;
    t0 = $realtime * 1e-12;
    for (int k = 0; k < settle_steps + measure_steps; k++) begin
      t = $realtime * 1e-12 - t0;
      phase = 2.0 * PI * f * t;
      envelope = (t < RAMP_NS * 1e-9) ? 0.5 - 0.5 * $cos(PI * t / (RAMP_NS * 1e-9)) : 1.0;
      if (k >= settle_steps) begin
        sum_s_out += (v_out - dut.vo_op) * $sin(phase);
        sum_c_out += (v_out - dut.vo_op) * $cos(phase);
        sum_s_z += (dut.v_z - dut.vz_op) * $sin(phase);
        sum_c_z += (dut.v_z - dut.vz_op) * $cos(phase);
      end
      i_pd = dut.ipd_op + AMP * envelope * $sin(phase);
      #(STEP_PS);
    end
    h_out = 2.0 * $sqrt(sum_s_out * sum_s_out + sum_c_out * sum_c_out) / (measure_steps * AMP);
    h_z = 2.0 * $sqrt(sum_s_z * sum_s_z + sum_c_z * sum_c_z) / (measure_steps * AMP);
    i_pd = dut.ipd_op;
  endtask

  initial begin
    real ref_out, ref_z, h, hz, f, f_lo, f_hi, f_mid, level_3db;
    i_pd = 0.0;
    #(STEP_PS / 2.0);                      // half a step off the model's sampling
    i_pd = dut.ipd_op;
    respond(F_REF, ref_out, ref_z);
    if (!(ref_out > 0.0)) $fatal(1, "lynqor_ac: no response at %g Hz", F_REF);
    level_3db = ref_out / $sqrt(2.0);
    f_lo = F_REF;
    f_hi = 0.0;
    f = F_START;
    while (f <= F_STOP && f_hi == 0.0) begin
      respond(f, h, hz);
      if (h < level_3db) f_hi = f;
      else f_lo = f;
      f = f * GRID;
    end
    if (f_hi == 0.0) $fatal(1, "lynqor_ac: |H| stays above -3 dB up to %g Hz", F_STOP);
    for (int k = 0; k < BISECTIONS; k++) begin
      f_mid = $sqrt(f_lo * f_hi);
      respond(f_mid, h, hz);
      if (h < level_3db) f_hi = f_mid;
      else f_lo = f_mid;
    end
    $display("ref_ohm = %.6g", ref_out);
    $display("gain_z_ohm = %.6g", ref_z);
    $display("bw_mhz = %.6g", $sqrt(f_lo * f_hi) / 1e6);
    $finish;
  end

endmodule

// Test bench of the model's own tests (tests/test_model.py): holds the photocurrent at the
// operating point, steps it by I_STEP at T_STEP_NS, and writes "time_s v_out v_z" every
// SAMPLE_PS to FILE until T_END_NS. VDD ramps from 0 to 1.8 V over the first RAMP_NS.
`timescale 1ps / 1fs

module probe_tb #(
    parameter PARAMS = "params.txt",
    parameter FILE = "probe.txt",
    parameter real C_PD = 200e-15,
    parameter bit NOISE = 1'b0,
    parameter integer SEED = 1,
    parameter real STEP_PS = 5.0,
    parameter real SAMPLE_PS = 20.0,
    parameter real I_STEP = 10e-6,
    parameter real T_STEP_NS = 20.0,
    parameter real T_END_NS = 60.0,
    parameter real RAMP_NS = 0.0
);
  real vdd = 0.0;
  real i_pd = 0.0;
  real v_out;
  integer fd;

  lynqor #(.PARAMS(PARAMS), .STEP_PS(STEP_PS), .C_PD(C_PD), .NOISE(NOISE), .SEED(SEED)) dut (
      .vdd(vdd), .i_pd(i_pd), .v_out(v_out)
  );

  initial begin
    fd = $fopen(FILE, "w");
    if (fd == 0) $fatal(1, "probe_tb: cannot write %s", FILE);
    #(STEP_PS / 2.0);
    while ($realtime < T_END_NS * 1e3) begin
      vdd = ($realtime >= RAMP_NS * 1e3) ? 1.8 : 1.8 * $realtime / (RAMP_NS * 1e3);
      i_pd = dut.ipd_op + (($realtime >= T_STEP_NS * 1e3) ? I_STEP : 0.0);
      $fdisplay(fd, "%.12e %.9e %.9e", ($realtime - STEP_PS / 2.0) * 1e-12, v_out, dut.v_z);
      #(SAMPLE_PS);
    end
    $fclose(fd);
    $finish;
  end
endmodule

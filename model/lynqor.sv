// Lynqor: real-number model of the transimpedance front end, from the photodiode's current at IN
// to the voltage at OUT. A linear model about one operating photocurrent (I_OP, 50 uA in the
// committed parameter files): every state below is the change from that operating point.
//
// Equations, s the Laplace variable (doc/datasheet.md, Model):
//   photodiode  C_PD dva/dt = i_pd - I_OP + i_n - va/R_SH - (va - vx)/R_S
//   X           C_X  dvx/dt = (va - vx)/R_S - il - vx/R_P
//   loop        L_IN dil/dt = vx - R_IN il
//                 so Zin = (R_IN + s L_IN) || R_P || 1/(s C_X): R_IN the low-frequency value, L_IN
//                 its rise as the follower loop's gain falls, R_P = 1/gm of MC where the loop
//                 has given up, C_X the capacitance at X
//   F pole      dif/dt = 2 pi F_F (ALPHA (il + vx/R_P) - if)
//                 the current that MC passes, less what F's own resistance keeps, through F's pole
//   Z pole      C_Z  dvz/dt = if - vz/(R_Z + R_YR)
//                 R_Z returns to YR, an active return: its loop, and C2 through RS above the
//                 loop's reach, hold YR to a few ohm up to past the band, within 1 % of R_Z of
//                 R_YR, its value in the loop's band; so the model takes YR as that resistance,
//                 and the gain to Z is R_Z + R_YR below the Z pole
//   buffers     dvo/dt = 2 pi F_B wo,  dwo/dt = 2 pi F_B (A_B vz - vo - wo/Q_B)
//                 that is d2vo/dt2 = (2 pi F_B)^2 (A_B vz - vo) - (2 pi F_B / Q_B) dvo/dt
//   pins        OUT = VO_OP + vo, and Z (no pin) = VZ_OP + vz
//   noise       i_n: a seeded Gaussian sequence held over each step, of one-sided density IN_DENSITY
//                 (A/rtHz) up to 1/(2 STEP): sigma = IN_DENSITY / sqrt(2 STEP)
//
// The states advance by the exact solution of these equations over a step with the input held
// (x <- PHI x + GAMMA u, PHI and GAMMA from the matrix exponential), so the step sets only how
// finely the input is sampled. Parameters come from one file a corner (model/params/CORNER.txt,
// written by benches/model.py), one "name value" line each, SI units; a missing, unknown,
// repeated, garbled or out-of-range value stops the simulation with $fatal.
// Below VDD_ON the front end is off: the states rest at 0 and OUT and Z read 0 V.

`timescale 1ps / 1fs

module lynqor #(
    parameter PARAMS = "model/params/tt.txt",    // untyped: Icarus passes no string parameter down
    parameter real STEP_PS = 2.0,          // input sampling step
    parameter real C_PD = 200e-15,         // the photodiode's capacitance, F
    parameter real R_SH = 1e6,             // its shunt resistance, ohm
    parameter real R_S = 20.0,             // its series resistance, ohm
    parameter integer SEED = 1,            // seed of the noise sequence
    parameter bit NOISE = 1'b1,            // 0: no input noise
    parameter real VDD_ON = 1.5            // supply below which the front end is off, V
) (
    input real vdd,                        // VDD, V
    input real i_pd,                       // photodiode current into IN, A
    output real v_out = 0.0                // OUT, V
);

  // parameters from the file
  localparam int NP = 16;
  real ipd_op, r_in, l_in, r_p, c_x, alpha, f_f, r_z, c_z, r_yr, a_b, f_b, q_b, in_density;
  real vz_op, vo_op;
  real v_z = 0.0;                          // Z, V (no pin)
  string NAMES[0:NP-1] = '{"ipd_op", "r_in", "l_in", "r_p", "c_x", "alpha", "f_f", "r_z", "c_z",
                           "r_yr", "a_b", "f_b", "q_b", "in_density", "vz_op", "vo_op"};

  // states: va, vx, il, if, vz, vo, wo; the input u sits in column NS of the augmented matrix
  localparam int VA = 0, VX = 1, IL = 2, IF = 3, VZ = 4, VO = 5, WO = 6, NS = 7;
  real a[0:NS][0:NS];                      // [A B; 0 0], continuous time
  real phi[0:NS][0:NS];                    // exp([A B; 0 0] STEP) = [PHI GAMMA; 0 1]
  real x[0:NS-1];
  real xn[0:NS-1];
  real sigma_n;
  integer seed;

  localparam real PI = 3.14159265358979323846;

  task automatic read_params(input string path);
    integer fd, n, lineno, count;
    reg [8*256:1] line;
    string key, extra;
    real value;
    bit [NP-1:0] seen;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lynqor model: cannot open parameter file '%s'", path);
    seen = '0;
    lineno = 0;
    while ($fgets(line, fd)) begin
      lineno = lineno + 1;
      n = $sscanf(line, "%s %f %s", key, value, extra);
      if (n <= 0) continue;                // blank line
      if (key.substr(0, 0) == "#") continue;
      if (n == 3 && extra.substr(0, 0) != "#")
        $fatal(1, "lynqor model: %s:%0d: more than a name and a value", path, lineno);
      if (n < 2) $fatal(1, "lynqor model: %s:%0d: '%s' has no number", path, lineno, key);
      count = -1;
      for (int k = 0; k < NP; k++) if (key == NAMES[k]) count = k;
      if (count < 0) $fatal(1, "lynqor model: %s:%0d: unknown parameter '%s'", path, lineno, key);
      case (count)
        0: ipd_op = value;
        1: r_in = value;
        2: l_in = value;
        3: r_p = value;
        4: c_x = value;
        5: alpha = value;
        6: f_f = value;
        7: r_z = value;
        8: c_z = value;
        9: r_yr = value;
        10: a_b = value;
        11: f_b = value;
        12: q_b = value;
        13: in_density = value;
        14: vz_op = value;
        default: vo_op = value;
      endcase
      if (seen[count]) $fatal(1, "lynqor model: %s:%0d: '%s' given twice", path, lineno, key);
      seen[count] = 1'b1;
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "lynqor model: %s: missing parameters (found mask %b)", path, seen);
    if (!(r_in > 0 && l_in > 0 && r_p > 0 && c_x > 0 && alpha > 0 && f_f > 0 && r_z > 0 &&
          c_z > 0 && r_yr >= 0 && a_b > 0 && f_b > 0 && q_b > 0 && in_density >= 0 && ipd_op >= 0))
      $fatal(1, "lynqor model: %s: a value is out of range (r_yr, in_density, ipd_op >= 0, %s",
             path, "vz_op and vo_op free, the rest > 0)");
    if (!(C_PD > 0 && R_SH > 0 && R_S > 0 && STEP_PS > 0))
      $fatal(1, "lynqor model: C_PD, R_SH, R_S and STEP_PS must be positive");
  endtask

  // the equations above as [A B; 0 0]: row k holds d(state k)/dt
  task automatic build_matrix();
    real wf, wb;
    wf = 2.0 * PI * f_f;
    wb = 2.0 * PI * f_b;
    for (int i = 0; i <= NS; i++) for (int j = 0; j <= NS; j++) a[i][j] = 0.0;
    a[VA][VA] = -(1.0 / R_SH + 1.0 / R_S) / C_PD;
    a[VA][VX] = (1.0 / R_S) / C_PD;
    a[VA][NS] = 1.0 / C_PD;
    a[VX][VA] = (1.0 / R_S) / c_x;
    a[VX][VX] = -(1.0 / R_S + 1.0 / r_p) / c_x;
    a[VX][IL] = -1.0 / c_x;
    a[IL][VX] = 1.0 / l_in;
    a[IL][IL] = -r_in / l_in;
    a[IF][IL] = wf * alpha;
    a[IF][VX] = wf * alpha / r_p;
    a[IF][IF] = -wf;
    a[VZ][IF] = 1.0 / c_z;
    a[VZ][VZ] = -1.0 / ((r_z + r_yr) * c_z);
    a[VO][WO] = wb;
    a[WO][VZ] = wb * a_b;
    a[WO][VO] = -wb;
    a[WO][WO] = -wb / q_b;
  endtask

  // phi = exp(a h). The currents (il, if and the input) count in volts across R_BALANCE, so that
  // the matrix's entries are of like size; the matrix is halved until its norm is below 0.5, a
  // Taylor series to order 18 gives its exponential, and squaring brings that back to h.
  localparam real R_BALANCE = 1e3;
  task automatic discretise(input real h);
    real m[0:NS][0:NS], term[0:NS][0:NS], next[0:NS][0:NS];
    real scale[0:NS];
    real norm, row;
    integer squarings;
    for (int i = 0; i <= NS; i++) scale[i] = (i == IL || i == IF || i == NS) ? R_BALANCE : 1.0;
    norm = 0.0;
    for (int i = 0; i <= NS; i++) begin
      row = 0.0;
      for (int j = 0; j <= NS; j++)
        row += (a[i][j] < 0 ? -a[i][j] : a[i][j]) * h * scale[i] / scale[j];
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm > 0.5) begin
      norm = norm / 2.0;
      squarings++;
    end
    for (int i = 0; i <= NS; i++)
      for (int j = 0; j <= NS; j++) begin
        m[i][j] = a[i][j] * h * scale[i] / scale[j] / (2.0 ** squarings);
        term[i][j] = (i == j) ? 1.0 : 0.0;
        phi[i][j] = term[i][j];
      end
    for (int k = 1; k <= 18; k++) begin
      for (int i = 0; i <= NS; i++)
        for (int j = 0; j <= NS; j++) begin
          next[i][j] = 0.0;
          for (int l = 0; l <= NS; l++) next[i][j] += term[i][l] * m[l][j];
          next[i][j] = next[i][j] / k;
        end
      for (int i = 0; i <= NS; i++)
        for (int j = 0; j <= NS; j++) begin
          term[i][j] = next[i][j];
          phi[i][j] += term[i][j];
        end
    end
    for (int s = 0; s < squarings; s++) begin
      for (int i = 0; i <= NS; i++)
        for (int j = 0; j <= NS; j++) begin
          next[i][j] = 0.0;
          for (int l = 0; l <= NS; l++) next[i][j] += phi[i][l] * phi[l][j];
        end
      for (int i = 0; i <= NS; i++) for (int j = 0; j <= NS; j++) phi[i][j] = next[i][j];
    end
    for (int i = 0; i <= NS; i++) for (int j = 0; j <= NS; j++) phi[i][j] *= scale[j] / scale[i];
  endtask

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    seed = SEED;
    for (int k = 0; k < NS; k++) x[k] = 0.0;
    read_params(PARAMS);
    build_matrix();
    discretise(STEP_PS * 1e-12);
    sigma_n = NOISE ? in_density / $sqrt(2.0 * STEP_PS * 1e-12) : 0.0;
    forever begin
      step();
      #(STEP_PS);
    end
  end

  // one step: the pins show the state at the step's start, then the state advances over the step
  // with the input held at its value at the step's start
  task automatic step();
    real u;
    if (vdd < VDD_ON) begin
      for (int k = 0; k < NS; k++) x[k] = 0.0;
      v_z = 0.0;
      v_out = 0.0;
      return;
    end
    v_z = vz_op + x[VZ];
    v_out = vo_op + x[VO];
    u = i_pd - ipd_op + (NOISE ? sigma_n * gaussian() : 0.0);
    // x <- PHI x + GAMMA u written out: Icarus runs the same product in loops about 17 times slower
    xn[0] = phi[0][7] * u + phi[0][0] * x[0] + phi[0][1] * x[1] + phi[0][2] * x[2]
            + phi[0][3] * x[3] + phi[0][4] * x[4] + phi[0][5] * x[5] + phi[0][6] * x[6];
    xn[1] = phi[1][7] * u + phi[1][0] * x[0] + phi[1][1] * x[1] + phi[1][2] * x[2]
            + phi[1][3] * x[3] + phi[1][4] * x[4] + phi[1][5] * x[5] + phi[1][6] * x[6];
    xn[2] = phi[2][7] * u + phi[2][0] * x[0] + phi[2][1] * x[1] + phi[2][2] * x[2]
            + phi[2][3] * x[3] + phi[2][4] * x[4] + phi[2][5] * x[5] + phi[2][6] * x[6];
    xn[3] = phi[3][7] * u + phi[3][0] * x[0] + phi[3][1] * x[1] + phi[3][2] * x[2]
            + phi[3][3] * x[3] + phi[3][4] * x[4] + phi[3][5] * x[5] + phi[3][6] * x[6];
    xn[4] = phi[4][7] * u + phi[4][0] * x[0] + phi[4][1] * x[1] + phi[4][2] * x[2]
            + phi[4][3] * x[3] + phi[4][4] * x[4] + phi[4][5] * x[5] + phi[4][6] * x[6];
    xn[5] = phi[5][7] * u + phi[5][0] * x[0] + phi[5][1] * x[1] + phi[5][2] * x[2]
            + phi[5][3] * x[3] + phi[5][4] * x[4] + phi[5][5] * x[5] + phi[5][6] * x[6];
    xn[6] = phi[6][7] * u + phi[6][0] * x[0] + phi[6][1] * x[1] + phi[6][2] * x[2]
            + phi[6][3] * x[3] + phi[6][4] * x[4] + phi[6][5] * x[5] + phi[6][6] * x[6];
    x[0] = xn[0]; x[1] = xn[1]; x[2] = xn[2]; x[3] = xn[3];
    x[4] = xn[4]; x[5] = xn[5]; x[6] = xn[6];
  endtask

endmodule

// Real-number model of the moodsm loop around the DWA logic that ships.

module moodsm_model
  import moodsm_model_pkg::*;
(
  input  params_t    p,
  input  logic       start,
  output logic [2:0] code,      // dout registered from the last rising edge's decision
  output real        x1,        // int1 output at that edge, differential volts
  output real        x2,        // int2 output at that edge, differential volts
  output logic       strobe,    // rises once a cycle when code, x1 and x2 are new
  output logic       done
);

  timeunit 1ns;
  timeprecision 1ps;

  logic       clk;
  logic       rst_n;
  logic [6:0] therm;
  logic [2:0] dout;
  logic [6:0] sel1;
  logic [6:0] sel2;

  dwa_core dwa (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .dout  (dout),
    .sel1  (sel1),
    .sel2  (sel2)
  );

  // LOOP STATE
  // y is each op-amp's own output and vc its feedback capacitor's voltage (virtual
  // ground side minus output side). The outputs are read crossed, x = -y, so x1 rises
  // with u and x2 with x1.
  typedef struct {
    real vc1;
    real y1;
    real vc2;
    real y2;
  } state_t;

  state_t state;
  real    dac1;         // DAC1 current into a grounded int1 virtual ground, A
  real    dac2;         // DAC2 current into a grounded int2 virtual ground, A
  real    gdac1;        // DAC1 units' conductance, S
  real    gdac2;        // DAC2 units' conductance, S
  real    noise;        // input noise held over the current period, V
  logic [6:0] held1;    // DAC1 and DAC2 selections of the previous period
  logic [6:0] held2;

  // NOISE SOURCE
  longint unsigned rng;

  function automatic longint unsigned splitmix(longint unsigned seed);
    longint unsigned z = seed + 64'h9e37_79b9_7f4a_7c15;
    z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
    z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
    return z ^ (z >> 31);
  endfunction

  // xorshift64*, 53 bits to (0, 1]
  function automatic real uniform();
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    return (real'((rng * 64'h2545_f491_4f6c_dd1d) >> 11) + 1.0) * 2.0 ** (-53);
  endfunction

  // Box-Muller, one draw a call
  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // DAC UNITS
  // A selected unit feeds -vfs through its resistor and an unselected one +vfs.
  function automatic real dac_current(logic [6:0] selection, real units[UNITS]);
    real current = 0.0;
    for (int k = 0; k < UNITS; k++)
      current += (selection[k] ? -p.vfs : p.vfs) / units[k];
    return current;
  endfunction

  function automatic real clip(real value, real limit);
    return (value > limit) ? limit : (value < -limit) ? -limit : value;
  endfunction

  function automatic real input_at(real t);
    return p.u_dc + p.u_amp * $sin(2.0 * PI * p.u_freq * t) + noise;
  endfunction

  // INTER-SYMBOL CHARGE
  // A unit's switching edge adds the same charge whichever way it goes, so the error follows the
  // units that toggle. It lands on each virtual ground, and the op-amp moves it onto the
  // integrating capacitor. DAC1 units carry their own charge, since the rotation spreads their
  // mismatch; DAC2's is one figure, divided down by int1's gain in the band.
  function automatic void switch_units(logic [6:0] next1, logic [6:0] next2);
    for (int k = 0; k < UNITS; k++)
      if (next1[k] != held1[k]) state.vc1 += p.isi1[k] / p.c1;
    state.vc2 += p.isi2 * $countones(next2 ^ held2) / p.c2;
    held1 = next1;
    held2 = next2;
    dac1 = dac_current(next1, p.ru1);
    dac2 = dac_current(next2, p.ru2);
  endfunction

  // NODE EQUATIONS
  // Each DAC unit carries (+-vfs - vg) / Ru, so a DAC's units sum to dac - gdac vg.
  function automatic state_t slope(real t, state_t s);
    state_t d;
    real vg1, vg2, feedback2;

    // int1: C1 straight from the virtual ground to the output
    vg1 = s.y1 + s.vc1;
    d.vc1 = ((input_at(t) - vg1) / p.rin + dac1 - gdac1 * vg1) / p.c1;
    d.y1 = -2.0 * PI * p.gbw1 * (vg1 + p.vos1) - 2.0 * PI * p.gbw1 / p.a1 * s.y1;

    // int2: Rz in series with C2, so the virtual ground is solved from KCL
    vg2 = (-s.y1 / p.r2 + dac2 + (s.y2 + s.vc2) / p.rz) / (1.0 / p.r2 + gdac2 + 1.0 / p.rz);
    feedback2 = (vg2 - s.y2 - s.vc2) / p.rz;
    d.vc2 = feedback2 / p.c2;
    d.y2 = -2.0 * PI * p.gbw2 * (vg2 + p.vos2) - 2.0 * PI * p.gbw2 / p.a2 * s.y2;
    return d;
  endfunction

  function automatic state_t advance(state_t s, state_t d, real h);
    state_t next;
    next.vc1 = s.vc1 + h * d.vc1;
    next.y1  = s.y1 + h * d.y1;
    next.vc2 = s.vc2 + h * d.vc2;
    next.y2  = s.y2 + h * d.y2;
    return next;
  endfunction

  // INTEGRATION
  // Classical RK4 with STEPS fixed steps in each of the two segments of a period (rising
  // edge to the DAC switch, DAC switch to the next edge). Between switch instants the loop
  // is linear and time-invariant, so the integration error only perturbs the loop filter
  // and adds no noise, and 8, 16 and 64 steps give the same SQNR within 0.001 dB. The
  // fastest pole (2 pi gbw1, 4 ns at 40 MHz) gives h |s| near 0.5, well inside RK4's
  // stability limit of 2.8, and 65536 cycles take about 0.6 s. The op-amp outputs are
  // clipped after each step, and the virtual grounds then follow.
  function automatic void integrate(real from, real to);
    real h = (to - from) / STEPS;
    real t = from;
    state_t k1, k2, k3, k4;
    for (int i = 0; i < STEPS; i++) begin
      k1 = slope(t, state);
      k2 = slope(t + h / 2.0, advance(state, k1, h / 2.0));
      k3 = slope(t + h / 2.0, advance(state, k2, h / 2.0));
      k4 = slope(t + h, advance(state, k3, h));
      state.vc1 += h / 6.0 * (k1.vc1 + 2.0 * k2.vc1 + 2.0 * k3.vc1 + k4.vc1);
      state.y1  += h / 6.0 * (k1.y1 + 2.0 * k2.y1 + 2.0 * k3.y1 + k4.y1);
      state.vc2 += h / 6.0 * (k1.vc2 + 2.0 * k2.vc2 + 2.0 * k3.vc2 + k4.vc2);
      state.y2  += h / 6.0 * (k1.y2 + 2.0 * k2.y2 + 2.0 * k3.y2 + k4.y2);
      state.y1 = clip(state.y1, p.swing1);
      state.y2 = clip(state.y2, p.swing2);
      t += h;
    end
  endfunction

  // CLOCK AND LOOP
  // The analog states are integrated in zero simulation time, one segment ahead of the
  // logic. The first segment needs only the selections held from the previous cycle. The
  // logic's selects are combinational, so they are captured just before the falling edge,
  // as the DAC units' flip-flops do, and applied at switch_time. The units hold zero until
  // their first falling edge, so both DACs start at code 0.
  initial begin
    real period, sigma, switch_time, t;
    logic [6:0] next1, next2;

    clk = 1'b0;
    rst_n = 1'b0;
    therm = '0;
    code = '0;
    x1 = 0.0;
    x2 = 0.0;
    strobe = 1'b0;
    done = 1'b0;
    state = '{0.0, 0.0, 0.0, 0.0};
    noise = 0.0;
    wait (start);

    period = 1.0 / p.fclk;
    sigma = p.noise_vrms * $sqrt(p.fclk / (2.0 * p.band));
    rng = splitmix(p.seed);
    if (rng == 0) rng = 64'h1;
    gdac1 = 0.0;
    gdac2 = 0.0;
    for (int k = 0; k < UNITS; k++) begin
      gdac1 += 1.0 / p.ru1[k];
      gdac2 += 1.0 / p.ru2[k];
    end
    held1 = '0;
    held2 = '0;
    dac1 = dac_current(held1, p.ru1);
    dac2 = dac_current(held2, p.ru2);

    for (int n = 0; n < p.cycles; n++) begin
      t = n * period;
      switch_time = t + period / 2.0 + p.dac_delay;

      // RISING EDGE
      noise = sigma * gaussian();
      for (int j = 0; j < UNITS; j++) therm[j] = -state.y2 > p.thr[j];
      x1 = -state.y1;
      x2 = -state.y2;
      if (x1 != x1 || x2 != x2) $fatal(1, "the loop state is not a number at cycle %0d", n);
      clk = 1'b1;
      integrate(t, switch_time);

      // FALLING EDGE
      #(period * 0.5e9);
      next1 = p.rotate ? sel1 : sel2;
      next2 = sel2;
      clk = 1'b0;
      #(period * 0.25e9);
      if (n == 1) rst_n = 1'b1;
      switch_units(next1, next2);
      code = dout;
      strobe = 1'b1;
      integrate(switch_time, t + period);
      #(period * 0.25e9);
      strobe = 1'b0;
    end
    done = 1'b1;
  end

endmodule

`timescale 1ps/1fs

module obeliq_analog (
  input  logic       ref_in,
  input  logic [3:0] b,
  input  logic [3:0] m,
  input  logic [2:0] g,
  input  logic [3:0] s,
  input  logic [3:0] pl,
  input  logic       fll_en,
  input  logic       dz_sel,
  input  logic       boost_en,
  input  logic       pull,
  input  logic       kick,
  input  logic       ss_en,
  input  logic       preset,
  input  logic       vco_en,
  input  logic       rstn,
  input  logic       tp_run,
  output logic       clk_i,
  output logic       clk_ib,
  output logic       clk_q,
  output logic       clk_qb,
  output logic       upq,
  output logic       dnq,
  output logic       near,
  output logic       tp_trip,
  output logic       dclk
);

  `include "obeliq_figures.svh"

  localparam real PI = 3.14159265358979323846;
  localparam real FLAG_DELAY_PS = 300.0;
  localparam real FLAG_WIDTH_PS = 100.0;

  // filter, ring and divider state
  real    v_ctrl = 0.0;
  real    v_c1 = 0.0;
  real    phase = 0.0;
  real    lag_s = 0.0;
  bit     divider_running = 1'b0;
  real    tp_elapsed_s = 0.0;
  int     n = 16;

  // what the step leaves for benches
  real    ring_hz = 0.0;
  real    error_s = 0.0;
  bit     running = 1'b0;
  event   stepped;

  // output clock generator, turns counted at turns_time_ps
  bit     ring_on = 1'b0;
  real    turns = 0.0;
  real    turns_time_ps = 0.0;
  real    rate_hz = 1.0e9;
  real    theta = 0.0;
  real    cycle_rate_hz = 1.0e9;
  longint next_quarter = 0;
  event   retime;
  real    last_step_ps = -1.0;

  real    dclk_half_fs = 0.0;

  initial begin
    clk_i = 1'b0;
    clk_q = 1'b0;
    upq = 1'b0;
    dnq = 1'b0;
    near = 1'b0;
    tp_trip = 1'b0;
    dclk = 1'b0;
  end

  assign clk_ib = ~clk_i;
  assign clk_qb = ~clk_q;

  // block figures
  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic real interpolate(input real vctrl, input real y0, input real y1, input real y2);
    if (vctrl <= VCTRL_POINT_0_V) return y0;
    if (vctrl >= VCTRL_POINT_2_V) return y2;
    if (vctrl <= VCTRL_POINT_1_V)
      return y0 + (y1 - y0) * (vctrl - VCTRL_POINT_0_V) / (VCTRL_POINT_1_V - VCTRL_POINT_0_V);
    return y1 + (y2 - y1) * (vctrl - VCTRL_POINT_1_V) / (VCTRL_POINT_2_V - VCTRL_POINT_1_V);
  endfunction

  task automatic frequency(input int band, input real vctrl, output real hz, output real slope);
    real f0, f1, f2, low, high, v;
    f0 = band_table_hz(3 * band);
    f1 = band_table_hz(3 * band + 1);
    f2 = band_table_hz(3 * band + 2);
    v = clip(vctrl, VCTRL_LOW_V, VCTRL_HIGH_V);
    if (v <= VCTRL_POINT_1_V) begin
      slope = (f1 - f0) / (VCTRL_POINT_1_V - VCTRL_POINT_0_V);
      hz = f0 + slope * (v - VCTRL_POINT_0_V);
    end else begin
      slope = (f2 - f1) / (VCTRL_POINT_2_V - VCTRL_POINT_1_V);
      hz = f1 + slope * (v - VCTRL_POINT_1_V);
    end
  endtask

  function automatic real amplitude(input int band, input real vctrl);
    return interpolate(vctrl, amplitude_table_v(3 * band), amplitude_table_v(3 * band + 1),
                       amplitude_table_v(3 * band + 2));
  endfunction

  function automatic real gain_ratio(input int divide);
    return lock_gain_ratio_table((divide - 12) / 2);
  endfunction

  function automatic real gm(input int code, input real vctrl);
    return interpolate(vctrl, GM_FULL_0_S, GM_FULL_1_S, GM_FULL_2_S) * (1 + code) / 8.0;
  endfunction

  function automatic real fold_lag(input real lag);
    real size;
    size = lag < 0 ? -lag : lag;
    size = size - T_REF_S * $floor(size / T_REF_S);
    return lag < 0 ? -size : size;
  endfunction

  function automatic bit valid_divide(input int divide);
    return divide == 12 || divide == 14 || divide == 16 || divide == 18 || divide == 20;
  endfunction

  // (e^(x) - 1)/x and (e^(x) - 1 - x)/x^2 at x = rate * duration, times duration and its square
  function automatic real settle(input real rate, input real duration);
    real x;
    x = rate * duration;
    if (x > -1.0e-3 && x < 1.0e-3) return duration * (1.0 + x / 2.0 + x * x / 6.0 + x * x * x / 24.0);
    return ($exp(x) - 1.0) / rate;
  endfunction

  function automatic real ramp(input real rate, input real duration);
    real x;
    x = rate * duration;
    if (x > -1.0e-3 && x < 1.0e-3)
      return duration * duration / 2.0 * (1.0 + x / 3.0 + x * x / 12.0 + x * x * x / 60.0);
    return ($exp(x) - 1.0 - x) / (rate * rate);
  endfunction

  // The filter is C2 on vctrl, R1 to C1, and a preset switch from each node to the level.
  // It is solved exactly over a stretch of constant current from its two modes, and the
  // phase takes the integral of vctrl over the stretch.
  task automatic propagate(inout real v, inout real c, inout real lag_phase, input real duration,
                           input real kvco, input real drift, input real i_ctrl, input real i_c1,
                           input real level, input bit switch_ctrl, input bit switch_c1);
    real g_ctrl, g_c1, a11, a12, a21, a22, u1, u2, trace, det, root, fast, slow;
    real z1, z2, w1, w2, d1, d2, e1, e2, s1, s2, r1, r2, v_integral;
    g_ctrl = switch_ctrl ? 1.0 / PRESET_OHM : 0.0;
    g_c1 = switch_c1 ? 1.0 / PRESET_OHM : 0.0;
    a11 = -(1.0 / R1_OHM + g_ctrl) / C2_F;
    a12 = 1.0 / (R1_OHM * C2_F);
    a21 = 1.0 / (R1_OHM * C1_F);
    a22 = -(1.0 / R1_OHM + g_c1) / C1_F;
    u1 = (i_ctrl + g_ctrl * level) / C2_F;
    u2 = (i_c1 + g_c1 * level) / C1_F;

    // the small mode from the product of the two, so that it is exactly 0 with both switches open
    trace = a11 + a22;
    det = (g_ctrl / R1_OHM + g_c1 / R1_OHM + g_ctrl * g_c1) / (C1_F * C2_F);
    root = $sqrt(trace * trace / 4.0 - det);
    fast = trace / 2.0 - root;
    slow = det / fast;

    // modes (a12, mode - a11)
    d1 = fast - a11;
    d2 = slow - a11;
    z1 = (d2 * v - a12 * c) / (a12 * (d2 - d1));
    z2 = (-d1 * v + a12 * c) / (a12 * (d2 - d1));
    w1 = (d2 * u1 - a12 * u2) / (a12 * (d2 - d1));
    w2 = (-d1 * u1 + a12 * u2) / (a12 * (d2 - d1));

    e1 = $exp(fast * duration);
    e2 = $exp(slow * duration);
    s1 = settle(fast, duration);
    s2 = settle(slow, duration);
    r1 = ramp(fast, duration);
    r2 = ramp(slow, duration);
    v_integral = a12 * (s1 * z1 + r1 * w1 + s2 * z2 + r2 * w2);

    z1 = e1 * z1 + s1 * w1;
    z2 = e2 * z2 + s2 * w2;
    v = a12 * (z1 + z2);
    c = d1 * z1 + d2 * z2;
    lag_phase = lag_phase - 2.0 * PI * kvco * v_integral + drift * duration;
  endtask

  // one reference cycle from the sampling edge, as model.chip.Chip.step
  task automatic step(output bit up, output bit down);
    int band, code, level_code, pump_code;
    real f_out, v_start, hz, kvco, amp, sampled, quadrature, window, i_gm, lag, zone, excess, width;
    real direction, icp, i_cp, i_boost, level, drift, pulse_start, pulse_stop, kick_stop;
    real marks[0:5];
    real v, c, x_phase, begin_s, end_s, i_ctrl, i_c1, advance, cycles, hold;
    bit in_pulse, in_pump, in_kick, switch_ctrl, switch_c1, unknown;

    // an x or z on any control stops the ring and opens every switch
    unknown = ^{b, m, g, s, pl, fll_en, dz_sel, boost_en, pull, kick, ss_en, preset, vco_en, rstn, tp_run} === 1'bx;
    band = unknown ? 0 : b;
    code = unknown ? 0 : g;
    pump_code = unknown ? 0 : s;
    level_code = unknown ? 8 : pl;

    if (!unknown && rstn && vco_en && valid_divide(2 * m)) n = 2 * m;
    f_out = n * F_REF_HZ;

    // counter reset
    if (unknown || !rstn || !vco_en) divider_running = 1'b0;
    else if (!divider_running) begin
      divider_running = 1'b1;
      lag_s = RELEASE_LAG_S;
    end

    // ring
    running = !unknown && vco_en;
    v_start = v_ctrl;
    if (running) frequency(band, v_start, hz, kvco);
    else begin
      hz = 0.0;
      kvco = 0.0;
    end

    // sampling detector and window comparator
    amp = running ? amplitude(band, v_start) : 0.0;
    sampled = amp * $sin(phase);
    quadrature = QUADRATURE_SIGN * amp * $cos(phase);
    window = NEAR_WINDOW_V * n / 16.0;
    near = running && (sampled - NEAR_OFFSET_V < window) && (NEAR_OFFSET_V - sampled < window)
           && quadrature * NEAR_QUADRATURE_SIGN > 0.0;
    // gm's charge holds a third harmonic that gives the measured loop gain at the stable crossing
    i_gm = (running && !unknown && ss_en)
           ? gm(code, v_start) * amp * ($sin(phase) + (gain_ratio(n) - 1.0) / 3.0 * $sin(3.0 * phase)) : 0.0;

    // frequency loop
    up = 1'b0;
    down = 1'b0;
    width = 0.0;
    if (divider_running) begin
      lag = fold_lag(lag_s);
      zone = dz_sel ? DEAD_ZONE_LOCKED_S : DEAD_ZONE_ACQUIRE_S;
      excess = (lag < 0 ? -lag : lag) - zone;
      if (excess >= MIN_PULSE_S) begin
        up = lag > 0;
        down = lag < 0;
        width = fll_en ? (excess < T_REF_S / 2.0 ? excess : T_REF_S / 2.0) : 0.0;
      end
    end
    direction = up ? 1.0 : -1.0;
    icp = pump_table_a(pump_code);
    i_cp = direction * icp;
    i_boost = (!unknown && boost_en && !dz_sel) ? direction * BOOST_RATIO * icp : 0.0;

    // filter and ring over the cycle, pull opens vctrl's switch alone
    switch_ctrl = !unknown && preset && !pull;
    switch_c1 = !unknown && preset;
    level = level_table_v(level_code);
    drift = running ? 2.0 * PI * (kvco * v_start - (hz - f_out)) : 2.0 * PI * f_out;
    pulse_start = PULSE_DELAY_S - SAMPLER_OFFSET_S;
    pulse_stop = pulse_start + TP_S;
    kick_stop = (!unknown && kick && fll_en && running) ? pulse_stop : pulse_start;

    // the cycle's marks in order, insertion sort
    marks[0] = 0.0;
    marks[1] = width;
    marks[2] = pulse_start;
    marks[3] = pulse_stop;
    marks[4] = kick_stop;
    marks[5] = T_REF_S;
    for (int i = 1; i < 6; i++)
      for (int j = i; j > 0 && marks[j - 1] > marks[j]; j--) begin
        hold = marks[j];
        marks[j] = marks[j - 1];
        marks[j - 1] = hold;
      end

    v = v_ctrl;
    c = v_c1;
    x_phase = 0.0;
    for (int i = 0; i < 5; i++) begin
      begin_s = marks[i];
      end_s = marks[i + 1];
      if (end_s > begin_s) begin
        in_pulse = pulse_start <= begin_s && begin_s < pulse_stop;
        in_pump = begin_s < width;
        in_kick = pulse_start <= begin_s && begin_s < kick_stop;
        i_ctrl = (in_pulse ? i_gm : 0.0) + (in_pump ? i_cp : LEAK_CTRL_A) + (in_kick ? icp : 0.0);
        i_c1 = in_pump ? i_boost : LEAK_C1_A;
        propagate(v, c, x_phase, end_s - begin_s, kvco, drift, i_ctrl, i_c1, level, switch_ctrl, switch_c1);
      end
    end
    v_ctrl = clip(v, VCTRL_LOW_V, VCTRL_HIGH_V);
    v_c1 = clip(c, 0.0, VDD_V);
    advance = running ? x_phase : 0.0;
    phase = phase + advance;

    // divided edge, each lost ring cycle delays it by one output period
    if (divider_running && running) begin
      cycles = n - advance / (2.0 * PI);
      lag_s = lag_s + (cycles > 0.0 ? T_REF_S * (n / cycles - 1.0) : T_REF_S);
      lag_s = fold_lag(lag_s);
    end

    // pulse-width timer
    tp_elapsed_s = (!unknown && tp_run) ? tp_elapsed_s + T_REF_S : 0.0;
    tp_trip = tp_elapsed_s >= TP_TIMER_S;

    ring_hz = hz;
    error_s = running ? $atan2($sin(phase), $cos(phase)) / (2.0 * PI * f_out) : 0.0;
    up = up || (!unknown && kick);
    dclk_half_fs = hz > 0.0 ? $floor(0.5e15 / (hz > DIVIDER_LIMIT_HZ ? hz / 4.0 : hz / 2.0) + 0.5) : 0.0;

    // ring turns at the next sampling edge, half a reference cycle ahead
    if (running && !ring_on) theta = -(phase - advance) / (2.0 * PI);
    theta = theta + n - advance / (2.0 * PI);
    cycle_rate_hz = (n - advance / (2.0 * PI)) / T_REF_S;
  endtask

  // A reference edge that comes after a gap finds the ring and the counter at phases of
  // their own, so both are read back from the free-running output clock.
  task automatic reference_return(input real now_ps);
    real at_edge, divided;
    at_edge = turns + ((now_ps - T_REF_S * 0.5e12) - turns_time_ps) * 1.0e-12 * rate_hz;
    phase = -2.0 * PI * (at_edge - $floor(at_edge + 0.5));
    theta = at_edge;
    divided = at_edge / n;
    lag_s = fold_lag((($floor(divided) + 1.0 - divided) * n) / rate_hz);
  endtask

  task automatic follow(input real now_ps);
    real now_turns, rate;
    if (!running) begin
      ring_on = 1'b0;
      -> retime;
      return;
    end
    if (!ring_on) begin
      turns = theta - ring_hz * T_REF_S / 2.0;
      turns_time_ps = now_ps;
      rate_hz = ring_hz;
      next_quarter = longint'($floor(turns * 4.0)) + 1;
      ring_on = 1'b1;
    end
    now_turns = turns + (now_ps - turns_time_ps) * 1.0e-12 * rate_hz;
    rate = (theta - now_turns) / (T_REF_S / 2.0);
    turns = now_turns;
    turns_time_ps = now_ps;
    rate_hz = clip(rate, 0.5 * ring_hz, 2.0 * ring_hz);
    -> retime;
  endtask

  // The clock reaches theta on the sampling edge and then runs at the last cycle's mean
  // frequency until the next step, so its phase is the model's on every rising edge of ref_in.
  always @(posedge ref_in) if (ring_on) begin
    turns = theta;
    turns_time_ps = $realtime;
    rate_hz = clip(cycle_rate_hz, 0.5 * ring_hz, 2.0 * ring_hz);
    -> retime;
  end

  always @(negedge ref_in) begin : reference_cycle
    bit up, down;
    real now_ps;
    now_ps = $realtime;
    if (ring_on && last_step_ps >= 0.0 && now_ps - last_step_ps > 1.5e12 * T_REF_S) reference_return(now_ps);
    last_step_ps = now_ps;

    step(up, down);
    follow(now_ps);
    if (up) begin
      upq <= #(FLAG_DELAY_PS) 1'b1;
      upq <= #(FLAG_DELAY_PS + FLAG_WIDTH_PS) 1'b0;
    end
    if (down) begin
      dnq <= #(FLAG_DELAY_PS) 1'b1;
      dnq <= #(FLAG_DELAY_PS + FLAG_WIDTH_PS) 1'b0;
    end
    -> stepped;
  end

  // ring clock divided by 2, continuous in phase across changes of period
  initial forever begin
    if (dclk_half_fs == 0.0) begin
      dclk = 1'b0;
      wait (dclk_half_fs != 0.0);
    end else begin
      #(dclk_half_fs * 1.0e-3);
      dclk = ~dclk;
    end
  end

  // I rises at whole ring turns and Q a quarter turn later
  initial forever begin : quadrature_clock
    real wait_ps, now_turns;
    bit quarter_due;
    if (!ring_on) begin
      clk_i = 1'b0;
      clk_q = 1'b0;
      wait (ring_on);
    end else begin
      now_turns = turns + ($realtime - turns_time_ps) * 1.0e-12 * rate_hz;
      wait_ps = (next_quarter / 4.0 - now_turns) / rate_hz * 1.0e12;
      quarter_due = 1'b1;
      if (wait_ps > 0.0) begin
        fork
          #(wait_ps);
          begin
            @(retime);
            quarter_due = 1'b0;
          end
        join_any
        disable fork;
      end
      if (quarter_due && ring_on) begin
        case (next_quarter & 3)
          0: clk_i = 1'b1;
          1: clk_q = 1'b1;
          2: clk_i = 1'b0;
          default: clk_q = 1'b0;
        endcase
        turns = next_quarter / 4.0;
        turns_time_ps = $realtime;
        next_quarter = next_quarter + 1;
      end
    end
  end

endmodule

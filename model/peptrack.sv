`timescale 1ps / 1fs

// held nodes of both sides as real voltages; x = vin - vcm in every polynomial
module peptrack #(
    // corner
    parameter real vdd = 1.2,
    parameter real vss = 0.0,
    parameter real temperature = 27.0,

    // source and input
    parameter real rsource = 25.0,
    parameter real vcm = 0.6,
    parameter real cin = 53e-15,

    // held capacitance of each mode
    parameter real cfine = 1.136e-12,
    parameter real cfast = 0.365e-12,

    // switch on-resistance, ohm
    parameter real ron0 = 50.8,
    parameter real ron1 = 25.5,
    parameter real ron2 = 3.7,

    // sampling delay after clk falls, s
    parameter real delay0 = 142e-12,
    parameter real delay1 = -20.7e-12,
    parameter real delay2 = 1.6e-12,

    // pedestal at the sampling instant, V
    parameter real pedestal_fine0 = -18.3e-3,
    parameter real pedestal_fine1 = -6.15e-3,
    parameter real pedestal_fine2 = 0.24e-3,
    parameter real pedestal_fine3 = -0.18e-3,
    parameter real pedestal_fast0 = -49.6e-3,
    parameter real pedestal_fast1 = -26.7e-3,
    parameter real pedestal_fast2 = 2.6e-3,
    parameter real pedestal_fast3 = 0.37e-3,

    // the input's move in track after the gate node is boosted (d) changes the switch's VGS;
    // delay and pedestal gain d (c0 + c1 x + c2 x^2)
    parameter real delay_boost0 = 0.0,
    parameter real delay_boost1 = 0.0,
    parameter real delay_boost2 = 0.0,
    parameter real boost_fine0 = -0.30e-3,
    parameter real boost_fine1 = 0.0,
    parameter real boost_fine2 = 0.0,
    parameter real boost_fast0 = -0.63e-3,
    parameter real boost_fast1 = 0.0,
    parameter real boost_fast2 = 0.0,

    // share of the step between samples that stays on the held node
    parameter real memory_fine = 0.0,
    parameter real memory_fast = 0.0,

    // hold mode: input feedthrough gain and drift, V/s
    parameter real feedthrough_fine = 2.1e-3,
    parameter real feedthrough_fast = 6.2e-3,
    parameter real drift_fine = 2.7e3,
    parameter real drift_fast = 52e3,

    // kT/C noise at the sampling instant
    parameter bit noise = 1,
    parameter integer seed = 1,

    // the held node settles between input events at this step, ps
    parameter real tick = 10.0
) (
    input real vinp,
    input real vinn,
    output real outp,
    output real outn,
    input logic clk,
    input logic spd
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int SIDES = 2;

  // forgets its power-up charge after this many time constants of tracking, over any number of
  // track phases
  localparam real FORGET = 20.0;

  logic fast;
  bit tracking[SIDES];
  bit known[SIDES];
  real held_node[SIDES];
  real input_now[SIDES];
  real slope[SIDES];
  real tracked[SIDES];
  real sampled_at[SIDES];
  real sampled_input[SIDES];
  real edge_input[SIDES];
  real boost_input[SIDES];
  real last_edge_input[SIDES];
  real held[SIDES];
  real last_time;
  integer random_state;
  integer tracks = 0;

  function automatic real unknown();
    return 0.0 / 0.0;
  endfunction

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  function automatic real capacitance();
    return fast ? cfast : cfine;
  endfunction

  // ron(x) = ron0 + ron1 x + ron2 x^2
  function automatic real ron(real level);
    real x = level - vcm;
    return ron0 + ron1 * x + ron2 * x * x;
  endfunction

  // tau = rsource (cin + c) + ron(x) c
  function automatic real time_constant(real level);
    return rsource * (cin + capacitance()) + ron(level) * capacitance();
  endfunction

  // delay(x, d) = delay0 + delay1 x + delay2 x^2 + d (c0 + c1 x + c2 x^2)
  function automatic real sampling_delay(real level, real moved);
    real x = level - vcm;
    return delay0 + x * (delay1 + x * delay2) + moved * (delay_boost0 + x * (delay_boost1 + x * delay_boost2));
  endfunction

  // pedestal(x, d) = p0 + p1 x + p2 x^2 + p3 x^3 + d (b0 + b1 x + b2 x^2)
  function automatic real pedestal(real level, real moved);
    real x = level - vcm;
    if (fast)
      return pedestal_fast0 + x * (pedestal_fast1 + x * (pedestal_fast2 + x * pedestal_fast3))
          + moved * (boost_fast0 + x * (boost_fast1 + x * boost_fast2));
    return pedestal_fine0 + x * (pedestal_fine1 + x * (pedestal_fine2 + x * pedestal_fine3))
        + moved * (boost_fine0 + x * (boost_fine1 + x * boost_fine2));
  endfunction

  function automatic real gaussian();
    real first = ($unsigned($random(random_state)) + 1.0) / 4294967297.0;
    real second = ($unsigned($random(random_state)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  // first-order tracking of an input that moves linearly by slope over span:
  // v(h) = u(h) - m tau + (v(0) - u(0) + m tau) exp(-h / tau)
  function automatic real follow(real start, real level, real rate, real span);
    real tau = time_constant(level + rate * span / 2.0);
    return level + rate * span - rate * tau + (start - level + rate * tau) * $exp(-span / tau);
  endfunction

  function automatic real hold_value(int side, real time_now);
    real gain = fast ? feedthrough_fast : feedthrough_fine;
    real drift = fast ? drift_fast : drift_fine;
    return held[side] + drift * (time_now - sampled_at[side]) + gain * (input_now[side] - sampled_input[side]);
  endfunction

  function automatic real output_of(int side, real time_now);
    if (!known[side] || $isunknown(fast)) return unknown();
    return tracking[side] ? held_node[side] : hold_value(side, time_now);
  endfunction

  task automatic drive_outputs();
    outp = output_of(0, now());
    outn = output_of(1, now());
  endtask

  task automatic forget(int side);
    known[side] = 0;
    tracked[side] = 0.0;
  endtask

  // bring both held nodes to the present, the inputs linear since the last event
  task automatic advance();
    real time_now = now();
    real span = time_now - last_time;
    real level[SIDES];
    level[0] = vinp;
    level[1] = vinn;
    for (int side = 0; side < SIDES; side++) begin
      if (span > 0.0) slope[side] = (level[side] - input_now[side]) / span;
      if (tracking[side] && span > 0.0 && !$isunknown(fast)) begin
        if (known[side]) begin
          held_node[side] = follow(held_node[side], input_now[side], slope[side], span);
        end else begin
          tracked[side] += span;
          if (tracked[side] > FORGET * time_constant(level[side])) begin
            held_node[side] = level[side] - slope[side] * time_constant(level[side]);
            known[side] = 1;
          end
        end
      end
      input_now[side] = level[side];
    end
    last_time = time_now;
    drive_outputs();
  endtask

  // the switch opens: the held node keeps its charge, less the pedestal, plus kT/C
  task automatic sample(int side);
    real time_now = now();
    real span = time_now - last_time;
    real level = input_now[side] + slope[side] * span;
    real value = held_node[side];
    if (!tracking[side]) return;
    if (known[side] && span > 0.0) value = follow(held_node[side], input_now[side], slope[side], span);
    held[side] = value + pedestal(edge_input[side], edge_input[side] - boost_input[side])
        + (fast ? memory_fast : memory_fine) * (edge_input[side] - last_edge_input[side]);
    last_edge_input[side] = edge_input[side];
    if (noise) held[side] += gaussian() * $sqrt(BOLTZMANN * (temperature + 273.15) / capacitance());
    sampled_at[side] = time_now;
    sampled_input[side] = level;
    tracking[side] = 0;
    drive_outputs();
  endtask

  initial begin
    random_state = seed;
    last_time = 0.0;
    for (int side = 0; side < SIDES; side++) begin
      tracking[side] = 0;
      known[side] = 0;
      tracked[side] = 0.0;
      held_node[side] = unknown();
      input_now[side] = vcm;
      slope[side] = 0.0;
      boost_input[side] = vcm;
      last_edge_input[side] = vcm;
    end
    outp = unknown();
    outn = unknown();
  end

  always @(vinp, vinn) advance();

  // keeps a static input settling
  always begin
    #(tick);
    if ($realtime - last_time * 1e12 >= tick) advance();
  end

  // track: the held node follows from where it was, in the mode that spd selects now
  always @(posedge clk) begin
    advance();
    for (int side = 0; side < SIDES; side++)
      if (known[side] && !tracking[side]) held_node[side] = hold_value(side, now());
    fast = spd;
    tracks++;
    for (int side = 0; side < SIDES; side++) begin
      tracking[side] = clk === 1'b1;
      boost_input[side] = input_now[side];
      if ($isunknown(clk) || $isunknown(fast)) forget(side);
    end
    drive_outputs();
  end

  // an undriven mode pin leaves the bank's bottom plates, and so both held values, unknown
  always @(spd)
    if ($isunknown(spd)) begin
      forget(0);
      forget(1);
      drive_outputs();
    end

  // each side samples after its own delay from the falling edge
  always @(negedge clk) begin
    advance();
    for (int side = 0; side < SIDES; side++) edge_input[side] = input_now[side];
    if ($isunknown(clk)) begin
      forget(0);
      forget(1);
    end
  end

  // a clk pulse shorter than the delay never opens the switch
  integer track_p, track_n;

  always @(negedge clk) begin
    track_p = tracks;
    #(1e12 * sampling_delay(vinp, vinp - boost_input[0]));
    if (track_p == tracks) sample(0);
  end

  always @(negedge clk) begin
    track_n = tracks;
    #(1e12 * sampling_delay(vinn, vinn - boost_input[1]));
    if (track_n == tracks) sample(1);
  end

endmodule

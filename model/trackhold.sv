`timescale 1ns/1ps

module trackhold #(
  // static curve
  parameter real c0 = 0.0,
  parameter real c1 = 1.0,
  parameter real c2 = 0.0,
  parameter real c3 = 0.0,

  // memory of the previous sample
  parameter real m1 = 0.0,
  parameter real m2 = 0.0,
  parameter real m3 = 0.0,

  // source and input switch
  parameter real rsource = 100.0,
  parameter real r0 = 0.0,
  parameter real r1 = 0.0,
  parameter real r2 = 0.0,
  parameter real rslope = 0.0,
  parameter real cs = 2.0e-12,

  // hold loop
  parameter real a11 = 0.0,
  parameter real a12 = 0.0,
  parameter real a21 = 0.0,
  parameter real a22 = 0.0,
  parameter real b1 = 0.0,
  parameter real b2 = 0.0,
  parameter real c_1 = 0.0,
  parameter real c_2 = 0.0,
  parameter real d = 1.0,
  parameter real sr_up = 1.0e12,
  parameter real sr_down = 1.0e12,
  parameter real track_offset = 0.0,

  // noise
  parameter real sigma = 0.0,
  parameter integer seed = 1,

  parameter real dt = 1.0e-9
) (
  input  real  vin,
  input  real  vcm,
  input  logic track,
  input  logic track_early,
  input  logic hold,
  output real  out
);

  // track is not used, because the sample is taken at the fall of
  // track_early

  localparam real step = dt * 1.0e9;
  localparam real max_rise = sr_up * dt;
  localparam real max_fall = sr_down * dt;

  real vin_present, vin_previous;
  real u, slope, ron, held;
  real u_previous = 0.0;
  real target, reference;
  real x1, x2, x1_next, determinant;
  integer noise_seed = seed;

  // sampling instant
  always @(negedge track_early) begin
    u = vin - vcm;
    slope = (vin_present - vin_previous) / dt;
    // the boosted gate lags the input, so rising and falling inputs see different resistances
    ron = r0 + r1 * u + r2 * u * u + rslope * slope;

    // $dist_normal returns an integer, so the standard normal is drawn in
    // millionths and scaled back
    held = vcm + c0 + c1 * u + c2 * u * u + c3 * u * u * u
           + m1 * u_previous + m2 * u_previous * u_previous + m3 * u_previous * u_previous * u_previous
           - (rsource + ron) * cs * slope
           + sigma * 1.0e-6 * $dist_normal(noise_seed, 0, 1000000);
    u_previous = u;
  end

  // The loop steps half a step off the stimulus grid, so a step never
  // coincides with a vin update or a phase edge on whole nanoseconds. It
  // starts settled at that first step, once vcm is driven.
  initial begin
    #(step / 2.0);

    reference = vcm + track_offset;
    held = reference;
    vin_present = vin;
    determinant = (1.0 - a11) * (1.0 - a22) - a12 * a21;
    x1 = ((1.0 - a22) * b1 + a12 * b2) / determinant * reference;
    x2 = (a21 * b1 + (1.0 - a11) * b2) / determinant * reference;

    forever begin
      vin_previous = vin_present;
      vin_present = vin;

      // slew-limited reference
      target = (hold === 1'b1) ? held : vcm + track_offset;
      if (target - reference > max_rise)
        reference = reference + max_rise;
      else if (reference - target > max_fall)
        reference = reference - max_fall;
      else
        reference = target;

      // state space
      out = c_1 * x1 + c_2 * x2 + d * reference;
      x1_next = a11 * x1 + a12 * x2 + b1 * reference;
      x2 = a21 * x1 + a22 * x2 + b2 * reference;
      x1 = x1_next;

      #(step);
    end
  end

endmodule

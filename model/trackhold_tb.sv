`timescale 1ns/1ps

module trackhold_tb;

  localparam real pi = 3.14159265358979323846;
  localparam real period = 500.0;

  real vin, vcm, out;
  logic track, track_early, hold;

  real frequency, amplitude;
  real offset = 0.9;
  real read_delay = 240.0e-9;
  real step = 1.0e-9;
  integer points;
  integer skip = 2;
  string file_name;
  integer file, n;

  trackhold model (.vin, .vcm, .track, .track_early, .hold, .out);

  initial begin
    if (!$value$plusargs("file=%s", file_name)
        || !$value$plusargs("frequency=%e", frequency)
        || !$value$plusargs("amplitude=%e", amplitude)
        || !$value$plusargs("points=%d", points))
      $fatal(1, "file, frequency, amplitude and points must be given");
    void'($value$plusargs("offset=%e", offset));
    void'($value$plusargs("read_delay=%e", read_delay));
    void'($value$plusargs("step=%e", step));
    void'($value$plusargs("skip=%d", skip));

    file = $fopen(file_name, "w");
    if (file == 0)
      $fatal(1, "cannot open %s", file_name);

    vcm = 0.9;

    // The phases are driven with nonblocking assignments, so vin is already
    // updated when the model sees the fall of track_early.
    fork
      forever begin
        vin = offset + amplitude * $sin(2.0 * pi * frequency * $realtime * 1.0e-9);
        #(step * 1.0e9);
      end

      forever begin
        hold <= 1'b1;
        track <= 1'b0;
        track_early <= 1'b0;
        #245 hold <= 1'b0;
        #5   track <= 1'b1;
             track_early <= 1'b1;
        #242 track_early <= 1'b0;
        #3   track <= 1'b0;
        #5;
      end
    join_none

    // reads after hold edges 1 to skip + points
    for (n = 1; n <= skip + points; n++) begin
      #(n * period + read_delay * 1.0e9 - $realtime);
      $fdisplay(file, "%.15e", out);
    end

    $fclose(file);
    $finish(0);
  end

endmodule

`timescale 1ns / 1ps

// a train of photons through the channel model after its calibration at power-up. Arrivals are a
// poisson train at RATE, or evenly SPACING apart when SPACING is above zero; the energies are the same
// in both for one SEED. Every photon, every rising edge of hit and the lowest of s plus noise in each
// photon's own window go to the file named by +out=
module train_tb #(
    parameter real VBL = 0.70,
    parameter real CF = 100e-15,
    parameter real A_REST = 0.85,
    parameter real CF2 = 157e-15,
    parameter real R2 = 1.24e6,
    parameter real RISE = 10e-9,
    parameter real K = 2.2,
    parameter real TAU = 100e-9,
    parameter real W0 = 8e6,
    parameter real Q = 0.8,
    parameter real OFFSET = 0.0,
    parameter real LSB = 1.225e-3,
    parameter real HALF = 0.5,
    parameter real DELAY = 90e-9,
    parameter real STEP = 1e-9,

    parameter integer PHOTONS = 5000,
    parameter real RATE = 1e6,
    parameter real SPACING = 0.0,
    parameter bit LINE_ONLY = 1'b0,
    parameter integer SEED = 1,
    parameter real LINE_KEV = 59.3,
    parameter real LINE_SHARE = 0.25,
    parameter real LOW_KEV = 20.0,
    parameter real HIGH_KEV = 160.0,
    parameter real PAIR_EV = 4.43,
    parameter real EDGE = 5e-9,
    parameter real LEAKAGE = 50e-12,
    parameter real THRESHOLD_E = 3000.0,
    parameter real GAIN = 9.7e-6,
    parameter real SERIES = 0.0,
    parameter real PARALLEL = 0.0,
    parameter integer NOISE_SEED = 2,
    parameter real NOISE_STEP = 4e-9,
    parameter real WINDOW = 700e-9,
    parameter real SETTLE = 5e-6,
    parameter real FINISH = 5e-6
);

  localparam real ELECTRON = 1.602176634e-19;
  localparam real MODULUS = 2147483647.0;
  localparam real NS = 1e9;

  // channel
  real i_in = LEAKAGE, vth = VBL - THRESHOLD_E * GAIN, noise, s;
  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b1;
  logic hit, done;
  logic [4:0] trim;

  channel_model #(
      .VBL(VBL), .CF(CF), .A_REST(A_REST), .CF2(CF2), .R2(R2), .RISE(RISE), .K(K), .TAU(TAU), .W0(W0), .Q(Q),
      .OFFSET(OFFSET), .LSB(LSB), .HALF(HALF), .DELAY(DELAY), .STEP(STEP)
  ) channel (.i_in, .vth, .noise, .clk, .rst_n, .cal_en, .s, .hit, .done, .trim);

  noise_model #(
      .CF2(CF2), .R2(R2), .RISE(RISE), .K(K), .TAU(TAU), .W0(W0), .Q(Q),
      .SERIES(SERIES), .PARALLEL(PARALLEL), .SEED(NOISE_SEED), .STEP(NOISE_STEP)
  ) noise_source (.noise);

  // power-up: 10 MHz clock until a little after done, reset released at 2 us
  initial #2000 rst_n = 1'b1;

  initial begin
    while (done !== 1'b1) #50 clk = !clk;
    repeat (8) #50 clk = !clk;
  end

  // photons: energies and arrivals from two streams of park and miller's generator, so that the
  // energies do not depend on the arrivals
  real energy_state = SEED, arrival_state = SEED + 7919;

  function automatic real advance(input real state);
    real product = state * 48271.0;
    return product - MODULUS * $floor(product / MODULUS);
  endfunction

  function real energy_draw();
    energy_state = advance(energy_state);
    return energy_state / MODULUS;
  endfunction

  function real arrival_draw();
    arrival_state = advance(arrival_state);
    return arrival_state / MODULUS;
  endfunction

  real arrival[0:PHOTONS];
  real electrons[0:PHOTONS-1];
  logic line[0:PHOTONS-1];
  real lowest[0:PHOTONS-1];
  real start, baseline, settling, last, energy;
  integer photon, photons = 0;
  logic in_line;

  // continuum falling linearly to zero at HIGH_KEV, and the line; LINE_ONLY keeps the line's photons
  initial begin
    if (SEED < 1 || SEED + 7919 >= MODULUS) $fatal(1, "seed %0d out of range", SEED);
    repeat (PHOTONS) begin
      in_line = energy_draw() < LINE_SHARE;
      energy = in_line ? LINE_KEV : HIGH_KEV - (HIGH_KEV - LOW_KEV) * $sqrt(energy_draw());
      if (in_line || !LINE_ONLY) begin
        line[photons] = in_line;
        electrons[photons] = energy * 1e3 / PAIR_EV;
        photons++;
      end
    end
  end

  // edges of hit once the train runs
  localparam integer EDGES = 4 * PHOTONS + 100;
  real rising[0:EDGES-1];
  integer edges = 0, overflow = 0;
  logic running = 1'b0;

  always @(posedge hit)
    if (running) begin
      if (edges < EDGES) rising[edges] = $realtime / NS;
      else overflow++;
      edges++;
    end

  // charge over each step of the csa, and the lowest of s plus noise within each photon's window. The
  // loop runs half a step after the model's steps, so it reads settled values and sets the next input,
  // and it touches the photon arrays only near an arrival, because Icarus is slow at indexing
  integer first = 0, current = -1, index;
  real now, begin_at, end_at, overlap, charge, window_end, sample, low, next, finish;
  real tick = STEP * NS, power = 0.0;
  integer steps = 0;

  initial begin
    wait (done);
    #((SETTLE - 1e-6) * NS);
    settling = s;
    #(1e-6 * NS);
    start = $realtime / NS + 0.5 * STEP;
    baseline = s;
    last = start;
    for (photon = 0; photon < photons; photon++) begin
      last += SPACING > 0.0 ? SPACING : -$ln(arrival_draw()) / RATE;
      arrival[photon] = last;
    end
    finish = last + WINDOW + FINISH;
    arrival[photons] = finish;
    running = 1'b1;

    #(0.5 * tick);
    now = $realtime / NS;
    next = arrival[0];
    window_end = start;
    low = VBL + 1.0;
    while (now < finish) begin
      begin_at = now + 0.5 * STEP;
      end_at = begin_at + STEP;

      if (end_at > arrival[first]) begin
        charge = 0.0;
        for (index = first; index < photons && arrival[index] < end_at; index++) begin
          overlap = (end_at < arrival[index] + EDGE ? end_at : arrival[index] + EDGE)
              - (begin_at > arrival[index] ? begin_at : arrival[index]);
          if (overlap > 0.0) charge += electrons[index] * overlap / EDGE;
          else if (index == first) first++;
        end
        i_in = LEAKAGE + charge * ELECTRON / STEP;
      end

      if (now >= next) begin
        if (current >= 0) lowest[current] = low;
        while (now >= arrival[current+1]) current++;
        next = arrival[current+1];
        window_end = arrival[current] + WINDOW < next ? arrival[current] + WINDOW : next;
        low = VBL + 1.0;
      end
      sample = s + noise;
      if (sample < low && now < window_end) low = sample;
      power += noise * noise;
      steps++;

      #(tick);
      now += STEP;
    end
    lowest[current] = low;
    running = 1'b0;
    report();
    $finish;
  end

  integer file;
  string path;

  task automatic report();
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "trim %0d", trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]));
    $fdisplay(file, "start_s %.9e", start);
    $fdisplay(file, "baseline_v %.9e", baseline);
    $fdisplay(file, "settling_v %.9e", baseline - settling);
    $fdisplay(file, "threshold_v %.9e", VBL - vth);
    $fdisplay(file, "end_s %.9e", finish);
    $fdisplay(file, "noise_v %.9e", $sqrt(power / steps));
    for (photon = 0; photon < photons; photon++)
      $fdisplay(file, "photon %.9e %.3f %0d %.9e", arrival[photon], electrons[photon], line[photon],
                baseline - lowest[photon]);
    if (overflow) $fatal(1, "%0d edges of hit past room for %0d", edges, EDGES);
    for (index = 0; index < edges; index++) $fdisplay(file, "edge %.9e", rising[index]);
    $fdisplay(file, "end %0d %0d", photons, edges);
    $fclose(file);
  endtask

endmodule

// -----------------------------------------------------------------------------
// logic_bench.sv  self-checking controller bench around the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_bench;

  localparam real Period     = 20.0;
  localparam real Reference  = 1.2;
  localparam int  Units      = 256;
  localparam int  EdgeHold   = 12;
  localparam int  EdgeResult = 48;
  localparam int  EdgeLast   = 49;
  localparam int  Reported   = 20;

  // input positions in a row for the late file, in LSB above its first level
  localparam real LateOffsets [9] = '{0.1, 0.9, 1.1, 1.5, 1.9, 7.1, 7.9, 15.1, 15.9};

  // ---------------------------------------------------------------------------
  // Model
  // ---------------------------------------------------------------------------

  real        vin  = 0.0;
  real        vref = Reference;
  logic       clk  = 1'b0;
  logic       rst_n, pd, start;
  logic [7:0] code;
  logic       done, ready;

  kerbstep_model dut (.vin, .vref, .clk, .rst_n, .pd, .start, .code, .done, .ready);

  always #(Period/2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  // The expected codes hold only for an ideal file, so anything else stops
  // the run instead of counting failures.
  real lsb;
  bit  late;

  initial begin
    string path, line, key;
    int    file, index, fields, units;
    real   value, unit_first, unit_sum, ramp_par, strobe_delay;
    real   delay_low, delay_high, delay_small, delay_large;
    real   sampled [2][5];
    bit    ideal;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "logic_bench: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "logic_bench: cannot open %s", path);

    ideal        = 1'b1;
    units        = 0;
    unit_first   = 0.0;
    unit_sum     = 0.0;
    ramp_par     = -1.0;
    strobe_delay = -1.0;
    delay_low    = 1e9;
    delay_high   = -1.0;
    delay_small  = 1e9;
    delay_large  = -1.0;
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      fields = $sscanf(line, "%s %d %f", key, index, value);
      if (fields != 3)
        $fatal(1, "logic_bench: unreadable line in %s: %s", path, line);
      if (key == "unit_ff") begin
        if (units == 0)
          unit_first = value;
        ideal &= value == unit_first;
        unit_sum += value;
        units++;
      end else if ((key == "sampler_vin_v" || key == "sampler_hold_v") && index >= 0 && index < 5) begin
        sampled[key == "sampler_hold_v"][index] = value;
      end else if (key == "ramp_par_ff") begin
        ramp_par = value;
      end else if (key == "strobe_delay_ns") begin
        strobe_delay = value;
      end else if (key == "cmp_delay_ns") begin
        delay_low  = value < delay_low ? value : delay_low;
        delay_high = value > delay_high ? value : delay_high;
        if (index % 4 == 0)
          delay_small = value < delay_small ? value : delay_small;
        else
          delay_large = value > delay_large ? value : delay_large;
      end else if (key == "ramp_par_slope_ff_v" || key == "cmp_offset_mv"
                   || key == "kick_ramp_fc" || key == "kick_hold_fc" || key == "ramp_reset_mv") begin
        ideal &= value == 0.0;
      end else if (key == "settle_tau_ns" || key == "step_delay_ns") begin
        ideal &= value < 0.5;
      end
    end
    $fclose(file);

    for (int level = 0; level < 5; level++)
      ideal &= sampled[0][level] == sampled[1][level];
    if (units != Units || ramp_par < 0.0 || strobe_delay < 0.0 || delay_high < 0.0 || !ideal)
      $fatal(1, "logic_bench: %s is not an ideal parameter file", path);
    lsb = Reference*unit_first/(unit_sum + ramp_par);

    // A decision is on time when it resolves within the low half. In the late
    // file only the smallest overdrive's delays pass the capture edge, so
    // decisions within about 0.28 LSB of the ramp are lost and the rest are
    // on time.
    if (strobe_delay + delay_high < Period/2.0 - 1.0)
      late = 1'b0;
    else if (strobe_delay + delay_small > Period/2.0 + 5.0 && strobe_delay + delay_large < Period/2.0 - 5.0)
      late = 1'b1;
    else
      $fatal(1, "logic_bench: decisions of %s are neither all on time nor lost only at small overdrive", path);
    $display("lsb_mv = %.6f", 1000.0*lsb);
  end

  // ---------------------------------------------------------------------------
  // Failures and counts
  // ---------------------------------------------------------------------------

  int failures      = 0;
  int frames        = 0;
  int codes_checked = 0;
  int step_backs    = 0;
  int cut_frames    = 0;
  int wakeups       = 0;
  int repeated_done = 0;
  int code_frames [Units];

  initial
    foreach (code_frames[index])
      code_frames[index] = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= Reported)
      $display("FAIL at %.1f ns: %s", $realtime, message);
  endtask

  // ---------------------------------------------------------------------------
  // Expected codes
  // ---------------------------------------------------------------------------

  // ramp of a level in units against the held input
  function automatic bit above(input int level, input real input_v);
    return level*lsb > input_v;
  endfunction

  function automatic int ideal_code(input real input_v);
    int level;

    level = 0;
    while (level < Units && !above(level + 1, input_v))
      level++;
    return level > 255 ? 255 : level;
  endfunction

  // A lost decision leaves the one before it. Inputs sit 0.1, 0.5 or 0.9 LSB
  // above a level, so only the strobe on the level next to the input is
  // lost. Its predecessor is the level below (no trip), except on the first
  // fine level of a row, which follows the speculative coarse strobe (a
  // trip). So 0.9 LSB above a level reads one code high and 0.1 LSB above
  // the first unit of a row one code low.
  function automatic int late_code(input real input_v);
    real position, fraction;
    int  floor_level;

    position = input_v/lsb;
    if (position < 0.0)
      return 0;
    floor_level = $rtoi(position);
    fraction    = position - floor_level;
    if (floor_level >= 255)
      return 255;
    if (fraction > 0.8)
      return floor_level % 16 == 0 ? floor_level : floor_level + 1;
    if (fraction < 0.2)
      return floor_level % 16 == 1 ? floor_level - 1 : floor_level;
    return floor_level;
  endfunction

  // Raised units after each edge, from the frame table: one row a cycle from
  // e13, at e(14+K) back to K-1 rows and unit 0 of row K-1, one unit a cycle
  // until the trip is acted on two edges after it is raised, and none at e48.
  function automatic int expected_raised(input int position, input real input_v);
    int rows, fine_start, found_level;

    if (position <= EdgeHold || position >= EdgeResult)
      return 0;
    rows = 1;
    while (rows <= 16 && !above(16*rows, input_v))
      rows++;
    if (rows > 16 || position <= 13 + rows)
      return position - 12 >= 16 ? Units : 16*(position - 12);
    fine_start  = 16*(rows - 1) + 1;
    found_level = ideal_code(input_v) + 2;
    if (fine_start + position - 14 - rows < found_level)
      found_level = fine_start + position - 14 - rows;
    return found_level > Units ? Units : found_level;
  endfunction

  // ---------------------------------------------------------------------------
  // Monitor
  // ---------------------------------------------------------------------------

  // Inputs are taken at the rising edge (the bench never moves them there)
  // and outputs at the falling edge, where they are settled. pd released in
  // the high half gives no gated edge until the next full cycle, so the
  // fourth edge after release holds in either half.
  bit  run_edge, start_edge;
  bit  ready_before     = 1'b0;
  int  since_release    = 0;
  int  position         = -1;
  int  frames_started   = 0;
  int  frames_ended     = 0;
  int  wake_edge        = 0;
  real frame_input;
  int  raised [EdgeLast+1];
  logic [7:0] code_held = 8'd0;
  int  code_last_frame  = -1;

  always @(posedge clk) begin
    run_edge   = rst_n === 1'b1 && pd === 1'b0;
    start_edge = start === 1'b1;
  end

  always @(negedge clk) begin
    bit run_now, synced;
    int expected;

    run_now = rst_n === 1'b1 && pd === 1'b0;

    // the edge just passed
    since_release = run_edge ? since_release + 1 : 0;
    if (run_edge && ready_before && start_edge) begin
      if (position >= 0 && position < EdgeLast)
        fail($sformatf("a frame started at e%0d of the last", position));
      position  = 0;
      wake_edge = since_release;
      frames_started++;
      if (since_release < 4)
        fail($sformatf("a frame started %0d edges after release", since_release));
    end else if (run_edge && position >= 0) begin
      position = position == EdgeLast ? -1 : position + 1;
    end
    if (!(run_edge && run_now) && position >= 0) begin
      if (position < EdgeResult) begin
        cut_frames++;
        frames_ended++;
      end
      position = -1;
    end
    if (position >= 0)
      raised[position] = Units - $countones(dut.ctrl.u_b);
    if (position == EdgeHold)
      frame_input = vin;

    // done, ready and code
    if (done !== (position == EdgeResult))
      fail($sformatf("done %b at frame position %0d", done, position));
    synced = since_release >= 3;
    if (ready !== (run_now && synced && (position < 0 || position == EdgeLast)))
      fail($sformatf("ready %b at frame position %0d, %0d edges after release",
                     ready, position, since_release));
    if (rst_n === 1'b0) begin
      if (code !== 8'd0)
        fail($sformatf("code %0d with rst_n low", code));
      code_held = 8'd0;
    end else if (position == EdgeResult) begin
      frames++;
      frames_ended++;
      expected = late ? late_code(frame_input) : ideal_code(frame_input);
      codes_checked++;
      if (code !== expected[7:0])
        fail($sformatf("code %0d for %.6f V, expected %0d", code, frame_input, expected));
      else
        code_frames[expected]++;
      if (code === code_held && code_last_frame >= 0)
        repeated_done++;
      code_held = code;
      code_last_frame = int'(code);
      if (!late)
        check_raised(frame_input);
    end else if (code !== code_held) begin
      fail($sformatf("code moved from %0d to %0d at frame position %0d", code_held, code, position));
      code_held = code;
    end

    ready_before = ready === 1'b1;
  end

  task automatic check_raised(input real input_v);
    int expected;
    bit good;

    good = 1'b1;
    for (int position_index = 0; position_index <= EdgeResult; position_index++) begin
      expected = expected_raised(position_index, input_v);
      if (raised[position_index] != expected && good) begin
        fail($sformatf("%0d units raised at e%0d for %.6f V, expected %0d",
                       raised[position_index], position_index, input_v, expected));
        good = 1'b0;
      end
    end
    if (good)
      step_backs++;
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus tasks
  // ---------------------------------------------------------------------------

  // between edges: a quarter cycle into the high or the low half
  task automatic high_half();
    @(posedge clk);
    #(Period/4.0);
  endtask

  task automatic low_half();
    @(negedge clk);
    #(Period/4.0);
  endtask

  // the input of the next frame, set at its e0 while the sampler tracks
  task automatic convert(input real input_v);
    int target;

    target = frames_started + 1;
    wait (frames_started >= target);
    if (frames_started != target)
      fail("a frame started without its input");
    vin = input_v;
  endtask

  task automatic finish_frames();
    high_half();
    start = 1'b0;
    wait (frames_ended >= frames_started);
    repeat (3) high_half();
  endtask

  // A frame cut after edge e(at) by pd or rst_n, start held through it, and
  // the next frame expected at the fourth edge after release.
  task automatic cut_and_wake(input real cut_v, input int at, input bit by_reset,
                              input bit assert_high, input bit release_high, input real next_v);
    int  started;

    high_half();
    start = 1'b1;
    convert(cut_v);
    if (assert_high) begin
      wait (position == at - 1);
      high_half();
    end else begin
      wait (position == at);
      #(Period/4.0);
    end
    if (by_reset)
      rst_n = 1'b0;
    else
      pd = 1'b1;
    repeat (6) high_half();
    if (!release_high)
      low_half();
    started = frames_started;
    rst_n   = 1'b1;
    pd      = 1'b0;
    convert(next_v);
    if (frames_started != started + 1 || wake_edge != 4)
      fail($sformatf("first frame after release at edge %0d", wake_edge));
    else
      wakeups++;
    finish_frames();
  endtask

  // ---------------------------------------------------------------------------
  // Runs
  // ---------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    pd    = 1'b0;
    start = 1'b1;
    #1;
    if (late)
      late_run();
    else
      ideal_run();
    #(Period);
    $display("frames = %0d", frames);
    $display("codes_checked = %0d", codes_checked);
    if (!late) begin
      $display("codes_with_4_inputs = %0d", count_codes(4));
      $display("step_backs = %0d", step_backs);
      $display("cut_frames = %0d", cut_frames);
      $display("wakeups = %0d", wakeups);
    end
    $display("repeated_done = %0d", repeated_done);
    $display("failures = %0d", failures);
    $finish;
  end

  function automatic int count_codes(input int least);
    int covered;

    covered = 0;
    foreach (code_frames[index])
      if (code_frames[index] >= least)
        covered++;
    return covered;
  endfunction

  initial begin
    #(3.0e6);
    $fatal(1, "logic_bench: no end after 3 ms");
  end

  task automatic ideal_run();
    int started;

    // first frame at the fourth edge after reset
    repeat (3) high_half();
    low_half();
    rst_n = 1'b1;
    convert(0.125*lsb);
    if (wake_edge != 4)
      fail($sformatf("first frame after reset at edge %0d", wake_edge));
    else
      wakeups++;

    // fine sweep, four inputs a code
    for (int level = 0; level < Units; level++)
      for (int step = 0; step < 4; step++)
        if (level != 0 || step != 0)
          convert((level + 0.125 + 0.25*step)*lsb);

    // each row boundary from below and above
    for (int boundary = 16; boundary <= Units; boundary += 16) begin
      convert((boundary - 0.1)*lsb);
      convert((boundary + 0.1)*lsb);
    end

    // below zero and above full scale
    convert(-0.2);
    convert(-0.1*lsb);
    convert((Units + 0.1)*lsb);
    convert(vref);
    convert(1.5);

    // back-to-back frames on one input
    repeat (6)
      convert(0.5);
    finish_frames();

    // pd while idle keeps the code
    high_half();
    pd = 1'b1;
    repeat (5) high_half();
    low_half();
    pd = 1'b0;
    repeat (5) high_half();

    // frames cut by pd and rst_n, released in the low half
    cut_and_wake(0.9, 3, 1'b0, 1'b1, 1'b0, 0.2);
    cut_and_wake(0.1, 20, 1'b0, 1'b0, 1'b0, 0.7);
    cut_and_wake(0.3, 40, 1'b0, 1'b1, 1'b0, 0.05);
    cut_and_wake(1.0, 47, 1'b0, 1'b0, 1'b0, 0.6);
    cut_and_wake(0.4, 25, 1'b1, 1'b1, 1'b0, 0.8);
    cut_and_wake(0.8, 47, 1'b1, 1'b0, 1'b0, 0.35);

    // released in the high half
    cut_and_wake(0.6, 30, 1'b0, 1'b0, 1'b1, 0.45);
    cut_and_wake(0.25, 10, 1'b0, 1'b1, 1'b1, 0.95);
    cut_and_wake(0.7, 33, 1'b1, 1'b1, 1'b1, 0.15);
  endtask

  task automatic late_run();
    repeat (3) high_half();
    low_half();
    rst_n = 1'b1;

    // near every kind of level in each row, then the range ends
    for (int row = 0; row < 16; row++)
      foreach (LateOffsets[index])
        convert((16*row + LateOffsets[index])*lsb);
    convert(-0.05);
    convert((Units + 0.5)*lsb);
    repeat (3)
      convert(100.9*lsb);
    finish_frames();
  endtask

endmodule

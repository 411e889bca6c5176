// -----------------------------------------------------------------------------
// kerbstep_model.sv  timed behavioural model of the converter
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module kerbstep_model (
  input  real        vin,
  input  real        vref,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,
  output logic [7:0] code,
  output logic       done,
  output logic       ready
);

  localparam int Units    = 256;
  localparam int Levels   = 7;
  localparam int Sampled  = 5;
  localparam int Drives   = 4;
  localparam int Commons  = 3;

  // ---------------------------------------------------------------------------
  // Parameters from the block runs
  // ---------------------------------------------------------------------------

  real sampler_vin_v       [Sampled];
  real sampler_hold_v      [Sampled];
  real hold_cap_ff;
  real unit_ff             [Units];
  real ramp_par_ff;
  real ramp_par_slope_ff_v;
  real settle_tau_ns;
  real step_delay_ns;
  real strobe_delay_ns;
  real cmp_vcm_v           [Levels];
  real cmp_offset_mv       [Levels];
  real cmp_overdrive_mv    [Drives];
  real cmp_delay_vcm_v     [Commons];
  real cmp_delay_ns        [Commons*Drives];
  real kick_ramp_fc        [2];
  real kick_hold_fc        [2];
  real ramp_reset_mv;

  // Every entry must be present once, so a short or garbled file stops the run
  localparam int Entries = 2*Sampled + 1 + Units + 5 + 2*Levels + Drives + Commons
                           + Commons*Drives + 5;

  int  entries_read;
  bit  seen [Entries];

  // Icarus compares strings only with ==, so keys are looked up in order
  localparam int Keys = 17;

  function automatic int key_number(input string key);
    if (key == "sampler_vin_v")       return 0;
    if (key == "sampler_hold_v")      return 1;
    if (key == "hold_cap_ff")         return 2;
    if (key == "unit_ff")             return 3;
    if (key == "ramp_par_ff")         return 4;
    if (key == "ramp_par_slope_ff_v") return 5;
    if (key == "settle_tau_ns")       return 6;
    if (key == "step_delay_ns")       return 7;
    if (key == "strobe_delay_ns")     return 8;
    if (key == "cmp_vcm_v")           return 9;
    if (key == "cmp_offset_mv")       return 10;
    if (key == "cmp_overdrive_mv")    return 11;
    if (key == "cmp_delay_vcm_v")     return 12;
    if (key == "cmp_delay_ns")        return 13;
    if (key == "kick_ramp_fc")        return 14;
    if (key == "ramp_reset_mv")       return 16;
    if (key == "kick_hold_fc")        return 15;
    return -1;
  endfunction

  task automatic store(input int key, input int index, input real value);
    case (key)
      0  : sampler_vin_v[index]    = value;
      1  : sampler_hold_v[index]   = value;
      2  : hold_cap_ff             = value;
      3  : unit_ff[index]          = value;
      4  : ramp_par_ff             = value;
      5  : ramp_par_slope_ff_v     = value;
      6  : settle_tau_ns           = value;
      7  : step_delay_ns           = value;
      8  : strobe_delay_ns         = value;
      9  : cmp_vcm_v[index]        = value;
      10 : cmp_offset_mv[index]    = value;
      11 : cmp_overdrive_mv[index] = value;
      12 : cmp_delay_vcm_v[index]  = value;
      13 : cmp_delay_ns[index]     = value;
      14 : kick_ramp_fc[index]     = value;
      15 : kick_hold_fc[index]     = value;
      16 : ramp_reset_mv           = value;
      default: ;
    endcase
  endtask

  // size of each key, and its first slot in the list of entries seen
  function automatic int size_of(input int key);
    case (key)
      0  : return Sampled;
      1  : return Sampled;
      2  : return 1;
      3  : return Units;
      4  : return 1;
      5  : return 1;
      6  : return 1;
      7  : return 1;
      8  : return 1;
      9  : return Levels;
      10 : return Levels;
      11 : return Drives;
      12 : return Commons;
      13 : return Commons*Drives;
      14 : return 2;
      15 : return 2;
      16 : return 1;
      default: return 0;
    endcase
  endfunction

  function automatic int first_slot(input int key);
    int slot;

    slot = 0;
    for (int earlier = 0; earlier < key; earlier++)
      slot += size_of(earlier);
    return slot;
  endfunction

  initial begin
    string path, line, name;
    int    file, index, fields, key;
    real   value;

    entries_read = 0;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "kerbstep_model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "kerbstep_model: cannot open %s", path);

    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      fields = $sscanf(line, "%s %d %f", name, index, value);
      if (fields != 3)
        $fatal(1, "kerbstep_model: unreadable line in %s: %s", path, line);
      key = key_number(name);
      if (key < 0)
        $fatal(1, "kerbstep_model: unknown parameter %s", name);
      if (index < 0 || index >= size_of(key))
        $fatal(1, "kerbstep_model: index %0d out of range for %s", index, name);
      if (seen[first_slot(key) + index])
        $fatal(1, "kerbstep_model: %s %0d given twice in %s", name, index, path);
      seen[first_slot(key) + index] = 1'b1;
      store(key, index, value);
      entries_read++;
    end
    $fclose(file);

    if (entries_read != Entries)
      $fatal(1, "kerbstep_model: %s holds %0d entries, not %0d", path, entries_read, Entries);
    if (!(settle_tau_ns > 0.0) || !(hold_cap_ff > 0.0) || !(cmp_overdrive_mv[0] > 0.0))
      $fatal(1, "kerbstep_model: %s needs positive settle_tau_ns, hold_cap_ff and overdrives", path);
  end

  // ---------------------------------------------------------------------------
  // Controller and macro clock
  // ---------------------------------------------------------------------------

  logic         cmp;
  logic         smp, rst, comp_en;
  logic [15:0]  row, unit;
  logic [255:0] u_b;
  logic         clk_gated, clk_enable;

  // The macro stops its clock ahead of the buffer tree in power-down. The
  // gate's latch is open only while clk is low, as in the kit's dlclkp cell.
  always_latch begin
    if (!clk)
      clk_enable = ~pd;
  end

  assign clk_gated = clk & clk_enable;

  kerbstep_ctrl ctrl (
    .clk(clk_gated), .rst_n, .pd, .start, .cmp, .code, .done, .ready,
    .smp, .rst, .comp_en, .row, .unit, .u_b
  );

  // ---------------------------------------------------------------------------
  // Sampler
  // ---------------------------------------------------------------------------

  // vhold = gain * vin + pedestal(vin), the pedestal taken piecewise
  // linear between the characterised levels and held beyond them
  function automatic real sampler_gain();
    return (sampler_hold_v[Sampled-1] - sampler_hold_v[0])
           / (sampler_vin_v[Sampled-1] - sampler_vin_v[0]);
  endfunction

  function automatic real pedestal(input real level);
    real gain, low, high, weight;
    int  segment;

    gain = sampler_gain();
    if (level <= sampler_vin_v[0])
      return sampler_hold_v[0] - gain*sampler_vin_v[0];
    if (level >= sampler_vin_v[Sampled-1])
      return sampler_hold_v[Sampled-1] - gain*sampler_vin_v[Sampled-1];
    segment = 0;
    while (level > sampler_vin_v[segment+1])
      segment++;
    low    = sampler_hold_v[segment]   - gain*sampler_vin_v[segment];
    high   = sampler_hold_v[segment+1] - gain*sampler_vin_v[segment+1];
    weight = (level - sampler_vin_v[segment])
             / (sampler_vin_v[segment+1] - sampler_vin_v[segment]);
    return low + weight*(high - low);
  endfunction

  real vhold_held;
  real hold_charge_fc;

  always @(negedge smp)
    vhold_held = sampler_gain()*vin + pedestal(vin);

  function automatic real vhold();
    return vhold_held + hold_charge_fc/hold_cap_ff;
  endfunction

  // ---------------------------------------------------------------------------
  // Ramp
  // ---------------------------------------------------------------------------

  // Charge on the floating top plate, from its reset level V0 (the reset
  // switch leaves a little charge as it opens) with every bottom plate at VSS:
  //   Q(V) = (C_units + C_par0) V + C_slope V^2 / 2
  //   Q(V) - Q(V0) = vref sum(C_raised) + Q_kick
  function automatic real stored_fc(input real level);
    real linear;

    linear = ramp_par_ff;
    foreach (unit_ff[index])
      linear += unit_ff[index];
    return linear*level + 0.5*ramp_par_slope_ff_v*level*level;
  endfunction

  function automatic real ramp_solve(input real raised_ff, input real charge_fc);
    real linear, right;

    linear = ramp_par_ff;
    foreach (unit_ff[index])
      linear += unit_ff[index];
    right = vref*raised_ff + charge_fc + stored_fc(ramp_reset_mv/1000.0);
    if (ramp_par_slope_ff_v == 0.0)
      return right/linear;
    return (-linear + $sqrt(linear*linear + 2.0*ramp_par_slope_ff_v*right))
           / ramp_par_slope_ff_v;
  endfunction

  function automatic real raised_ff(input logic [255:0] lines);
    real sum;

    sum = 0.0;
    for (int index = 0; index < Units; index++)
      if (!lines[index])
        sum += unit_ff[index];
    return sum;
  endfunction

  real ramp_from, ramp_to, ramp_charge_fc, ramp_raised_ff;
  real step_time;

  // each step settles exponentially from where the last one had reached
  function automatic real ramp_at(input real now);
    return ramp_to + (ramp_from - ramp_to)*$exp(-(now - step_time)/settle_tau_ns);
  endfunction

  task automatic ramp_step();
    ramp_from      = ramp_at($realtime);
    ramp_raised_ff = raised_ff(u_b);
    ramp_to        = ramp_solve(ramp_raised_ff, ramp_charge_fc);
    step_time      = $realtime;
  endtask

  initial begin
    ramp_from      = 0.0;
    ramp_to        = 0.0;
    ramp_charge_fc = 0.0;
    ramp_raised_ff = 0.0;
    hold_charge_fc = 0.0;
    vhold_held     = 0.0;
    step_time      = 0.0;
  end

  // unit lines and reset switch act a driver delay after the clock edge
  always @(posedge clk_gated or posedge pd or negedge rst_n) begin
    #(step_delay_ns);
    if (rst) begin
      ramp_charge_fc = 0.0;
      ramp_from      = ramp_reset_mv/1000.0;
      ramp_to        = ramp_reset_mv/1000.0;
      step_time      = $realtime;
    end else if (raised_ff(u_b) != ramp_raised_ff) begin
      ramp_step();
    end
  end

  // the sampler clears the kick on the hold node while it tracks
  always @(posedge smp)
    hold_charge_fc = 0.0;

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------

  // Offset against common mode, shape-preserving cubic (Fritsch-Carlson)
  // through the seven levels, held flat outside them
  function automatic real pchip(input real x);
    real slope [Levels-1];
    real tangent [Levels];
    real h, t, a, b;
    int  segment;

    if (x <= cmp_vcm_v[0])
      return cmp_offset_mv[0];
    if (x >= cmp_vcm_v[Levels-1])
      return cmp_offset_mv[Levels-1];

    for (int k = 0; k < Levels-1; k++)
      slope[k] = (cmp_offset_mv[k+1] - cmp_offset_mv[k]) / (cmp_vcm_v[k+1] - cmp_vcm_v[k]);
    tangent[0]        = slope[0];
    tangent[Levels-1] = slope[Levels-2];
    for (int k = 1; k < Levels-1; k++)
      tangent[k] = slope[k-1]*slope[k] <= 0.0 ? 0.0 : (slope[k-1] + slope[k])/2.0;
    for (int k = 0; k < Levels-1; k++) begin
      if (slope[k] == 0.0) begin
        tangent[k]   = 0.0;
        tangent[k+1] = 0.0;
      end else begin
        a = tangent[k]/slope[k];
        b = tangent[k+1]/slope[k];
        if (a*a + b*b > 9.0) begin
          tangent[k]   = 3.0*a/$sqrt(a*a + b*b)*slope[k];
          tangent[k+1] = 3.0*b/$sqrt(a*a + b*b)*slope[k];
        end
      end
    end

    segment = 0;
    while (x > cmp_vcm_v[segment+1])
      segment++;
    h = cmp_vcm_v[segment+1] - cmp_vcm_v[segment];
    t = (x - cmp_vcm_v[segment])/h;
    return (2*t*t*t - 3*t*t + 1)*cmp_offset_mv[segment]
           + (t*t*t - 2*t*t + t)*h*tangent[segment]
           + (-2*t*t*t + 3*t*t)*cmp_offset_mv[segment+1]
           + (t*t*t - t*t)*h*tangent[segment+1];
  endfunction

  // Decision delay against overdrive: linear in log(overdrive) between the
  // characterised points, extended along the first segment below them as a
  // regenerative latch does, and linear in common mode between its levels
  function automatic real delay_at(input int level, input real overdrive_mv);
    real x, x0, x1, y0, y1;
    int  segment;

    x = $ln(overdrive_mv > 1e-6 ? overdrive_mv : 1e-6);
    if (overdrive_mv >= cmp_overdrive_mv[Drives-1])
      return cmp_delay_ns[Drives*level + Drives-1];
    segment = 0;
    while (segment < Drives-2 && overdrive_mv > cmp_overdrive_mv[segment+1])
      segment++;
    x0 = $ln(cmp_overdrive_mv[segment]);
    x1 = $ln(cmp_overdrive_mv[segment+1]);
    y0 = cmp_delay_ns[Drives*level + segment];
    y1 = cmp_delay_ns[Drives*level + segment+1];
    return y0 + (x - x0)*(y1 - y0)/(x1 - x0);
  endfunction

  function automatic real decision_delay(input real common, input real overdrive_mv);
    real weight;
    int  level;

    if (common <= cmp_delay_vcm_v[0])
      return delay_at(0, overdrive_mv);
    if (common >= cmp_delay_vcm_v[Commons-1])
      return delay_at(Commons-1, overdrive_mv);
    level = 0;
    while (common > cmp_delay_vcm_v[level+1])
      level++;
    weight = (common - cmp_delay_vcm_v[level])
             / (cmp_delay_vcm_v[level+1] - cmp_delay_vcm_v[level]);
    return (1.0 - weight)*delay_at(level, overdrive_mv) + weight*delay_at(level+1, overdrive_mv);
  endfunction

  // The output latch holds the last decision until a new one resolves. The
  // comparator resets at the capture edge, so a decision that has not
  // resolved by then is lost and the previous one is captured.
  int  strobes, captures;
  real ramp_strobe, hold_strobe, overdrive_mv, delay_ns;
  logic decision;

  initial begin
    cmp      = 1'b0;
    strobes  = 0;
    captures = 0;
  end

  always @(posedge clk_gated)
    captures++;

  always @(negedge clk_gated) begin
    if (comp_en) begin
      #(strobe_delay_ns);
      strobes++;
      ramp_strobe  = ramp_at($realtime);
      hold_strobe  = vhold();
      overdrive_mv = 1000.0*(ramp_strobe - hold_strobe) - pchip(hold_strobe);
      decision     = overdrive_mv > 0.0;
      delay_ns     = decision_delay(hold_strobe, overdrive_mv < 0.0 ? -overdrive_mv : overdrive_mv);

      // kick left on both floating nodes; the ramp's own settling goes on
      ramp_charge_fc += kick_ramp_fc[decision];
      hold_charge_fc += kick_hold_fc[decision];
      ramp_from       = ramp_strobe + kick_ramp_fc[decision]/ramp_capacitance_ff(ramp_strobe);
      ramp_to         = ramp_solve(ramp_raised_ff, ramp_charge_fc);
      step_time       = $realtime;

      resolve(strobes, captures, decision, delay_ns);
    end
  end

  function automatic real ramp_capacitance_ff(input real level);
    real sum;

    sum = ramp_par_ff + ramp_par_slope_ff_v*level;
    foreach (unit_ff[index])
      sum += unit_ff[index];
    return sum;
  endfunction

  task automatic resolve(input int strobe, input int capture, input logic value, input real delay);
    fork
      begin
        #(delay);
        if (strobe == strobes && capture == captures)
          cmp = value;
      end
    join_none
  endtask

endmodule

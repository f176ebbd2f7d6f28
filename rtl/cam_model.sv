`timescale 1ns / 1ps

// cam_model: real-number model of one word row of cam16x16 and of the replica row that strobes its flag.
//
// Both matchlines are integrated in small time steps from C(V) dV/dt = -(I_rest(V) + n I_path(V, V_SL)), where n
// is the number of conducting compare paths: the row's mismatching bits, and exactly one in the replica. I_rest is
// the leakage of a row with no conducting path less its keeper. The strobe rises a fixed delay after the replica
// matchline crosses its sense threshold, and the flag latch is transparent while the strobe is high, so the flag
// changes at the later of the row's own crossing and the strobe, plus the latch delay. Every parameter is measured on
// transistors at one corner and read at time zero from the file named by +cam_model_params=PATH. A high mask bit
// keeps both search lines of its column low, so that bit never counts as a mismatch.

module cam_model (
    input  wire        pre_b,
    input  wire        srch,
    input  wire        iso,
    input  wire [15:0] key,
    input  wire [15:0] mask,
    input  wire [15:0] word,
    output reg         match
);

  localparam int MaxPoints = 64;

  // parameters, in volts, farads, amperes and seconds
  real vvdd, vth_row, vth_replica;
  real sl_delay, sl_ramp, rsl_delay, rsl_ramp;
  real strobe_delay, strobe_fall, latch_delay, tau_precharge, time_step;
  int ml_points, sl_points;
  real grid_ml[MaxPoints];
  real grid_sl[MaxPoints];
  real c_row[MaxPoints];
  real c_replica[MaxPoints];
  real i_rest[MaxPoints];
  real i_rest_replica[MaxPoints];
  real i_path[MaxPoints*MaxPoints];

  // state
  real ml, rml, ml_rate, rml_rate;
  real search_rise, search_fall;
  reg strobe = 1'b0;
  reg row_low = 1'b0;
  reg flag = 1'b0;
  reg replica_crossed = 1'b0;
  int mismatches;

  // parameter file
  function automatic void fail(input string message);
    $display("ERROR: cam_model: %s", message);
    $fatal(1);
  endfunction

  function automatic real read_number(input int fd, input string name);
    real value;
    if ($fscanf(fd, "%g", value) != 1) fail({"unreadable number in ", name});
    if (value != value || value > 1e30 || value < -1e30) fail({"value out of range in ", name});
    return value;
  endfunction

  function automatic int read_count(input int fd, input string name, input int most);
    int count;
    if ($fscanf(fd, "%d", count) != 1) fail({"unreadable count in ", name});
    if (count < 2 || count > most) fail({"count out of range in ", name});
    return count;
  endfunction

  localparam int Names = 19;

  function automatic string name_of(input int index);
    case (index)
      0: return "vvdd";
      1: return "vth_row";
      2: return "vth_replica";
      3: return "sl_delay";
      4: return "sl_ramp";
      5: return "rsl_delay";
      6: return "rsl_ramp";
      7: return "strobe_delay";
      8: return "strobe_fall";
      9: return "latch_delay";
      10: return "tau_precharge";
      11: return "time_step";
      12: return "grid_ml";
      13: return "grid_sl";
      14: return "c_row";
      15: return "c_replica";
      16: return "i_rest";
      17: return "i_rest_replica";
      default: return "i_path";
    endcase
  endfunction

  function automatic int name_index(input string name);
    for (int i = 0; i < Names; i++) if (name == name_of(i)) return i;
    return -1;
  endfunction

  task automatic read_parameters;
    string path, name, rest;
    int fd, count, index, i;
    bit seen[Names];
    if (!$value$plusargs("cam_model_params=%s", path)) fail("no +cam_model_params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) fail({"can't open the parameter file ", path});
    for (i = 0; i < Names; i++) seen[i] = 0;
    ml_points = 0;
    sl_points = 0;
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        if ($fgets(rest, fd) == 0 && !$feof(fd)) fail("unreadable comment");
        continue;
      end
      index = name_index(name);
      if (index < 0) fail({"unknown name ", name});
      if (seen[index]) fail({"a second ", name});
      seen[index] = 1;
      if (name == "vvdd") vvdd = read_number(fd, name);
      else if (name == "vth_row") vth_row = read_number(fd, name);
      else if (name == "vth_replica") vth_replica = read_number(fd, name);
      else if (name == "sl_delay") sl_delay = read_number(fd, name);
      else if (name == "sl_ramp") sl_ramp = read_number(fd, name);
      else if (name == "rsl_delay") rsl_delay = read_number(fd, name);
      else if (name == "rsl_ramp") rsl_ramp = read_number(fd, name);
      else if (name == "strobe_delay") strobe_delay = read_number(fd, name);
      else if (name == "strobe_fall") strobe_fall = read_number(fd, name);
      else if (name == "latch_delay") latch_delay = read_number(fd, name);
      else if (name == "tau_precharge") tau_precharge = read_number(fd, name);
      else if (name == "time_step") time_step = read_number(fd, name);
      else if (name == "grid_ml") begin
        ml_points = read_count(fd, name, MaxPoints);
        for (i = 0; i < ml_points; i++) grid_ml[i] = read_number(fd, name);
      end else if (name == "grid_sl") begin
        sl_points = read_count(fd, name, MaxPoints);
        for (i = 0; i < sl_points; i++) grid_sl[i] = read_number(fd, name);
      end else if (name == "c_row" || name == "c_replica" || name == "i_rest" || name == "i_rest_replica") begin
        count = read_count(fd, name, MaxPoints);
        if (count != ml_points) fail({name, " does not follow grid_ml with as many points"});
        for (i = 0; i < count; i++) begin
          if (name == "c_row") c_row[i] = read_number(fd, name);
          else if (name == "c_replica") c_replica[i] = read_number(fd, name);
          else if (name == "i_rest") i_rest[i] = read_number(fd, name);
          else i_rest_replica[i] = read_number(fd, name);
        end
      end else if (name == "i_path") begin
        if ($fscanf(fd, "%d", count) != 1) fail("unreadable count in i_path");
        if (ml_points == 0 || sl_points == 0 || count != ml_points * sl_points)
          fail("i_path does not follow grid_ml and grid_sl with their product of points");
        for (i = 0; i < count; i++) i_path[i] = read_number(fd, name);
      end
    end
    if (!$feof(fd)) fail("unreadable line");
    $fclose(fd);
    for (i = 0; i < Names; i++) if (!seen[i]) fail({"no ", name_of(i)});
    check_parameters();
  endtask

  task automatic check_parameters;
    int i, j;
    if (vvdd < 0.5 || vvdd > 2.0) fail("vvdd out of range");
    if (vth_row <= 0 || vth_row >= vvdd || vth_replica <= 0 || vth_replica >= vvdd)
      fail("a sense threshold lies outside the supply");
    if (sl_delay < 0 || rsl_delay < 0 || strobe_delay < 0 || strobe_fall < 0 || latch_delay < 0)
      fail("a negative delay");
    if (sl_ramp <= 0 || rsl_ramp <= 0 || tau_precharge <= 0) fail("a ramp or time constant that is not positive");
    if (time_step <= 0 || time_step > 10e-12) fail("time_step must lie in (0, 10 ps]");
    if (grid_ml[1] <= grid_ml[0] || grid_sl[1] <= grid_sl[0]) fail("a grid that does not rise");
    for (i = 2; i < ml_points; i++)
      if ($abs(grid_ml[i] - grid_ml[i-1] - (grid_ml[1] - grid_ml[0])) > 1e-6 * (grid_ml[1] - grid_ml[0]))
        fail("grid_ml is not evenly spaced");
    for (i = 2; i < sl_points; i++)
      if ($abs(grid_sl[i] - grid_sl[i-1] - (grid_sl[1] - grid_sl[0])) > 1e-6 * (grid_sl[1] - grid_sl[0]))
        fail("grid_sl is not evenly spaced");
    if (grid_ml[0] > 0 || grid_ml[ml_points-1] < vvdd) fail("grid_ml does not span 0 to vvdd");
    if (grid_sl[0] > 0 || grid_sl[sl_points-1] < vvdd) fail("grid_sl does not span 0 to vvdd");
    for (i = 0; i < ml_points; i++)
      if (c_row[i] <= 0 || c_replica[i] <= 0) fail("a capacitance that is not positive");

    // A compare path sinks current from the matchline, more with a higher search line. A source here is a
    // swapped sign.
    for (i = 1; i < ml_points; i++) begin
      if (i_path[i*sl_points + sl_points - 1] <= 0) fail("a compare path sources current at a full search line");
      for (j = 0; j < sl_points; j++)
        if (i_path[i*sl_points + j] < -1e-9) fail("a compare path sources current into the matchline");
    end
  endtask

  // piecewise-linear tables on even grids
  // Each step first finds the line's segment of grid_ml, then reads every table there.
  int segment;
  real share;

  function void locate_ml(input real v);
    real place;
    place = (v - grid_ml[0]) / (grid_ml[1] - grid_ml[0]);
    segment = place < 0 ? 0 : (place >= ml_points - 1 ? ml_points - 2 : $rtoi(place));
    share = place - segment;
    share = share < 0 ? 0 : (share > 1 ? 1 : share);
  endfunction

  function real row_capacitance();
    return c_row[segment] + share * (c_row[segment+1] - c_row[segment]);
  endfunction

  function real replica_capacitance();
    return c_replica[segment] + share * (c_replica[segment+1] - c_replica[segment]);
  endfunction

  function real row_rest();
    return i_rest[segment] + share * (i_rest[segment+1] - i_rest[segment]);
  endfunction

  function real replica_rest();
    return i_rest_replica[segment] + share * (i_rest_replica[segment+1] - i_rest_replica[segment]);
  endfunction

  function real path_current(input real v_sl);
    int j, low_index, high_index;
    real place, b, low, high;
    place = (v_sl - grid_sl[0]) / (grid_sl[1] - grid_sl[0]);
    j = place < 0 ? 0 : (place >= sl_points - 1 ? sl_points - 2 : $rtoi(place));
    b = place - j;
    b = b < 0 ? 0 : (b > 1 ? 1 : b);
    low_index = segment * sl_points + j;
    high_index = low_index + sl_points;
    low = i_path[low_index] + share * (i_path[high_index] - i_path[low_index]);
    high = i_path[low_index+1] + share * (i_path[high_index+1] - i_path[low_index+1]);
    return low + b * (high - low);
  endfunction

  // search lines: a linear ramp a fixed delay after each edge of the search pulse
  function real ramp(input real now, input real delay, input real duration);
    real rise_share, fall_share;
    rise_share = (now - search_rise - delay) / duration;
    rise_share = rise_share < 0 ? 0 : (rise_share > 1 ? 1 : rise_share);
    if (search_fall < search_rise) return vvdd * rise_share;
    fall_share = (now - search_fall - delay) / duration;
    fall_share = fall_share < 0 ? 0 : (fall_share > 1 ? 1 : fall_share);
    return vvdd * (rise_share - fall_share < 0 ? 0 : rise_share - fall_share);
  endfunction

  function automatic int popcount(input logic [15:0] bits);
    int i;
    popcount = 0;
    for (i = 0; i < 16; i++) popcount += bits[i];
  endfunction

  // one time step of both matchlines
  function void advance(input real now);
    real capacitance, sink, restore, step;
    locate_ml(ml);
    capacitance = row_capacitance();
    sink = row_rest() + (mismatches ? mismatches * path_current(ramp(now, sl_delay, sl_ramp)) : 0);
    restore = pre_b ? 0 : capacitance * (vvdd - ml) / tau_precharge;
    step = time_step * (restore - sink) / capacitance;
    ml = ml + step < 0 ? 0 : (ml + step > vvdd ? vvdd : ml + step);
    ml_rate = step / time_step;

    locate_ml(rml);
    capacitance = replica_capacitance();
    sink = replica_rest() + path_current(ramp(now, rsl_delay, rsl_ramp));
    restore = pre_b ? 0 : capacitance * (vvdd - rml) / tau_precharge;
    step = time_step * (restore - sink) / capacitance;
    rml = rml + step < 0 ? 0 : (rml + step > vvdd ? vvdd : rml + step);
    rml_rate = step / time_step;

    row_low = ml < vth_row;
  endfunction

  // Steps stop while nothing can change the flag: between the search pulse and the precharge, in a search once
  // the strobe has risen and the row has crossed or changes by less than 1 mV/ns, and in the precharge once both
  // lines lie within 1 mV of vvdd. The replica's tail is then left where it is, since only the precharge follows.
  function bit settled(input real now);
    if (!pre_b) return vvdd - ml < 1e-3 && vvdd - rml < 1e-3;
    if (!srch) return 1;
    return strobe && now > search_rise + 2 * (sl_delay + sl_ramp) && (row_low || (ml_rate < 1e6 && ml_rate > -1e6));
  endfunction

  // matchlines
  initial begin
    read_parameters();
    ml = vvdd;
    rml = vvdd;
    ml_rate = 0;
    rml_rate = 0;
    search_rise = -1;
    search_fall = -1;
    mismatches = 0;
    forever begin
      if (settled($realtime * 1e-9)) begin
        if (!pre_b) begin
          ml = vvdd;
          rml = vvdd;
          row_low = 0;
        end
        @(srch or pre_b);
      end
      #(time_step * 1e9);
      advance($realtime * 1e-9);
    end
  end

  // search pulse
  always @(posedge srch) begin
    search_rise = $realtime * 1e-9;
    mismatches = popcount((key ^ word) & ~mask);
    replica_crossed = 0;
  end

  always @(negedge srch) begin
    search_fall = $realtime * 1e-9;
    #(strobe_fall * 1e9) strobe = 0;
  end

  // strobe: the replica's unclocked sense, ANDed with the search pulse
  always @(rml) begin
    if (srch && !replica_crossed && rml < vth_replica) begin
      replica_crossed = 1;
      #(strobe_delay * 1e9) if (srch) strobe = 1;
    end
  end

  // flag latch, transparent while the strobe is high
  always @(strobe or row_low or iso) begin
    if (iso) flag = 0;
    else if (strobe) flag = !row_low;
  end

  always @(flag) match <= #(latch_delay * 1e9) flag;

  always @(posedge iso) match <= 0;

  initial match = 0;

endmodule

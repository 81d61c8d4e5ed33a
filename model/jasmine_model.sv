// Real-number model of the converter

`timescale 1ns / 1ps

module jasmine_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vref,
    input  real        vcm,
    input  logic       clk,
    input  logic       speed,
    input  logic       pd,
    output logic [9:0] code,
    output logic       done
);

  // Sides, nodes and capacitor groups
  localparam int P = 0;
  localparam int N = 1;
  localparam int XH = 0;
  localparam int XL = 1;
  localparam int B = 2;
  localparam int Y = 3;
  localparam int NODES = 4;
  localparam int GROUPS = 12;
  localparam int UNITS = 32;
  localparam int BRIDGE_UNIT = 16;
  localparam int SETTINGS = 32;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;

  // An input that has not changed for this long is taken as steady at the hold
  localparam real STEADY_NS = 100.0;

  // Conversion control
  logic        sample, cmp_clk, sp2, sp3, sp4, sp5;
  logic [11:0] up_p, dn_p, up_n, dn_n;
  logic        cmp_outp;

  sar_logic logic_core (
      .clk     (clk),
      .pd      (pd),
      .speed   (speed),
      .cmp_outp(cmp_outp),
      .sample  (sample),
      .cmp_clk (cmp_clk),
      .sp2     (sp2),
      .sp3     (sp3),
      .sp4     (sp4),
      .sp5     (sp5),
      .up_p    (up_p),
      .dn_p    (dn_p),
      .up_n    (up_n),
      .dn_n    (dn_n),
      .code    (code),
      .done    (done)
  );

  // Parameters
  string parameter_path;
  string loaded_names[$];
  real   loaded_values[$];
  bit    loaded_used[$];

  real    vref_v, temp_c;
  real    cu_ff, cx_ff, cx_hold_ff, cy_ff, cb_ff, bridge_wired_ff;
  real    cap_sigma_pct;
  real    wiring_ff[GROUPS];
  real    direct_ff[4];
  real    track_error_lsb, track_freq_hz, track_amplitude_v, droop_lsb;
  real    offset_cm001_v, offset_cm024_v, offset_cm050_v, noise_v;
  real    decision_delay_ns;
  integer mismatch_state, noise_state;

  // Array of each side
  real lsb_v;
  real track_delay_ns_per_v2;
  real unit_ff[2][UNITS];
  real group_ff[2][GROUPS];
  real bridge_ff[2];
  real node_ff[2][NODES];
  real mask_ff[2][NODES][16];
  real ktc_v[2][2];

  // Charge balance of each switch setting
  int  root[SETTINGS][NODES];
  int  driver_of[SETTINGS][NODES];
  real inverse[2][SETTINGS][NODES][NODES];

  // State of each side as last settled
  real node_v[2][NODES];
  real plate_charge[2][NODES];
  bit  tracking[2];
  real settled_ns[2];
  bit  ready;

  // Top plates, for waveform viewers
  real xp_high, xp_low, xn_high, xn_low;

  // Top-plate difference at each comparator clock, when asked for
  string  residue_path;
  integer residue_file;

  // Clock period, which sets the droop rate
  real clock_edge_ns;
  real clock_period_ns;

  // Last two changes of each input, for its slope at the hold
  real input_last_v[2], input_last_ns[2], input_previous_v[2], input_previous_ns[2];

  function real mismatch_draw();
    return $dist_normal(mismatch_state, 0, 1000000) * 1.0e-6;
  endfunction

  function real noise_draw();
    return $dist_normal(noise_state, 0, 1000000) * 1.0e-6;
  endfunction

  // Read the parameter file into name and value lists
  task read_parameters();
    string  line, name, extra;
    real    value;
    integer file, fields, line_number;

    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "jasmine_model: no parameter file, give +params=FILE");
    file = $fopen(parameter_path, "r");
    if (file == 0) $fatal(1, "jasmine_model: cannot open parameter file %s", parameter_path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name   = "";
      extra  = "";
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2)
        $fatal(1, "jasmine_model: %s line %0d is not 'name value': %s", parameter_path, line_number, line);
      for (int index = 0; index < loaded_names.size(); index++)
        if (loaded_names[index] == name)
          $fatal(1, "jasmine_model: %s gives %s twice", parameter_path, name);
      loaded_names.push_back(name);
      loaded_values.push_back(value);
      loaded_used.push_back(1'b0);
    end
    $fclose(file);
  endtask

  function real parameter_value(input string name);
    for (int index = 0; index < loaded_names.size(); index++)
      if (loaded_names[index] == name) begin
        loaded_used[index] = 1'b1;
        return loaded_values[index];
      end
    $fatal(1, "jasmine_model: %s is missing from %s", name, parameter_path);
    return 0.0;
  endfunction

  function integer seed_value(input string name);
    real value;
    value = parameter_value(name);
    if (value != $floor(value) || value < 0 || value > 2147483647.0)
      $fatal(1, "jasmine_model: %s must be a whole number, got %g", name, value);
    return integer'(value);
  endfunction

  function int group_units(input int group);
    case (group)
      0, 4:    return 4;
      1, 5:    return 2;
      8:       return 8;
      9:       return 4;
      10:      return 2;
      default: return 1;
    endcase
  endfunction

  function string group_name(input int group);
    string prefix;
    prefix = (group < 4) ? "h" : (group < 8) ? "l" : "d";
    return $sformatf("%s%0d", prefix, group % 4);
  endfunction

  function int group_node(input int group);
    if (group < 4) return XH;
    if (group < 8) return XL;
    return Y;
  endfunction

  // Switch setting as an index: sample, sp2, sp3, sp4, sp5 from the top bit down
  function int setting_now();
    return {sample === 1'b1, sp2 === 1'b1, sp3 === 1'b1, sp4 === 1'b1, sp5 === 1'b1};
  endfunction

  // Write and invert the charge balance of one switch setting. Each floating group of nodes
  // keeps the sum of its nodes' charges, its other nodes are tied to its first node, and every
  // node of a driven group takes the voltage of its first driver.
  task prepare_setting(input int side, input int setting);
    real matrix[NODES][NODES];
    bit  driven[NODES];
    bit  sampling, closed2, closed3, closed4, closed5;
    real pivot_value, factor;
    int  pivot;

    {sampling, closed2, closed3, closed4, closed5} = setting[4:0];

    // Groups joined by Sp4 and Sp2. Sp4 is ignored while both halves follow their own sampler.
    for (int node = 0; node < NODES; node++) root[setting][node] = node;
    if (closed4 && !sampling) root[setting][XL] = XH;
    if (closed2) root[setting][B] = root[setting][XL];

    // Drivers: the samplers while sample is high, ground through Sp3, vcm through Sp5
    driven[XH] = sampling;
    driven[XL] = sampling;
    driven[B]  = closed3;
    driven[Y]  = closed5;
    for (int node = 0; node < NODES; node++) begin
      driver_of[setting][node] = -1;
      for (int other = NODES - 1; other >= 0; other--)
        if (driven[other] && root[setting][other] == root[setting][node]) driver_of[setting][node] = other;
    end

    // Rows of the balance
    for (int row = 0; row < NODES; row++) begin
      for (int column = 0; column < NODES; column++) matrix[row][column] = 0.0;
      if (driver_of[setting][row] >= 0) begin
        matrix[row][row] = 1.0;
      end else if (root[setting][row] != row) begin
        matrix[row][row] = 1.0;
        matrix[row][root[setting][row]] = -1.0;
      end else begin
        for (int member = 0; member < NODES; member++)
          if (root[setting][member] == row) begin
            matrix[row][member] += node_ff[side][member];
            if (member == B) matrix[row][Y] -= bridge_ff[side];
            if (member == Y) matrix[row][B] -= bridge_ff[side];
          end
      end
    end

    // Invert by Gauss-Jordan elimination with partial pivoting
    for (int row = 0; row < NODES; row++)
      for (int column = 0; column < NODES; column++)
        inverse[side][setting][row][column] = (row == column) ? 1.0 : 0.0;

    for (int column = 0; column < NODES; column++) begin
      pivot = column;
      for (int row = column + 1; row < NODES; row++)
        if ($abs(matrix[row][column]) > $abs(matrix[pivot][column])) pivot = row;
      if (matrix[pivot][column] == 0.0)
        $fatal(1, "jasmine_model: the charge balance of switch setting %b is singular", setting[4:0]);

      for (int index = 0; index < NODES; index++) begin
        factor = matrix[column][index];
        matrix[column][index] = matrix[pivot][index];
        matrix[pivot][index] = factor;
        factor = inverse[side][setting][column][index];
        inverse[side][setting][column][index] = inverse[side][setting][pivot][index];
        inverse[side][setting][pivot][index] = factor;
      end

      pivot_value = matrix[column][column];
      for (int index = 0; index < NODES; index++) begin
        matrix[column][index] /= pivot_value;
        inverse[side][setting][column][index] /= pivot_value;
      end

      for (int row = 0; row < NODES; row++)
        if (row != column) begin
          factor = matrix[row][column];
          for (int index = 0; index < NODES; index++) begin
            matrix[row][index] -= factor * matrix[column][index];
            inverse[side][setting][row][index] -= factor * inverse[side][setting][column][index];
          end
        end
    end
  endtask

  // Load the parameters and draw the array
  initial begin
    read_parameters();

    vref_v            = parameter_value("vref_v");
    temp_c            = parameter_value("temp_c");
    cu_ff             = parameter_value("cu_ff");
    cx_ff             = parameter_value("cx_ff");
    cx_hold_ff        = parameter_value("cx_hold_ff");
    cy_ff             = parameter_value("cy_ff");
    cb_ff             = parameter_value("cb_ff");
    bridge_wired_ff   = parameter_value("bridge_ff");
    cap_sigma_pct     = parameter_value("cap_sigma_pct");
    for (int group = 0; group < GROUPS; group++)
      wiring_ff[group] = parameter_value({"wiring_ff_", group_name(group)});
    for (int group = 8; group < GROUPS; group++)
      direct_ff[group - 8] = parameter_value({"direct_ff_", group_name(group)});
    mismatch_state    = seed_value("mismatch_seed");
    track_error_lsb   = parameter_value("track_error_lsb");
    track_freq_hz     = parameter_value("track_freq_hz");
    track_amplitude_v = parameter_value("track_amplitude_v");
    droop_lsb         = parameter_value("droop_lsb");
    offset_cm001_v    = parameter_value("offset_mv_cm001") * 1.0e-3;
    offset_cm024_v    = parameter_value("offset_mv_cm024") * 1.0e-3;
    offset_cm050_v    = parameter_value("offset_mv_cm050") * 1.0e-3;
    noise_v           = parameter_value("noise_uv") * 1.0e-6;
    noise_state       = seed_value("noise_seed");
    decision_delay_ns = parameter_value("decision_delay_ns");

    for (int index = 0; index < loaded_names.size(); index++)
      if (!loaded_used[index])
        $fatal(1, "jasmine_model: %s in %s is not a parameter of the model", loaded_names[index], parameter_path);
    if (vref_v <= 0 || cu_ff <= 0 || cx_ff < 0 || cx_hold_ff < 0 || cx_hold_ff > cx_ff || cy_ff < 0 || cb_ff < 0
        || bridge_wired_ff < 0.5 * cu_ff || cap_sigma_pct < 0 || temp_c < -273.15 || track_freq_hz <= 0
        || track_amplitude_v <= 0 || noise_v < 0 || decision_delay_ns < 0)
      $fatal(1, "jasmine_model: a parameter in %s is out of its range", parameter_path);

    lsb_v = 2.0 * vref_v / 1024.0;

    // Tracking delay that grows with the square of the input's distance from vcm. On a
    // differential sine of amplitude A and angular frequency w, a delay k (v - vcm)^2 on each
    // side leaves a third harmonic of peak k A^3 w / 16 in the difference. A delay that grows
    // linearly with v - vcm leaves even harmonics only, which cancel in the difference, so
    // the square is used and k comes from the bench's differential figure.
    track_delay_ns_per_v2 = 16.0 * track_error_lsb * lsb_v
                            / ((2.0 * track_amplitude_v) ** 3 * 2.0 * PI * track_freq_hz) * 1.0e9;

    for (int side = 0; side < 2; side++) begin
      int unit;

      // Draw each unit, then sum the groups
      for (unit = 0; unit < UNITS; unit++)
        unit_ff[side][unit] = cu_ff * (1.0 + cap_sigma_pct / 100.0 * mismatch_draw());

      // Each group also couples to its top node through its plate's wiring
      unit = 0;
      for (int group = 0; group < GROUPS; group++) begin
        if (unit == BRIDGE_UNIT) unit++;
        group_ff[side][group] = wiring_ff[group];
        repeat (group_units(group)) begin
          group_ff[side][group] += unit_ff[side][unit];
          unit++;
        end
      end
      // The bridge holds the X-to-Y wiring, which is in parallel with it while Sp2 is closed
      bridge_ff[side] = bridge_wired_ff + unit_ff[side][BRIDGE_UNIT] - cu_ff;

      // Capacitance of every choice of the four groups on a node
      for (int node = 0; node < NODES; node++)
        for (int mask = 0; mask < 16; mask++) begin
          mask_ff[side][node][mask] = 0.0;
          for (int group = 0; group < GROUPS; group++)
            if (group_node(group) == node && mask[group % 4]) mask_ff[side][node][mask] += group_ff[side][group];
        end

      // Total capacitance on each node
      node_ff[side][XH] = cx_ff / 2.0;
      node_ff[side][XL] = cx_ff / 2.0;
      node_ff[side][B]  = bridge_ff[side] + cb_ff;
      node_ff[side][Y]  = bridge_ff[side] + cy_ff;
      for (int group = 0; group < GROUPS; group++)
        node_ff[side][group_node(group)] += group_ff[side][group];

      // kT/C of each half
      ktc_v[side][XH] = $sqrt(BOLTZMANN * (temp_c + 273.15) / (node_ff[side][XH] * 1.0e-15));
      ktc_v[side][XL] = $sqrt(BOLTZMANN * (temp_c + 273.15) / (node_ff[side][XL] * 1.0e-15));

      for (int setting = 0; setting < SETTINGS; setting++) prepare_setting(side, setting);

      // Start discharged with every plate at ground
      for (int node = 0; node < NODES; node++) begin
        node_v[side][node]       = 0.0;
        plate_charge[side][node] = 0.0;
      end
      tracking[side]   = 1'b0;
      settled_ns[side] = 0.0;
    end

    $display("jasmine_model: parameters from %s, Cu %.2f fF, Cx %.2f fF, bridge %.2f fF, unit sigma %.3f%%, kT/C %.1f uV a half",
             parameter_path, cu_ff, cx_ff, bridge_wired_ff, cap_sigma_pct, ktc_v[P][XH] * 1.0e6);
    if ($value$plusargs("residue=%s", residue_path)) begin
      residue_file = $fopen(residue_path, "w");
      if (residue_file == 0) $fatal(1, "jasmine_model: cannot write %s", residue_path);
    end
    ready = 1'b1;
    settle(P);
    settle(N);
  end

  // Record the input changes, and follow them while tracking
  task follow_input(input int side, input real value);
    input_previous_v[side]  = input_last_v[side];
    input_previous_ns[side] = input_last_ns[side];
    input_last_v[side]      = value;
    input_last_ns[side]     = $realtime;
    if (tracking[side]) begin
      node_v[side][XH] = value;
      node_v[side][XL] = value;
      show_top_plates(side);
    end
  endtask

  always @(vinp) follow_input(P, vinp);
  always @(vinn) follow_input(N, vinn);

  always @(posedge clk) begin
    if (clock_edge_ns > 0.0) clock_period_ns = $realtime - clock_edge_ns;
    clock_edge_ns = $realtime;
  end

  // Value held by one half at the falling edge of sample. The fixed part of the sampler's
  // delay moves every sampling instant alike, so only the part that grows with the input is
  // kept, applied along the input's slope over its last two changes.
  function real held_value(input int side, input int half);
    real input_v, slope;
    input_v = (side == P) ? vinp : vinn;
    slope = 0.0;
    if ($realtime - input_previous_ns[side] < STEADY_NS && input_last_ns[side] > input_previous_ns[side])
      slope = (input_last_v[side] - input_previous_v[side]) / (input_last_ns[side] - input_previous_ns[side]);
    return input_v - slope * track_delay_ns_per_v2 * (input_v - vcm) ** 2 + ktc_v[side][half] * noise_draw();
  endfunction

  // Copy a side's top plates to the signals a waveform viewer shows
  task show_top_plates(input int side);
    if (side == P) begin
      xp_high = node_v[P][XH];
      xp_low  = node_v[P][XL];
    end else begin
      xn_high = node_v[N][XH];
      xn_low  = node_v[N][XL];
    end
  endtask

  // Settle one side after a change of a switch or a bottom plate
  real charge[NODES];
  real rhs[NODES];
  real drive_v[NODES];

  task settle(input int side);
    bit  holding;
    int  setting;
    real now, leak;
    bit  [11:0] up, down;

    if (!ready) return;
    now     = $realtime;
    setting = setting_now();
    up      = (side == P) ? up_p : up_n;
    down    = (side == P) ? dn_p : dn_n;

    // Hold each half at the falling edge of sample
    holding = tracking[side] && sample !== 1'b1;
    if (holding) begin
      node_v[side][XH] = held_value(side, XH);
      node_v[side][XL] = held_value(side, XL);
    end

    // Charge of each node before the change
    charge[XH] = node_ff[side][XH] * node_v[side][XH] - plate_charge[side][XH];
    charge[XL] = node_ff[side][XL] * node_v[side][XL] - plate_charge[side][XL];

    // The part of Cx that couples to nodes following the input while tracking (the
    // sampler's gate and well) is left at hold with a charge that does not depend on
    // the input, taken here as that of vcm.
    if (holding) begin
      charge[XH] -= (cx_ff - cx_hold_ff) / 2.0 * (node_v[side][XH] - vcm);
      charge[XL] -= (cx_ff - cx_hold_ff) / 2.0 * (node_v[side][XL] - vcm);
    end
    charge[B]  = node_ff[side][B] * node_v[side][B] - bridge_ff[side] * node_v[side][Y];
    charge[Y]  = node_ff[side][Y] * node_v[side][Y] - bridge_ff[side] * node_v[side][B] - plate_charge[side][Y];

    // Droop while held, on side p only. A leak on one side shows whole in the difference,
    // which is the worst case, while matched leaks on both sides would mostly cancel.
    if (side == P && !tracking[side] && clock_period_ns > 0.0) begin
      leak = droop_lsb * lsb_v * (node_ff[P][XH] + node_ff[P][XL])
             * (now - settled_ns[P]) / (10.0 * clock_period_ns);
      charge[XH] -= leak * node_ff[P][XH] / (node_ff[P][XH] + node_ff[P][XL]);
      charge[XL] -= leak * node_ff[P][XL] / (node_ff[P][XH] + node_ff[P][XL]);
    end

    // Bottom plates after the change: vref when up, ground when down, vcm otherwise
    plate_charge[side][XH] = vref * mask_ff[side][XH][up[3:0]] + vcm * mask_ff[side][XH][~(up[3:0] | down[3:0])];
    plate_charge[side][XL] = vref * mask_ff[side][XL][up[7:4]] + vcm * mask_ff[side][XL][~(up[7:4] | down[7:4])];
    plate_charge[side][Y]  = vref * mask_ff[side][Y][up[11:8]] + vcm * mask_ff[side][Y][~(up[11:8] | down[11:8])];

    // The D plates also reach X directly, a coupling counted in Cx
    for (int fine = 0; fine < 4; fine++)
      plate_charge[side][XL] += direct_ff[fine] * (up[8 + fine] ? vref : (down[8 + fine] ? 0.0 : vcm));

    // Driver voltages, and the charge of each floating group on the row of its first node
    drive_v[XH] = (side == P) ? vinp : vinn;
    drive_v[XL] = drive_v[XH];
    drive_v[B]  = 0.0;
    drive_v[Y]  = vcm;
    for (int node = 0; node < NODES; node++) rhs[node] = 0.0;
    for (int node = 0; node < NODES; node++)
      if (driver_of[setting][node] >= 0) rhs[node] = drive_v[driver_of[setting][node]];
      else rhs[root[setting][node]] += charge[node] + plate_charge[side][node];

    // Node voltages
    for (int row = 0; row < NODES; row++)
      node_v[side][row] = inverse[side][setting][row][0] * rhs[0] + inverse[side][setting][row][1] * rhs[1]
                        + inverse[side][setting][row][2] * rhs[2] + inverse[side][setting][row][3] * rhs[3];

    tracking[side]   = (sample === 1'b1);
    settled_ns[side] = now;
    show_top_plates(side);
  endtask

  always @(sample or sp2 or sp3 or sp4 or sp5 or up_p or dn_p or vref or vcm) settle(P);
  always @(sample or sp2 or sp3 or sp4 or sp5 or up_n or dn_n or vref or vcm) settle(N);

  // Report driver conflicts that outlast the delta cycles of one edge
  always @(sp2 or sp3 or up_p or dn_p or up_n or dn_n) begin
    #0.001;
    if (sp2 === 1'b1 && sp3 === 1'b1) $error("jasmine_model: Sp2 and Sp3 are closed together");
    if (|(up_p & dn_p) || |(up_n & dn_n)) $error("jasmine_model: a bottom plate is driven up and down");
  end

  // Comparator offset against common mode, linear between 0.01, 0.24 and 0.5 V and flat beyond
  function real offset_at(input real common);
    if (common <= 0.01) return offset_cm001_v;
    if (common <= 0.24) return offset_cm001_v + (offset_cm024_v - offset_cm001_v) * (common - 0.01) / 0.23;
    if (common <= 0.5) return offset_cm024_v + (offset_cm050_v - offset_cm024_v) * (common - 0.24) / 0.26;
    return offset_cm050_v;
  endfunction

  // Compare the two XL nodes at the rising edge of cmp_clk. The decision reaches cmp_outp
  // only after the delay, so a late decision leaves the previous one for the logic to latch.
  initial cmp_outp = 1'b0;

  always @(posedge cmp_clk) begin : compare
    real difference, common;
    bit  decision;

    if (ready) begin
      // Bring the droop of side p up to date
      settle(P);

      difference = node_v[P][XL] - node_v[N][XL];
      common     = (node_v[P][XL] + node_v[N][XL]) / 2.0;
      if (residue_file != 0) $fdisplay(residue_file, "%.3f %.9f", $realtime, difference);
      decision   = difference + noise_v * noise_draw() > offset_at(common);
      cmp_outp <= #(decision_delay_ns) decision;
    end
  end

endmodule

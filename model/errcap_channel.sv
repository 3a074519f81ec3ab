`timescale 1ns / 1ps

module errcap_channel (
  input  logic        rst, smp_ref, inj, smp_sig, pre, rd_ref, rd_sig,
  input  logic        exc,
  input  logic [31:0] sel,
  input  logic [3:0]  gain_code, offset_code,
  output real         out
);

  // bench levels and the electrode's series capacitors
  localparam real EXCITATION = 0.2;
  localparam real PLATE = 10e-12;
  localparam real DOUBLE_LAYER = 10e-12;
  localparam int  SENSING_ROWS = 30;
  localparam int  PARAMETERS = 60;

  // parameters, all from the file named by +params
  real cf [0:15];
  real cin [0:15];
  real c_reference [30:31];
  real c_monitor;
  real loop_gain;
  real col_reset, inj_q, offset_q;
  real sensing_reset_q, sensing_reset_share, sensing_drift_q, sensing_drift_share, sensing_track_q;
  real reference_reset_share, reference_drift_share, reference_track_share;
  real settle_tau, settle_delay;
  real fol_gain, fol_offset;
  real hold_gain, hold_ref_pedestal, hold_sig_pedestal;
  real read_gain, read_ref_offset, read_sig_offset, precharge_v;
  real hold_noise_v, read_noise_v;

  real csol [0:SENSING_ROWS-1];
  integer seed;

  // column: col relaxes from col_from towards col_to, starting at t_move
  real col_from, col_to, t_move;
  real hold_ref, hold_sig;
  int  active_row;
  bit  integrating, edge_in_reset;
  real exc_level;

  task automatic set_csol(input int row, input real farads);
    if (row < 0 || row >= SENSING_ROWS) $fatal(1, "set_csol: row %0d is not a sensing row", row);
    if (!(farads > 0.0)) $fatal(1, "set_csol: %g F is not positive", farads);
    csol[row] = farads;
  endtask

  function automatic real monitor_capacitance();
    return c_monitor;
  endfunction

  // parameter file
  function automatic bit assign_parameter(string name, real value);
    int code;
    string digits;
    if (name.len() > 3 && name.substr(0, 2) == "cf_") begin
      digits = name.substr(3, name.len() - 1);
      code = digits.atoi();
      if (code < 0 || code > 15 || name != $sformatf("cf_%0d", code)) return 0;
      cf[code] = value;
      return 1;
    end
    if (name.len() > 4 && name.substr(0, 3) == "cin_") begin
      digits = name.substr(4, name.len() - 1);
      code = digits.atoi();
      if (code < 0 || code > 15 || name != $sformatf("cin_%0d", code)) return 0;
      cin[code] = value;
      return 1;
    end
    if (name == "c_reference_30") c_reference[30] = value;
    else if (name == "c_reference_31") c_reference[31] = value;
    else if (name == "c_monitor") c_monitor = value;
    else if (name == "loop_gain") loop_gain = value;
    else if (name == "col_reset") col_reset = value;
    else if (name == "inj_q") inj_q = value;
    else if (name == "offset_q") offset_q = value;
    else if (name == "sensing_reset_q") sensing_reset_q = value;
    else if (name == "sensing_reset_share") sensing_reset_share = value;
    else if (name == "sensing_drift_q") sensing_drift_q = value;
    else if (name == "sensing_drift_share") sensing_drift_share = value;
    else if (name == "sensing_track_q") sensing_track_q = value;
    else if (name == "reference_reset_share") reference_reset_share = value;
    else if (name == "reference_drift_share") reference_drift_share = value;
    else if (name == "reference_track_share") reference_track_share = value;
    else if (name == "settle_tau") settle_tau = value;
    else if (name == "settle_delay") settle_delay = value;
    else if (name == "fol_gain") fol_gain = value;
    else if (name == "fol_offset") fol_offset = value;
    else if (name == "hold_gain") hold_gain = value;
    else if (name == "hold_ref_pedestal") hold_ref_pedestal = value;
    else if (name == "hold_sig_pedestal") hold_sig_pedestal = value;
    else if (name == "read_gain") read_gain = value;
    else if (name == "read_ref_offset") read_ref_offset = value;
    else if (name == "read_sig_offset") read_sig_offset = value;
    else if (name == "precharge_v") precharge_v = value;
    else if (name == "hold_noise_v") hold_noise_v = value;
    else if (name == "read_noise_v") read_noise_v = value;
    else return 0;
    return 1;
  endfunction

  task load_parameters();
    string path, name, line;
    string seen [$];
    real value;
    integer file, fields;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "errcap_channel: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "errcap_channel: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "errcap_channel: %s: cannot read line '%s'", path, line);
      foreach (seen[index])
        if (seen[index] == name) $fatal(1, "errcap_channel: %s: %s given twice", path, name);
      if (!assign_parameter(name, value)) $fatal(1, "errcap_channel: %s: unknown parameter %s", path, name);
      seen.push_back(name);
    end
    $fclose(file);
    if (seen.size() != PARAMETERS)
      $fatal(1, "errcap_channel: %s holds %0d of the %0d parameters", path, seen.size(), PARAMETERS);
  endtask

  initial begin
    load_parameters();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    for (int index = 0; index < SENSING_ROWS; index++) csol[index] = 80e-15;
    col_from = col_reset;
    col_to = col_reset;
    t_move = 0.0;
    hold_ref = 0.0;
    hold_sig = 0.0;
    out = precharge_v;
    exc_level = 0.0;
    active_row = -1;
    integrating = 0;
    edge_in_reset = 0;
  end

  // electrode and references
  function automatic real source_capacitance(int index);
    if (index >= SENSING_ROWS) return c_reference[index];
    return 1.0 / (1.0 / csol[index] + 1.0 / PLATE + 1.0 / DOUBLE_LAYER);
  endfunction

  // feedback capacitance with the finite-gain error of the integrator
  function automatic real effective_cf(int index);
    return cf[gain_code] + (cf[gain_code] + cin[gain_code] + source_capacitance(index)) / loop_gain;
  endfunction

  function automatic real gaussian(real rms);
    return rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic int selected_row();
    int found = -1;
    for (int index = 0; index < 32; index++)
      if (sel[index] === 1'b1) begin
        if (found >= 0) return -2;
        found = index;
      end
    return found;
  endfunction

  // first-order settling from the last move
  function automatic real column();
    real elapsed = ($realtime - t_move) * 1e-9 - settle_delay;
    if (elapsed <= 0.0) return col_from;
    return col_to + (col_from - col_to) * $exp(-elapsed / settle_tau);
  endfunction

  task automatic move(real charge);
    col_from = column();
    col_to = col_to + charge / effective_cf(active_row);
    t_move = $realtime;
  endtask

  function automatic real follower();
    return fol_gain * column() + fol_offset;
  endfunction

  function automatic real signal_hold();
    if (smp_sig === 1'b1) return follower();
    return hold_sig;
  endfunction

  function automatic real reference_hold();
    if (smp_ref === 1'b1) return follower();
    return hold_ref;
  endfunction

  // reset ties the input to the column; an excitation edge inside it leaves a residue
  always @(posedge rst) begin
    integrating = 0;
    edge_in_reset = 0;
  end

  always @(negedge rst) begin
    real residue;
    active_row = selected_row();
    if (active_row == -2) $error("errcap_channel: more than one row selected at %0t", $realtime);
    integrating = active_row >= 0;
    col_from = col_reset;
    col_to = col_reset;
    t_move = $realtime;
    if (integrating && edge_in_reset) begin
      if (active_row < SENSING_ROWS)
        residue = sensing_reset_q + sensing_reset_share * EXCITATION * source_capacitance(active_row);
      else
        residue = reference_reset_share * EXCITATION * source_capacitance(active_row);
      col_from = col_reset + residue / effective_cf(active_row);
      col_to = col_from;
    end
  end

  // offset plates step from vss to vaux; the excitation's drift since reset is taken here
  always @(posedge inj) if (integrating) begin
    real charge;
    charge = -(inj_q + offset_code * offset_q);
    if (edge_in_reset) begin
      if (active_row < SENSING_ROWS)
        charge += sensing_drift_q + sensing_drift_share * EXCITATION * source_capacitance(active_row);
      else
        charge += reference_drift_share * EXCITATION * source_capacitance(active_row);
    end
    move(charge);
  end

  // a falling excitation pulls its charge through the source and the integrator moves col up
  always @(exc) begin
    real level, change, charge;
    level = (exc === 1'b1) ? 1.0 : 0.0;
    change = level - exc_level;
    exc_level = level;
    if (change != 0.0) begin
      if (rst === 1'b1) edge_in_reset = 1;
      else if (integrating) begin
        if (active_row < SENSING_ROWS)
          charge = EXCITATION * source_capacitance(active_row) + sensing_track_q;
        else
          charge = EXCITATION * source_capacitance(active_row) * (1.0 + reference_track_share);
        move(-change * charge);
      end
    end
  end

  always @(sel) if (integrating && selected_row() != active_row) integrating = 0;

  // holds
  always @(negedge smp_ref) hold_ref = hold_gain * follower() + hold_ref_pedestal + gaussian(hold_noise_v);
  always @(negedge smp_sig) hold_sig = hold_gain * follower() + hold_sig_pedestal + gaussian(hold_noise_v);

  // buffer
  always @(posedge pre) out = precharge_v;
  always @(posedge rd_ref) out = read_gain * hold_ref + read_ref_offset + gaussian(read_noise_v);
  always @(posedge rd_sig) out = read_gain * hold_sig + read_sig_offset + gaussian(read_noise_v);

endmodule

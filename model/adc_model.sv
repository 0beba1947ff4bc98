// Real-number model of the converter
`timescale 1ns/1ps

module adc_analog (
  input  logic       clk,
  input  logic       smp,
  input  logic [9:0] dp,
  input  logic [9:0] dn,
  input  real        vinp,
  input  real        vinn,
  output logic       comp
);

  localparam int BITS      = 10;
  localparam int LSB_BITS  = 4;
  localparam int MSB_UNITS = 63;
  localparam int LSB_UNITS = 15;
  localparam real SCALE    = 1.0e6;

  // Parameters from the file
  real vref;
  real weight [BITS];
  real unit_ff, unit_sigma, bridge_ff, bridge_sigma;
  real lsb_node_ff, coupling_ff, top_node_ff;
  real sample_c0, sample_c1, sample_c2, sample_c3;
  real ktc_noise_mv, comparator_offset_mv, comparator_noise_mv;

  // Per-side step of each bit in volts, one array a half
  real step_p [BITS];
  real step_n [BITS];

  integer mismatch_seed;
  integer noise_seed;

  // Parameter names, in the order of their slots
  localparam int PARAMS = 25;

  function automatic string param_name(input int slot);
    string names [PARAMS];
    names[0] = "vref";
    names[1] = "weight_b9";
    names[2] = "weight_b8";
    names[3] = "weight_b7";
    names[4] = "weight_b6";
    names[5] = "weight_b5";
    names[6] = "weight_b4";
    names[7] = "weight_b3";
    names[8] = "weight_b2";
    names[9] = "weight_b1";
    names[10] = "weight_b0";
    names[11] = "unit_ff";
    names[12] = "unit_sigma";
    names[13] = "bridge_ff";
    names[14] = "bridge_sigma";
    names[15] = "lsb_node_ff";
    names[16] = "coupling_ff";
    names[17] = "top_node_ff";
    names[18] = "sample_c0";
    names[19] = "sample_c1";
    names[20] = "sample_c2";
    names[21] = "sample_c3";
    names[22] = "ktc_noise_mv";
    names[23] = "comparator_offset_mv";
    names[24] = "comparator_noise_mv";
    return names[slot];
  endfunction

  function automatic int param_slot(input string name);
    for (int slot = 0; slot < PARAMS; slot++)
      if (name == param_name(slot)) return slot;
    return -1;
  endfunction

  // Read the parameter file
  // Every name must be given once, and an unknown name or a line that does not
  // read as name = number stops the run, so a garbled file never gives a model.
  real value_of [PARAMS];
  bit  seen     [PARAMS];

  task automatic read_params(input string path);
    integer file, status, line_number, slot;
    string  line, name;
    real    value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "adc_model: cannot open parameter file %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      line_number++;
      if (status == 0) continue;
      while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == " "))
        line = line.substr(0, line.len()-2);
      if (line.len() == 0 || line[0] == "#") continue;
      status = $sscanf(line, "%s = %f", name, value);
      if (status != 2) $fatal(1, "adc_model: %s:%0d does not read as name = number", path, line_number);
      slot = param_slot(name);
      if (slot < 0) $fatal(1, "adc_model: unknown parameter %s in %s", name, path);
      if (seen[slot]) $fatal(1, "adc_model: %s given twice in %s", name, path);
      seen[slot] = 1;
      value_of[slot] = value;
    end
    $fclose(file);
    for (slot = 0; slot < PARAMS; slot++)
      if (!seen[slot]) $fatal(1, "adc_model: %s missing from %s", param_name(slot), path);

    vref = value_of[0];
    for (slot = 0; slot < BITS; slot++) weight[9 - slot] = value_of[1 + slot];
    unit_ff              = value_of[11];
    unit_sigma           = value_of[12];
    bridge_ff            = value_of[13];
    bridge_sigma         = value_of[14];
    lsb_node_ff          = value_of[15];
    coupling_ff          = value_of[16];
    top_node_ff          = value_of[17];
    sample_c0            = value_of[18];
    sample_c1            = value_of[19];
    sample_c2            = value_of[20];
    sample_c3            = value_of[21];
    ktc_noise_mv         = value_of[22];
    comparator_offset_mv = value_of[23];
    comparator_noise_mv  = value_of[24];
    if (vref <= 0.0 || unit_ff <= 0.0 || bridge_ff <= 0.0)
      $fatal(1, "adc_model: vref, unit_ff and bridge_ff must be positive");
    if (unit_sigma < 0.0 || bridge_sigma < 0.0 || ktc_noise_mv < 0.0 || comparator_noise_mv < 0.0)
      $fatal(1, "adc_model: a sigma or a noise is negative");
  endtask

  // Scale each bit of one half by its own units
  // The measured weights hold the nominal array, bridge ratio and top-plate
  // parasitic. Each unit's error moves its bit, and through the two nodes'
  // charge sharing it also moves the bridge ratio and the top node's total.
  real bit_factor [BITS];
  real half_step  [BITS];

  task automatic draw_half();
    real    units, bridge, lsb_sum, msb_sum, lsb_node, lsb_nominal, share, share_nominal;
    real    top_node, top_nominal;
    integer bit_index, unit_index;

    lsb_sum = 0.0;
    msb_sum = 0.0;
    for (bit_index = 0; bit_index < BITS; bit_index++) begin
      units = (bit_index >= LSB_BITS) ? (1 << (bit_index - LSB_BITS)) : (1 << bit_index);
      bit_factor[bit_index] = 0.0;
      for (unit_index = 0; unit_index < units; unit_index++)
        bit_factor[bit_index] += 1.0 + unit_sigma * $dist_normal(mismatch_seed, 0, 1000000) / SCALE;
      bit_factor[bit_index] /= units;
      if (bit_index < LSB_BITS) lsb_sum += units * unit_ff * bit_factor[bit_index];
      else                      msb_sum += units * unit_ff * bit_factor[bit_index];
    end
    bridge = bridge_ff * (1.0 + bridge_sigma * $dist_normal(mismatch_seed, 0, 1000000) / SCALE);

    // LSB node: C_L = sum(LSB units) + Cb + Cc + Cp
    lsb_node      = lsb_sum + bridge + coupling_ff + lsb_node_ff;
    lsb_nominal   = LSB_UNITS * unit_ff + bridge_ff + coupling_ff + lsb_node_ff;
    share         = (bridge + coupling_ff) / lsb_node;
    share_nominal = (bridge_ff + coupling_ff) / lsb_nominal;

    // Top node: MSB units, its parasitic and the LSB branch behind the bridge
    top_node    = msb_sum + top_node_ff + share * (lsb_sum + lsb_node_ff);
    top_nominal = MSB_UNITS * unit_ff + top_node_ff + share_nominal * (LSB_UNITS * unit_ff + lsb_node_ff);

    for (bit_index = 0; bit_index < BITS; bit_index++) begin
      half_step[bit_index] = weight[bit_index] * vref / 1024.0 * bit_factor[bit_index] * top_nominal / top_node;
      if (bit_index < LSB_BITS) half_step[bit_index] *= share / share_nominal;
    end
  endtask

  string  params_path;
  integer seed_argument;

  initial begin
    if (!$value$plusargs("model_params=%s", params_path))
      $fatal(1, "adc_model: no +model_params=PATH");
    read_params(params_path);
    if (!$value$plusargs("model_seed=%d", seed_argument)) begin
      if (unit_sigma > 0.0 || bridge_sigma > 0.0)
        $fatal(1, "adc_model: mismatch is on but no +model_seed=N is given");
      seed_argument = 1;
    end
    mismatch_seed = seed_argument;
    if (!$value$plusargs("model_noise_seed=%d", noise_seed)) noise_seed = 7919 + seed_argument;
    draw_half();
    for (int bit_index = 0; bit_index < BITS; bit_index++) step_p[bit_index] = half_step[bit_index];
    draw_half();
    for (int bit_index = 0; bit_index < BITS; bit_index++) step_n[bit_index] = half_step[bit_index];
    table_levels();
  end

  // Sample on the top plates
  // The held error against input comes from the sampler bench: settling,
  // charge injection and droop up to the last decision, as a cubic in Vdiff.
  real       vin_diff, held, sampled_error;
  logic [9:0] dp_held, dn_held;

  assign vin_diff = vinp - vinn;
  assign sampled_error = sample_c0 + vin_diff * (sample_c1 + vin_diff * (sample_c2 + vin_diff * sample_c3));

  always @(negedge smp) begin
    held    = vin_diff + sampled_error + ktc_noise_mv * 1.0e-3 * $dist_normal(noise_seed, 0, 1000000) / SCALE;
    dp_held = dp;
    dn_held = dn;
  end

  // Subtract the DAC from the held input
  // A 1 in dp pulls its P bottom plate to vrefn, so top_p falls, and a 0 in dn
  // raises top_n, so the differential top plate falls as the code rises. The
  // sum of the steps of every code is tabled once, because a loop over the bits
  // at each decision made the model five times slower in Icarus.
  real level_p [1024];
  real level_n [1024];

  task automatic table_levels();
    for (int code = 0; code < 1024; code++) begin
      level_p[code] = 0.0;
      level_n[code] = 0.0;
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        if (code[bit_index]) begin
          level_p[code] += step_p[bit_index];
          level_n[code] += step_n[bit_index];
        end
    end
  endtask

  function automatic real dac_diff(input logic [9:0] p_code, n_code);
    return (level_p[p_code] - level_p[dp_held]) - (level_n[n_code] - level_n[dn_held]);
  endfunction

  // Decide at the falling clock edge
  real top_diff, threshold;

  always @(negedge clk) begin
    top_diff  = smp ? vin_diff : held - dac_diff(dp, dn);
    threshold = comparator_offset_mv * 1.0e-3;
    if (comparator_noise_mv > 0.0)
      threshold += comparator_noise_mv * 1.0e-3 * $dist_normal(noise_seed, 0, 1000000) / SCALE;
    comp <= (top_diff >= threshold);
  end

endmodule


module adc_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] rsel,
  input  real        vinp,
  input  real        vinn,
  output logic [9:0] dout,
  output logic       done
);

  logic       comp, smp;
  logic [9:0] dp, dn;

  adc_analog analog (.clk, .smp, .dp, .dn, .vinp, .vinn, .comp);
  adc_ctrl   ctrl   (.clk, .rst_n, .comp, .rsel, .smp, .pre_smp(), .dp, .dn, .dout, .done);

endmodule

// parameter file: one name and value a line, every name once
typedef logic [8*24-1:0] name_t;

localparam int PARAM_COUNT = 38;

function name_t param_name(input integer index);
  param_name = "";
  case (index)
    0: param_name = "ron_0";
    1: param_name = "ron_1";
    2: param_name = "ron_2";
    3: param_name = "ron_3";
    4: param_name = "ron_4";
    5: param_name = "pedestal_0";
    6: param_name = "pedestal_1";
    7: param_name = "pedestal_2";
    8: param_name = "pedestal_3";
    9: param_name = "pedestal_4";
    10: param_name = "slope_0";
    11: param_name = "slope_1";
    12: param_name = "slope_2";
    13: param_name = "slope_3";
    14: param_name = "slope_4";
    15: param_name = "buffer_0";
    16: param_name = "buffer_1";
    17: param_name = "buffer_2";
    18: param_name = "buffer_3";
    19: param_name = "buffer_tau";
    20: param_name = "source_res";
    21: param_name = "hold_cap";
    22: param_name = "node_cap";
    23: param_name = "gate_0";
    24: param_name = "gate_1";
    25: param_name = "overdrive";
    26: param_name = "overdrive_pedestal";
    27: param_name = "bias_tau";
    28: param_name = "amp_tau";
    29: param_name = "loop_tau";
    30: param_name = "slope_square_0";
    31: param_name = "slope_square_1";
    32: param_name = "feedthrough";
    33: param_name = "settle_0";
    34: param_name = "settle_1";
    35: param_name = "settle_2";
    36: param_name = "settle_3";
    37: param_name = "acceleration";
  endcase
endfunction

task assign_param(input integer index, input real value);
  case (index)
    0: ron_0 = value;
    1: ron_1 = value;
    2: ron_2 = value;
    3: ron_3 = value;
    4: ron_4 = value;
    5: pedestal_0 = value;
    6: pedestal_1 = value;
    7: pedestal_2 = value;
    8: pedestal_3 = value;
    9: pedestal_4 = value;
    10: slope_0 = value;
    11: slope_1 = value;
    12: slope_2 = value;
    13: slope_3 = value;
    14: slope_4 = value;
    15: buffer_0 = value;
    16: buffer_1 = value;
    17: buffer_2 = value;
    18: buffer_3 = value;
    19: buffer_tau = value;
    20: source_res = value;
    21: hold_cap = value;
    22: node_cap = value;
    23: gate_0 = value;
    24: gate_1 = value;
    25: overdrive = value;
    26: overdrive_pedestal = value;
    27: bias_tau = value;
    28: amp_tau = value;
    29: loop_tau = value;
    30: slope_square_0 = value;
    31: slope_square_1 = value;
    32: feedthrough = value;
    33: settle_0 = value;
    34: settle_1 = value;
    35: settle_2 = value;
    36: settle_3 = value;
    37: acceleration = value;
  endcase
endtask

initial begin : read_params
  name_t name;
  logic [8*256-1:0] path, line;
  integer file, count, k, index;
  real value;
  bit seen [0:PARAM_COUNT-1];

  if ($value$plusargs("grulla_params=%s", path)) begin
    for (k = 0; k < PARAM_COUNT; k++) seen[k] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "grulla_sampler: cannot open %0s", path);
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%s %f", name, value);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "grulla_sampler: garbled line in %0s: %0s", path, line);
      index = -1;
      for (k = 0; k < PARAM_COUNT; k++) if (param_name(k) == name) index = k;
      if (index < 0) $fatal(1, "grulla_sampler: unknown parameter %0s in %0s", name, path);
      assign_param(index, value);
      seen[index] = 1'b1;
    end
    $fclose(file);
    for (k = 0; k < PARAM_COUNT; k++)
      if (!seen[k]) $fatal(1, "grulla_sampler: %0s missing from %0s", param_name(k), path);
  end
end

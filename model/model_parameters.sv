// Parameter file of the lane model, written by the characterisation

class ModelParameters;
  string path;
  string corner;
  real values[string][$];
  bit ok;

  // expected values of each key: 0 for a vector with its own count
  static function int expected_count(string key);
    string slicers[5] = '{"de", "do", "ee", "eo", "mon"};
    string clocks[5] = '{"pi_cdr_data_rise_ps", "pi_cdr_data_fall_ps", "pi_cdr_edge_rise_ps",
                         "pi_cdr_edge_fall_ps", "pi_mon_rise_ps"};
    string settings[2] = '{"long", "short"};
    string paths[3] = '{"through", "fext1", "fext2"};

    if (key == "pulse_dt_ps" || key == "ctle_vsat_mv" || key == "ctle_cal_offset_mv" ||
        key == "slicer_noise_mv" || key == "slicer_meta_mv" || key == "deser_t_div_ps" ||
        key == "monitor_lag_cycles")
      return 1;
    if (key == "thr_mv") return 64;
    foreach (clocks[i]) if (key == clocks[i]) return 64;
    foreach (slicers[i]) begin
      if (key == {"slicer_", slicers[i], "_offset_mv"}) return 1;
      if (key == {"slicer_", slicers[i], "_trim_mv"}) return 63;
    end
    foreach (settings[i]) begin
      if (key == {"ctle_", settings[i], "_dc_gain"}) return 1;
      if (key == {"ctle_", settings[i], "_delay_ps"}) return 1;
      if (key == {"ctle_", settings[i], "_zeros_hz"}) return 0;
      if (key == {"ctle_", settings[i], "_poles_hz"}) return 0;
      foreach (paths[j]) if (key == {"pulse_", settings[i], "_", paths[j]}) return 0;
    end
    return -1;
  endfunction

  static function void all_keys(ref string keys[$]);
    string slicers[5] = '{"de", "do", "ee", "eo", "mon"};
    string settings[2] = '{"long", "short"};
    string paths[3] = '{"through", "fext1", "fext2"};

    keys = '{"pulse_dt_ps", "ctle_vsat_mv", "ctle_cal_offset_mv", "slicer_noise_mv",
             "slicer_meta_mv", "thr_mv", "pi_cdr_data_rise_ps", "pi_cdr_data_fall_ps",
             "pi_cdr_edge_rise_ps", "pi_cdr_edge_fall_ps", "pi_mon_rise_ps", "deser_t_div_ps",
             "monitor_lag_cycles"};
    foreach (slicers[i]) begin
      keys.push_back({"slicer_", slicers[i], "_offset_mv"});
      keys.push_back({"slicer_", slicers[i], "_trim_mv"});
    end
    foreach (settings[i]) begin
      keys.push_back({"ctle_", settings[i], "_dc_gain"});
      keys.push_back({"ctle_", settings[i], "_delay_ps"});
      keys.push_back({"ctle_", settings[i], "_zeros_hz"});
      keys.push_back({"ctle_", settings[i], "_poles_hz"});
      foreach (paths[j]) keys.push_back({"pulse_", settings[i], "_", paths[j]});
    end
  endfunction

  // plain decimal or exponent notation, nothing after it
  static function bit is_number(string token);
    int i = 0;
    int digits = 0;
    int length = token.len();

    if (i < length && (token[i] == "+" || token[i] == "-")) i++;
    while (i < length && token[i] >= "0" && token[i] <= "9") begin i++; digits++; end
    if (i < length && token[i] == ".") begin
      i++;
      while (i < length && token[i] >= "0" && token[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < length && (token[i] == "e" || token[i] == "E")) begin
      i++;
      digits = 0;
      if (i < length && (token[i] == "+" || token[i] == "-")) i++;
      while (i < length && token[i] >= "0" && token[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == length;
  endfunction

  static function void split(string line, ref string tokens[$]);
    int start = -1;

    tokens.delete();
    for (int i = 0; i <= line.len(); i++) begin
      byte c = (i < line.len()) ? line[i] : 8'h20;
      if (c == "#") c = 8'h20;
      if (c == 8'h20 || c == 8'h09 || c == 8'h0a || c == 8'h0d) begin
        if (start >= 0) tokens.push_back(line.substr(start, i - 1));
        start = -1;
        if (i < line.len() && line[i] == "#") break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  // line 0 is the file as a whole
  function void fail(int line_number, string message);
    if (line_number > 0) $display("model: %s line %0d: %s", path, line_number, message);
    else $display("model: %s: %s", path, message);
    ok = 0;
  endfunction

  // Returns 0 after printing every fault found
  function bit load(string file_name);
    int fd;
    int line_number = 0;
    string line;
    string tokens[$];
    string keys[$];

    path = file_name;
    ok = 1;
    fd = $fopen(file_name, "r");
    if (fd == 0) begin
      $display("model: cannot open parameter file %s", file_name);
      return 0;
    end

    while ($fgets(line, fd) != 0) begin
      string key;
      int count;
      real value;

      line_number++;
      split(line, tokens);
      if (tokens.size() == 0) continue;
      key = tokens.pop_front();

      if (key == "corner") begin
        if (tokens.size() != 1) fail(line_number, "corner takes one name");
        else if (corner != "") fail(line_number, "corner given twice");
        else corner = tokens[0];
        continue;
      end

      count = expected_count(key);
      if (count < 0) begin
        fail(line_number, {"unknown key ", key});
        continue;
      end
      if (values.exists(key)) begin
        fail(line_number, {key, " given twice"});
        continue;
      end
      foreach (tokens[i]) if (!is_number(tokens[i])) begin
        fail(line_number, {key, ": '", tokens[i], "' is not a number"});
        count = -1;
        break;
      end
      if (count < 0) continue;

      // vectors carry their count first, fixed tables are bare values
      if (count == 0) begin
        if (tokens.size() < 2 || tokens[0].atoi() != tokens.size() - 1 ||
            $sscanf(tokens[0], "%g", value) != 1 || value != tokens[0].atoi()) begin
          fail(line_number, $sformatf("%s: count does not match its %0d values", key,
                                      tokens.size() > 0 ? tokens.size() - 1 : 0));
          continue;
        end
        void'(tokens.pop_front());
      end else if (tokens.size() != count) begin
        fail(line_number, $sformatf("%s: %0d values, expected %0d", key, tokens.size(), count));
        continue;
      end

      values[key] = {};
      foreach (tokens[i]) begin
        void'($sscanf(tokens[i], "%g", value));
        values[key].push_back(value);
      end
    end
    $fclose(fd);

    if (corner == "") fail(0, "missing key corner");
    all_keys(keys);
    foreach (keys[i]) if (!values.exists(keys[i])) fail(0, {"missing key ", keys[i]});
    if (ok && values["monitor_lag_cycles"][0] != $rtoi(values["monitor_lag_cycles"][0]))
      fail(0, "monitor_lag_cycles is not an integer");
    return ok;
  endfunction

  function real scalar(string key);
    return values[key][0];
  endfunction

  function void vector(string key, ref real destination[]);
    destination = new[values[key].size()];
    foreach (destination[i]) destination[i] = values[key][i];
  endfunction
endclass

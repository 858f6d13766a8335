package lodsig_params;

  // every key the parameter file may hold
  function automatic bit known(string key);
    return key == "vref" || key == "fclk" || key == "seed"
      || key == "cs1" || key == "ci1" || key == "cp1" || key == "cg"
      || key == "cs2" || key == "ci2" || key == "cp2"
      || key == "cu" || key == "c1" || key == "c2" || key == "cps"
      || key == "t1" || key == "t2" || key == "ts"
      || key == "ota1_ugb" || key == "ota2_ugb" || key == "sum_ugb"
      || key == "ota1_slew" || key == "ota2_slew" || key == "sum_slew"
      || key == "ota1_offset" || key == "ota2_offset" || key == "sum_offset"
      || key == "cmp_offset" || key == "noise_white" || key == "noise_flicker"
      || key == "ota1_curve" || key == "ota2_curve" || key == "sum_curve";
  endfunction

  function automatic string file_name();
    string path;
    if (!$value$plusargs("params=%s", path)) path = "";
    return path;
  endfunction

  // a line without its comment
  function automatic string strip(string line);
    for (int index = 0; index < line.len(); index++) begin
      if (line[index] == "#" && index == 0) return "";
      if (line[index] == "#") return line.substr(0, index - 1);
    end
    return line;
  endfunction

  function automatic int open_file();
    string path = file_name();
    int handle;
    if (path == "") return 0;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "lodsig_model: cannot open parameter file %s", path);
    return handle;
  endfunction

  // the file is parsed once, because every block asks for its keys at time zero
  string keys[$];
  real firsts[$];
  real seconds[$];
  int counts[$];
  bit loaded = 0;

  function automatic int load();
    string line, key;
    real first, second;
    int handle, count;
    if (loaded) return keys.size();
    loaded = 1;
    handle = open_file();
    if (handle == 0) return 0;
    while ($fgets(line, handle)) begin
      key = "";
      count = $sscanf(strip(line), "%s %f %f", key, first, second);
      keys.push_back(key);
      firsts.push_back(first);
      seconds.push_back(second);
      counts.push_back(count);
    end
    $fclose(handle);
    return keys.size();
  endfunction

  function automatic string key_at(int index);
    return keys[index];
  endfunction

  function automatic int count_at(int index);
    return counts[index];
  endfunction

  function automatic real first_at(int index);
    return firsts[index];
  endfunction

  function automatic real second_at(int index);
    return seconds[index];
  endfunction

  // value of a scalar key, or the fallback when the file or the key is missing
  function automatic real value(string name, real fallback);
    value = fallback;
    if (load() == 0) return value;
    foreach (keys[index])
      if (counts[index] >= 2 && keys[index] == name) value = firsts[index];
  endfunction

  function automatic bit given(string name);
    given = 0;
    if (load() == 0) return given;
    foreach (keys[index])
      if (counts[index] >= 1 && keys[index] == name) given = 1;
  endfunction

  // a misspelt key would silently leave its effect ideal, so stop on any unknown key
  function automatic int check();
    if (load() == 0) return 0;
    foreach (keys[index]) begin
      if (counts[index] <= 0) continue;
      if (!known(keys[index]))
        $fatal(1, "lodsig_model: %s line %0d: unknown key %s", file_name(), index + 1, keys[index]);
      if (counts[index] < 2)
        $fatal(1, "lodsig_model: %s line %0d: %s has no number", file_name(), index + 1, keys[index]);
    end
    return keys.size();
  endfunction

endpackage

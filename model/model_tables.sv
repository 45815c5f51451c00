`timescale 1ns / 1fs

package model_tables;

  // the runner rewrites the parameter file as "name count value ..." lines
  task automatic read_values(input string path, input string name, output real values[]);
    int    file;
    int    count;
    int    found;
    real   value;
    string key;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    found = 0;
    values = new[0];
    while ($fscanf(file, "%s %d", key, count) == 2) begin
      if (key == name) begin
        values = new[count];
        found++;
      end
      for (int index = 0; index < count; index++) begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "model: %s ends inside %s", path, key);
        if (key == name) values[index] = value;
      end
    end
    $fclose(file);
    if (found != 1) $fatal(1, "model: %s holds %0d lines named %s", path, found, name);
  endtask

  task automatic read_value(input string path, input string name, output real value);
    real values[];

    read_values(path, name, values);
    if (values.size() != 1) $fatal(1, "model: %s must hold one value", name);
    value = values[0];
  endtask

endpackage

// Block parameters of the model, read by name from the file given by +parameters=FILE.
`timescale 1ps / 1fs

package model_parameters;

  // One "name value" pair a line; '#' starts a comment line. A missing name is fatal.
  function automatic real lookup(input string name);
    string path, line, key;
    real   value;
    int    file;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "model: no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(file)) begin
      if ($fgets(line, file) > 0 && line.substr(0, 0) != "#"
          && $sscanf(line, "%s %f", key, value) == 2 && key == name) begin
        $fclose(file);
        return value;
      end
    end
    $fclose(file);
    $fatal(1, "model: parameter %s missing from %s", name, path);
    return 0.0;
  endfunction

  // Linear interpolation on three rising points, extended past the ends along the end segments.
  // At ss and ff the corner's supply is also the low or the high one: an empty segment gives way to the other.
  function automatic real interpolate3(input real x, input real x0, input real x1, input real x2,
                                       input real y0, input real y1, input real y2);
    if (x1 > x0 && (x < x1 || x2 <= x1)) return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    if (x2 > x1) return y1 + (y2 - y1) * (x - x1) / (x2 - x1);
    return y1;
  endfunction

endpackage

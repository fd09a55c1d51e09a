// Reader for the model's plain-text setup file

package setup;

  // Each line holds a name and a value. The name is checked so that a setup file written in
  // another order stops the run instead of loading the wrong value.
  function automatic real read_value(input integer file, input string name);
    string found;
    real value;
    integer count;
    count = $fscanf(file, "%s %g\n", found, value);
    if (count != 2 || found != name)
      $fatal(1, "setup: expected %s, read '%s' (%0d fields)", name, found, count);
    return value;
  endfunction

endpackage

// Band map for the logic testbench

`timescale 1ps/1ps

package melclk_bandmap;

  localparam int BANDS = 16;
  localparam int MAX_LEVELS = 16;

  real vdd;
  int  levels;
  real level [MAX_LEVELS];
  real table_hz [BANDS][MAX_LEVELS];

  // Read every number on the lines that are not comments
  function automatic int read_numbers(input string path, ref real numbers[$]);
    int    fd;
    string line, token;
    fd = $fopen(path, "r");
    if (fd == 0) return 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line.getc(0) == "#") continue;
      token = "";
      for (int i = 0; i <= line.len(); i++) begin
        byte c;
        c = (i < line.len()) ? line.getc(i) : " ";
        if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
          if (token.len() > 0) numbers.push_back(token.atoreal());
          token = "";
        end else begin
          token = {token, string'(c)};
        end
      end
    end
    $fclose(fd);
    return 1;
  endfunction

  function automatic int load(input string path);
    real numbers[$];
    int  next;
    if (!read_numbers(path, numbers)) begin
      $display("band map %s cannot be opened", path);
      return 0;
    end
    if (numbers.size() < 2) begin
      $display("band map %s is empty", path);
      return 0;
    end
    vdd    = numbers[0];
    levels = int'(numbers[1]);
    if (levels < 3 || levels > MAX_LEVELS || numbers.size() != 2 + levels + BANDS * levels) begin
      $display("band map %s has %0d numbers, not a map of %0d levels", path, numbers.size(), levels);
      return 0;
    end
    next = 2;
    for (int i = 0; i < levels; i++) level[i] = numbers[next++];
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < levels; i++) table_hz[b][i] = numbers[next++];
    return 1;
  endfunction

  function automatic real middle();
    return vdd / 2.0;
  endfunction

  function automatic real window_low();
    return level[0];
  endfunction

  function automatic real window_high();
    return level[levels-1];
  endfunction

  // Interpolate the oscillator frequency, flat beyond the window
  function automatic real frequency(input int band, input real vctrl);
    int i;
    if (vctrl <= level[0]) return table_hz[band][0];
    if (vctrl >= level[levels-1]) return table_hz[band][levels-1];
    i = 0;
    while (vctrl > level[i+1]) i++;
    return table_hz[band][i] + (table_hz[band][i+1] - table_hz[band][i])
         * (vctrl - level[i]) / (level[i+1] - level[i]);
  endfunction

endpackage

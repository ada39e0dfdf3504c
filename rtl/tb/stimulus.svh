// 5 MHz clock, high for track
// a stop holds the present level, and a restart toggles at once
always begin
  #(HalfPeriod);
  if (!clock_run) wait (clock_run);
  clk = ~clk;
end

// seeded draws and waits in picoseconds
function automatic int uniform(input int low, input int high);
  return $dist_uniform(seed, low, high);
endfunction

task automatic pause(input int picoseconds);
  #(picoseconds * 0.001);
endtask

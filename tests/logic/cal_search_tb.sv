module cal_search_tb;

  // measured DAC step, 0.206 to 0.248 mV across corners
  parameter real step_mv = 0.23;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       cmp;
  logic       cal;
  logic [6:0] trim;
  logic       done;

  // Icarus 13 takes $isunknown({cal, trim, done}) as true with every bit
  // known, so the outputs are checked through this vector.
  wire  [8:0] outputs = {cal, trim, done};

  real  offset_mv = 0.0;
  logic cmp_forced = 1'b0;
  logic cmp_level = 1'b0;
  int   failures = 0;
  int   cal_rises = 0;

  cal_search search (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .cmp   (cmp),
    .cal   (cal),
    .trim  (trim),
    .done  (done)
  );

  always #5 clk = ~clk;

  always @(posedge cal) cal_rises++;

  // amplifier decision
  // The rounding unit adds half a step while cal is high. The inverter gives
  // cmp high while the open-loop output is low.
  function automatic real drive_offset(real offset, int code);
    return offset - step_mv * (code - 64);
  endfunction

  always_comb begin
    if (cmp_forced)
      cmp = cmp_level;
    else
      cmp = !(drive_offset(offset_mv, int'(trim)) + (cal ? step_mv / 2.0 : 0.0) > 0.0);
  end

  function automatic real centre_mv(int code);
    return step_mv * (code - 64);
  endfunction

  // checks
  task automatic fail(string message);
    failures++;
    $display("%s", message);
  endtask

  task automatic expect_reset(string name);
    if ($isunknown(outputs))
      fail($sformatf("%s: unknown output after reset, cal %b trim %b done %b", name, cal, trim, done));
    else if (cal !== 1'b0 || trim !== 7'd64 || done !== 1'b0)
      fail($sformatf("%s: after reset cal %b trim %0d done %b, expected 0 64 0", name, cal, trim, done));
  endtask

  task automatic expect_idle(string name, int code);
    if ($isunknown(outputs))
      fail($sformatf("%s: unknown output, cal %b trim %b done %b", name, cal, trim, done));
    else if (cal !== 1'b0 || trim !== code || done !== 1'b1)
      fail($sformatf("%s: cal %b trim %0d done %b, expected 0 %0d 1", name, cal, trim, done, code));
  endtask

  // One search: start is seen low at one edge and high at the next, which sets
  // cal, and the seventh decision clears it. Start is left high.
  task automatic search_for(string name, real offset, int code);
    int rises;
    offset_mv = offset;
    @(negedge clk) start = 1'b0;
    @(negedge clk) start = 1'b1;
    rises = cal_rises;
    repeat (7) @(negedge clk);
    if (cal !== 1'b1 || done !== 1'b0)
      fail($sformatf("%s: before the last decision cal %b done %b, expected 1 0", name, cal, done));
    @(negedge clk);
    if (cal_rises != rises + 1)
      fail($sformatf("%s: cal rose %0d times, expected once", name, cal_rises - rises));
    if (trim !== code)
      fail($sformatf("%s: offset %.4f mV gave code %0d, expected %0d", name, offset, trim, code));
    else
      expect_idle(name, code);
  endtask

  initial begin
    int rises;
    int moved;

    // power-on reset
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    expect_reset("power_on_reset");
    rst_n = 1'b1;

    // code boundaries, a quarter step inside each side
    for (int below = 0; below < 127; below++) begin
      search_for($sformatf("boundary_%0d_low", below), centre_mv(below) + step_mv / 4.0, below);
      search_for($sformatf("boundary_%0d_high", below), centre_mv(below) + 3.0 * step_mv / 4.0, below + 1);
    end

    // beyond both ends of the span
    search_for("end_high", centre_mv(127) + 1.0, 127);
    search_for("end_high_far", 50.0, 127);
    search_for("end_low", centre_mv(0) - 1.0, 0);
    search_for("end_low_far", -50.0, 0);

    // start held high for 300 us
    search_for("start_held", 1.0, 68);
    rises = cal_rises;
    moved = 0;
    repeat (30) begin
      @(negedge clk);
      if (trim !== 7'd68 || done !== 1'b1 || cal !== 1'b0)
        moved++;
    end
    if (cal_rises != rises || moved != 0)
      fail($sformatf("start_held: cal rose %0d more times, outputs moved in %0d of 30 cycles", cal_rises - rises, moved));

    // second start edge during a search
    offset_mv = centre_mv(37);
    @(negedge clk) start = 1'b0;
    @(negedge clk) start = 1'b1;
    rises = cal_rises;
    repeat (2) @(negedge clk);
    start = 1'b0;
    @(negedge clk) start = 1'b1;
    repeat (5) @(negedge clk);
    expect_idle("start_again", 37);
    repeat (10) @(negedge clk);
    if (cal_rises != rises + 1)
      fail($sformatf("start_again: cal rose %0d times, expected once", cal_rises - rises));
    expect_idle("start_again", 37);

    // start high at reset release
    offset_mv = centre_mv(90);
    rises = cal_rises;
    @(negedge clk) begin
      rst_n = 1'b0;
      start = 1'b1;
    end
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    if (cal_rises != rises)
      fail($sformatf("start_at_reset: cal rose %0d times with start high from reset", cal_rises - rises));
    expect_reset("start_at_reset");
    search_for("start_at_reset", centre_mv(90), 90);

    // reset in the middle of a search, off the clock edges
    offset_mv = centre_mv(23);
    @(negedge clk) start = 1'b0;
    @(negedge clk) start = 1'b1;
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b0;
    #1 expect_reset("reset_in_search");
    repeat (2) @(negedge clk);
    expect_reset("reset_in_search");
    rst_n = 1'b1;
    search_for("reset_in_search", centre_mv(23), 23);

    // unknown cmp at the decision of bit 4
    // The true decision clears the bit, so a kept bit shows how the RTL read
    // the unknown level. Only known outputs are required.
    for (int pass = 0; pass < 2; pass++) begin
      offset_mv = centre_mv(64);
      @(negedge clk) start = 1'b0;
      @(negedge clk) start = 1'b1;
      repeat (3) @(negedge clk);
      cmp_forced = 1'b1;
      cmp_level = pass ? 1'bz : 1'bx;
      @(negedge clk) cmp_forced = 1'b0;
      for (int edge_count = 0; edge_count < 4; edge_count++) begin
        if ($isunknown(outputs))
          fail($sformatf("unknown_cmp_%b: unknown output, cal %b trim %b done %b", cmp_level, cal, trim, done));
        @(negedge clk);
      end
      if ($isunknown(outputs) || cal !== 1'b0 || done !== 1'b1)
        fail($sformatf("unknown_cmp_%b: search did not end, cal %b trim %b done %b", cmp_level, cal, trim, done));
      else
        $display("unknown_cmp_%b: bit 4 %0s, code %0d", cmp_level, trim[4] ? "kept" : "cleared", trim);
      search_for($sformatf("unknown_cmp_%b", cmp_level), centre_mv(64), 64);
    end

    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog: no failures line is printed, so the run counts as broken
  initial begin
    #100000;
    $display("watchdog: bench still running at 100 ms");
    $finish;
  end

endmodule

// casweep_ctrl sequence check
`timescale 1ps/1ps

module ctrl_test;

  logic       ckl;
  logic       rst_n;
  logic       sweep;
  logic       dec;
  logic [4:0] trim;
  logic       cal;
  logic       root;
  logic [2:0] sele;
  logic [2:0] selo;
  logic       done;
  logic       cal_sat;
  logic [4:0] edge_position;
  logic       found;
  logic       tick;

  int failures;
  int seed;

  // Comparator and waveform model
  int        offset_code;
  bit        flip_votes;
  bit [31:0] wave;
  int        sample_position;
  logic [3:0] last_phase;
  logic       loaded_root;
  logic [2:0] loaded_sele;
  logic [2:0] loaded_selo;
  int         strobe;

  casweep_ctrl dut (
    .ckl           (ckl),
    .rst_n         (rst_n),
    .sweep         (sweep),
    .dec           (dec),
    .trim          (trim),
    .cal           (cal),
    .root          (root),
    .sele          (sele),
    .selo          (selo),
    .done          (done),
    .cal_sat       (cal_sat),
    .edge_position (edge_position),
    .found         (found),
    .tick          (tick)
  );

  initial ckl = 1'b0;
  always #1000 ckl = ~ckl;

  task automatic fail(input string message);
    failures++;
    $display("ctrl_test: FAIL at %0t ps: %s", $time, message);
  endtask

  // Model the analog path between the logic's outputs and dec
  // Each falling edge is a sample instant. The root and half selects that the logic shows
  // there are loaded just after the sample, the root first and then the staged selects, so
  // they act on the next sample. A trim change acts on the next strobe. The decision settles
  // 700 ps after its sample and is captured at the next falling edge.
  always @(negedge ckl) begin
    logic [3:0] phase;
    logic       decision;
    if (!rst_n) begin
      sample_position = 0;
      last_phase      = 4'd0;
      loaded_root     = 1'b0;
      loaded_sele     = 3'd0;
      loaded_selo     = 3'd0;
      strobe          = 0;
      dec             <= 1'b0;
    end else begin
      phase = loaded_root ? {loaded_selo, 1'b1} : {loaded_sele, 1'b0};
      if (4'(phase - last_phase) > 4'd1)
        fail($sformatf("the multiplexer moved from phase %0d to %0d", last_phase, phase));
      sample_position = (sample_position + 4'(phase - last_phase)) % 32;
      last_phase = phase;
      strobe++;
      if (cal)
        decision = (int'(trim) <= offset_code) ^ (flip_votes && strobe % 3 == 0);
      else
        decision = wave[sample_position];
      dec <= #700 decision;

      if (sele != loaded_sele && !(loaded_root == 1'b0 && root == 1'b1))
        fail("sele taken into the even half while the root was not leaving it");
      if (selo != loaded_selo && !(loaded_root == 1'b1 && root == 1'b0))
        fail("selo taken into the odd half while the root was not leaving it");
      loaded_root = root;
      loaded_sele = sele;
      loaded_selo = selo;
    end
  end

  function automatic int expected_edge(input bit [31:0] pattern);
    for (int i = 0; i < 32; i++)
      if (pattern[i] && !pattern[(i + 31) % 32])
        return i;
    return -1;
  endfunction

  // Reset, calibrate and check the code and the time to done
  task automatic calibrate(input int offset, input bit noisy, input bit sweep_early);
    int    strobes;
    int    expected;
    string noise;
    noise       = noisy ? " with one strobe in three flipped" : "";
    offset_code = offset;
    flip_votes  = noisy;
    sweep       = 1'b0;
    rst_n       = 1'b0;
    repeat (3) @(posedge ckl);
    @(negedge ckl);
    #300 rst_n = 1'b1;
    sweep = sweep_early;
    strobes = 0;
    while (!done && strobes < 64) begin
      @(posedge ckl);
      strobes++;
      #1;
    end
    expected = offset < 0 ? 0 : offset > 31 ? 31 : offset;
    $display("ctrl_test: offset %0d%s: done after %0d strobes, trim %0d, cal_sat %0b",
             offset, noise, strobes, trim, cal_sat);
    if (!done || strobes > 27)
      fail($sformatf("done after %0d strobes", strobes));
    if (trim != expected)
      fail($sformatf("trim %0d, expected %0d", trim, expected));
    if (cal_sat != (expected == 0 || expected == 31))
      fail($sformatf("cal_sat %0b for code %0d", cal_sat, trim));
    if (cal)
      fail("cal still high after done");
  endtask

  // Run sweeps over one waveform and check every result
  task automatic sweep_over(input bit [31:0] pattern, input int sweeps);
    int   expected;
    logic last_tick;
    logic [4:0] last_edge;
    int   edges;
    @(negedge ckl) sweep = 1'b0;
    repeat (3) @(negedge ckl);
    wave  = pattern;
    sweep = 1'b1;
    for (int n = 0; n < sweeps; n++) begin
      last_tick = tick;
      last_edge = edge_position;
      edges = 0;
      while (tick == last_tick && edges < 80) begin
        @(posedge ckl);
        edges++;
        #1;
      end
      expected = expected_edge(pattern);
      $display("ctrl_test: pattern %h: tick after %0d edges, edge %0d, found %0b", pattern, edges, edge_position, found);
      if (tick == last_tick)
        fail("no tick within 80 edges");
      if (found != (expected >= 0))
        fail($sformatf("found %0b, expected %0b", found, expected >= 0));
      if (expected >= 0 && edge_position != expected)
        fail($sformatf("edge %0d, expected %0d", edge_position, expected));
      if (expected < 0 && edge_position != last_edge)
        fail("edge changed by a sweep without a crossing");
    end
  endtask

  initial begin
    failures = 0;
    wave     = 32'd0;
    rst_n    = 1'b0;
    sweep    = 1'b0;

    // Calibrate to several offsets, two of them with flipped strobes
    $display("ctrl_test: calibration");
    calibrate(16, 1'b0, 1'b0);
    calibrate(0, 1'b0, 1'b0);
    calibrate(31, 1'b0, 1'b0);
    calibrate(19, 1'b1, 1'b0);
    calibrate(7, 1'b1, 1'b0);
    calibrate(-4, 1'b0, 1'b0);
    calibrate(40, 1'b0, 1'b0);

    // Sweep right after calibration, which ended on decisions of 1
    $display("ctrl_test: first sweep after calibration");
    calibrate(31, 1'b0, 1'b1);
    wave = 32'h001f_f000;
    begin : first_sweep
      logic last_tick;
      last_tick = tick;
      while (tick == last_tick) @(posedge ckl);
      #1;
      $display("ctrl_test: first sweep: edge %0d, found %0b", edge_position, found);
      if (!found || edge_position != 5'd12)
        fail($sformatf("first sweep edge %0d, expected 12", edge_position));
    end

    // Crossings across the wrap, at 0, several and none
    $display("ctrl_test: sweeps");
    sweep_over(32'he000_003f, 2);
    sweep_over(32'h0000_07ff, 1);
    sweep_over(32'h03f0_0038, 1);
    sweep_over(32'h0000_0000, 1);
    sweep_over(32'h8000_0000, 1);
    sweep_over(32'hffff_ffff, 1);

    // Random waveforms, each sweep starting from another position
    $display("ctrl_test: random sweeps");
    seed = 7;
    repeat (24) sweep_over($random(seed) & $random(seed), 1);

    // Stop a sweep part way and restart it from where it stood
    $display("ctrl_test: sweep stopped and restarted");
    wave  = 32'h0003_c000;
    @(negedge ckl) sweep = 1'b1;
    repeat (12) @(negedge ckl);
    sweep = 1'b0;
    begin : restart
      logic       last_tick;
      logic [4:0] stopped_at;
      int         edges;
      repeat (6) @(negedge ckl);
      stopped_at = dut.position;
      last_tick  = tick;
      wave  = 32'h0000_0f00;
      sweep = 1'b1;
      repeat (3) @(posedge ckl);
      #1;
      if (dut.position != 5'(stopped_at + 1))
        fail($sformatf("restart moved from %0d to %0d", stopped_at, dut.position));
      edges = 3;
      while (tick == last_tick && edges < 80) begin
        @(posedge ckl);
        edges++;
        #1;
      end
      $display("ctrl_test: restarted sweep: tick after %0d edges, edge %0d, found %0b", edges, edge_position, found);
      if (edges < 34)
        fail("a partial sweep was published");
      if (edge_position != 5'd8 || !found)
        fail($sformatf("restarted sweep edge %0d, expected 8", edge_position));
    end

    // Reset returns the position to 0
    $display("ctrl_test: reset during a sweep");
    rst_n = 1'b0;
    #10;
    if (dut.position != 5'd0 || root || sele != 3'd0 || selo != 3'd0 || tick || found || edge_position != 5'd0)
      fail("reset left the sweep state");

    $display("sequence_failures = %0d", failures);
    $finish;
  end

endmodule

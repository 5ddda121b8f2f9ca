// Self-checking bench for davit_logic (Icarus, -g2012): the RTL against a reference model
// of the loop law, written here from the law itself in a plain behavioural style (edge
// counts and integers, no shared code with the RTL).
//
// The model (architecture, "The loop law and its signs", and cases A and B):
//   - the decision is late as it stands at each falling edge of clk;
//   - rising edges are counted in blocks of 8 from preset or from the last override edge;
//     the 8th edge of a block updates: code + 1 - 2 * decision, held at 0 and 127; the eighth
//     update in a row that would leave the range (a push against a rail) loads 64 instead;
//   - upd is high from the 4th to the 6th rising edge after an update;
//   - preset_n low: 64, count and history cleared at once; ovr_en high: code = ovr_code at
//     once;
//   - the override is taken without a clock edge: after its release the code is the last
//     ovr_code (64 if preset_n was low then) until the first rising edge, and that edge (and
//     every edge under the override or the preset) loads that code and starts a new block, of
//     which it is the first edge: the first update after a release is the 8th rising edge
//     after it, from ovr_code, whether or not a clock edge came during the override.
// Every half period (1.5 ns after each clk edge) and after each asynchronous input change,
// code and upd are compared with the model; directed sequences also check absolute values
// typed in from the law. The bench ends after a fixed stimulus (no time limit) and prints
// `failures = N` (mismatches plus directed misses) and `checks = N`.
`timescale 1ns/1ps

module davit_logic_tb;
  localparam real HALF = 3.125;          // 160 MHz

  logic       clk = 1'b0, preset_n = 1'b1, ovr_en = 1'b0, late = 1'b0;
  logic [6:0] ovr_code = 7'd0;
  wire  [6:0] code;
  wire        upd;

  davit_logic dut (.clk(clk), .preset_n(preset_n), .ovr_en(ovr_en), .ovr_code(ovr_code),
                   .late(late), .code(code), .upd(upd));

  integer failures = 0, checks = 0, seed = 20251222;

  // ---- clock: runs while clk_run, stops at whatever level it has ----
  logic clk_run = 1'b0;
  always begin
    #HALF;
    if (clk_run) clk = ~clk;
  end

  // ---- reference model ----
  integer m_acc = 64;       // accumulator
  integer m_edges = 0;      // rising edges since the block started (0..7)
  integer m_dec = 0;        // the decision flop
  integer m_pushes = 0;     // updates in a row that pushed against a rail
  integer m_since = -1;     // rising edges since the last update, -1 for none
  integer n_rise = 0;       // rising edges seen (for the directed sequences)
  integer m_held = 64;      // the code an override or preset leaves for the next edge
  logic   m_take = 1'b0;    // that next edge loads m_held (no edge since the release)

  task automatic model_preset;
    m_acc = 64; m_edges = 0; m_dec = 0; m_pushes = 0; m_since = -1;
    m_held = 64; m_take = 1'b1;
  endtask

  always @(negedge preset_n) model_preset;

  // While preset_n is low the held code is 64; while ovr_en is high (preset_n high) it
  // follows ovr_code; either one marks the next edge as loading it.
  always @(preset_n or ovr_en or ovr_code)
    if (preset_n === 1'b0) begin
      m_held = 64; m_take = 1'b1;
    end else if (ovr_en === 1'b1) begin
      m_held = ovr_code; m_take = 1'b1;
    end

  always @(negedge clk)
    if (preset_n === 1'b1) m_dec = late;

  always @(posedge clk) begin
    n_rise = n_rise + 1;
    if (preset_n !== 1'b1) begin
      model_preset;
    end else if (m_take) begin
      m_acc = m_held; m_edges = 1; m_pushes = 0; m_since = -1;
      if (ovr_en !== 1'b1) m_take = 1'b0;
    end else if (m_edges == 7) begin
      integer want;
      want = m_acc + 1 - 2 * m_dec;
      if (want < 0 || want > 127) begin
        m_pushes = m_pushes + 1;
        if (m_pushes == 8) begin
          m_acc = 64;
          m_pushes = 0;
        end
      end else begin
        m_acc = want;
        m_pushes = 0;
      end
      m_edges = 0;
      m_since = 0;
    end else begin
      m_edges = m_edges + 1;
      if (m_since >= 0) m_since = m_since + 1;
    end
  end

  function automatic integer model_code;
    model_code = ovr_en ? ovr_code : (m_take ? m_held : m_acc);
  endfunction

  function automatic logic model_upd;
    model_upd = (m_since == 4 || m_since == 5);
  endfunction

  // ---- comparison ----
  task automatic compare(input string where);
    checks = checks + 1;
    if (code !== model_code() || upd !== model_upd()) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("MISMATCH %s at %0t: code %0d upd %b, model %0d %b", where, $time, code, upd,
                 model_code(), model_upd());
    end
  endtask

  always @(clk) begin
    #1.5;
    if (preset_n === 1'b1 || preset_n === 1'b0) compare("edge+1.5");
  end

  task automatic expect_code(input integer want, input string what);
    checks = checks + 1;
    if (code !== want) begin
      failures = failures + 1;
      $display("DIRECTED %s at %0t: code %0d, law says %0d", what, $time, code, want);
    end
  endtask

  // ---- upd against the code's changes (case B), independent of the model: the code is
  // still for at least 3 clk periods either side of upd's rising edge, and upd is high for
  // 2 periods. Override and preset restart the watch.
  integer last_change = -100, upd_rise = -100;
  logic [6:0] code_seen;
  always @(code) begin
    if (!ovr_en && preset_n === 1'b1 && !$isunknown(code_seen)) begin
      checks = checks + 1;
      if (n_rise - upd_rise < 3) begin
        failures = failures + 1;
        $display("UPD at %0t: code moved %0d edges after upd rose", $time, n_rise - upd_rise);
      end
      last_change = n_rise;
    end
    code_seen = code;
  end
  always @(posedge ovr_en or negedge preset_n) upd_rise = -100;
  always @(posedge upd) begin
    upd_rise = n_rise;
    checks = checks + 1;
    if (n_rise - last_change < 3) begin
      failures = failures + 1;
      $display("UPD at %0t: rose %0d edges after the code moved", $time, n_rise - last_change);
    end
  end
  always @(negedge upd) begin
    checks = checks + 1;
    if (preset_n === 1'b1 && !ovr_en && n_rise - upd_rise != 2) begin
      failures = failures + 1;
      $display("UPD at %0t: high for %0d edges, not 2", $time, n_rise - upd_rise);
    end
  end

  // ---- stimulus helpers ----
  // Wait for the next rising edge, then 1 ns (away from both edges).
  task automatic after_rise;
    @(posedge clk); #1.0;
  endtask

  // Run whole blocks from the current block start with late set per period by pattern:
  // bit p of pattern is late in period p.
  task automatic blocks(input integer n, input logic [7:0] pattern);
    repeat (n) begin
      for (int p = 0; p < 8; p++) begin
        late = pattern[m_edges];
        after_rise;
      end
    end
  endtask

  // Hold late until n updates have been made; return 1 ns after the last update's edge.
  task automatic updates(input integer n, input logic value);
    integer k;
    late = value;
    for (k = 0; k < n; k++) begin
      @(posedge clk); #0.5;
      while (m_since != 0) begin
        @(posedge clk); #0.5;
      end
    end
    #0.5;
  endtask

  // Wait until at least 0.4 ns from any clock toggle (toggles lie on a 3.125 ns grid), so
  // that an asynchronous change never meets an edge.
  task automatic away_from_edges;
    real ph;
    ph = $realtime - HALF * $floor($realtime / HALF);
    if (ph < 0.4) #(0.4 - ph);
    else if (ph > HALF - 0.4) #(HALF - ph + 0.4);
  endtask

  task automatic random_blocks(input integer n, input integer bias_pct);
    repeat (8 * n) begin
      late = (($random(seed) % 100 + 100) % 100) < bias_pct;
      after_rise;
    end
  endtask

  task automatic override_to(input integer value, input integer edges);
    #0.4;
    away_from_edges;
    ovr_en = 1'b1; ovr_code = value;
    #0.1 compare("override at once"); expect_code(value, "override at once");
    repeat (edges) after_rise;
    away_from_edges;
    ovr_en = 1'b0;
    #0.1 compare("override release");
  endtask

  // Stop the clock (after a falling edge if stop_high is 0, after a rising one if 1), hold the
  // override at value for hold_ns with no clock edge, release it, move ovr_code, restart the
  // clock: the code must be value from the release to the first update, which steps from it
  // by late_v (held at a rail by a push). X5: at power-up the clock may start long after the
  // override is released, and a user cannot count clock periods under it.
  task automatic release_before_edge(input integer value, input logic stop_high,
                                     input logic late_v, input real hold_ns);
    integer want;
    if (stop_high) @(posedge clk); else @(negedge clk);
    #0.5 clk_run = 1'b0;
    #1.3 ovr_en = 1'b1; ovr_code = value;
    #0.1 compare("override, clock stopped"); expect_code(value, "override, clock stopped");
    #(hold_ns) ovr_en = 1'b0;
    #0.1 compare("release before the first edge");
    expect_code(value, "release before the first edge holds ovr_code");
    #1.0 ovr_code = ~value;
    #0.1 compare("ovr_code moved after the release");
    expect_code(value, "ovr_code moved after the release is not taken");
    #2.0 clk_run = 1'b1;
    want = value + 1 - 2 * late_v;
    if (want < 0) want = 0;
    if (want > 127) want = 127;
    updates(1, late_v);
    expect_code(want, "first update after a release with no edge starts from ovr_code");
  endtask

  // ---- the sequences ----
  integer start, k, v;
  initial begin
    // Power up unknown, preset from an explicit falling edge, clock not yet running (it
    // comes through the line): a 10 ns override at 127 released before the first clock
    // edge. The code stays 127, ovr_code moving after the release is not taken, and the
    // first update (the 8th rising edge once the clock runs) steps down from 127.
    preset_n = 1'bx; late = 1'bx; ovr_code = 7'bx;
    #1 preset_n = 1'b0;
    #0.1 compare("preset at once"); expect_code(64, "preset at once");
    late = 1'b1; ovr_code = 7'd0;
    #2 preset_n = 1'b1;
    #0.1 compare("preset release, no clock"); expect_code(64, "preset release, no clock");
    #2 ovr_en = 1'b1; ovr_code = 7'd127;
    #0.1 compare("override at power-up"); expect_code(127, "override at power-up");
    #10 ovr_en = 1'b0;
    #0.1 compare("release at power-up"); expect_code(127, "release at power-up holds 127");
    #1 ovr_code = 7'd3;
    #0.1 expect_code(127, "ovr_code moved after the release at power-up");
    #5 clk_run = 1'b1;
    repeat (7) after_rise;
    expect_code(127, "seven edges after the release at power-up");
    updates(1, 1'b1); expect_code(126, "first update at power-up steps down from 127");
    updates(1, 1'b1); expect_code(125, "second update at power-up");
    // The same at 120 with the clock stopped high, stepping up.
    release_before_edge(120, 1'b1, 1'b0, 10.0);
    // The preset dominates: an override released while preset_n is low leaves 64; a preset
    // after a release with no edge since takes the override back; a preset released while
    // the override holds leaves the override's code for the release.
    @(negedge clk); #0.5 clk_run = 1'b0;
    #1.3 preset_n = 1'b0;
    #1 ovr_en = 1'b1; ovr_code = 7'd120;
    #0.1 compare("override under preset"); expect_code(120, "override under preset");
    #5 ovr_en = 1'b0;
    #0.1 compare("release under preset"); expect_code(64, "release under preset gives 64");
    #2 preset_n = 1'b1;
    #0.1 compare("preset release after the override"); expect_code(64, "preset release after the override");
    #2 ovr_en = 1'b1; ovr_code = 7'd100;
    #5 ovr_en = 1'b0;
    #0.1 expect_code(100, "release, no edge");
    #2 preset_n = 1'b0;
    #0.1 compare("preset after a release, no edge"); expect_code(64, "preset after a release, no edge");
    #2 preset_n = 1'b1;
    #2 ovr_en = 1'b1; ovr_code = 7'd20;
    #2 preset_n = 1'b0;
    #2 preset_n = 1'b1;
    #0.1 compare("preset released under the override");
    #2 ovr_en = 1'b0;
    #0.1 compare("release after the preset"); expect_code(20, "preset released under the override, then the release");
    #2 clk_run = 1'b1;
    updates(1, 1'b0); expect_code(21, "first update from the override after a preset under it");

    // A preset with the clock on during it, as before the other sequences.
    away_from_edges;
    preset_n = 1'b0;
    #0.1 compare("preset, clock running"); expect_code(64, "preset, clock running");
    late = 1'b0; ovr_code = 7'd0;
    #20.3 away_from_edges; preset_n = 1'b1;
    #0.1 compare("preset release");

    // Both signs: late = 0 raises one a block, late = 1 lowers.
    updates(3, 1'b0); expect_code(67, "three updates with late = 0");
    updates(5, 1'b1); expect_code(62, "five updates with late = 1");

    // Only period 7's decision counts (R2): late in periods 0..6 opposite to period 7.
    while (m_edges != 0) after_rise;
    start = code;
    blocks(2, 8'b0111_1111); expect_code(start + 2, "late 0 only in period 7");
    blocks(2, 8'b1000_0000); expect_code(start, "late 1 only in period 7");

    // Top rail: override to 127, push with late = 0: held for 7 updates, 64 at the 8th.
    override_to(127, 3);
    updates(7, 1'b0); expect_code(127, "seven pushes at 127");
    updates(1, 1'b0); expect_code(64, "eighth push at 127 reloads 64");
    updates(2, 1'b0); expect_code(66, "climbs again from 64");
    // An interrupted run of pushes restarts its count.
    override_to(127, 2);
    updates(5, 1'b0); expect_code(127, "five pushes");
    updates(1, 1'b1); expect_code(126, "late = 1 at 127 steps down");
    updates(1, 1'b0); expect_code(127, "back to the rail, not a push");
    updates(7, 1'b0); expect_code(127, "seven new pushes");
    updates(1, 1'b0); expect_code(64, "eighth new push reloads 64");
    // An override clears the count, even one back to the same rail.
    override_to(127, 1);
    updates(5, 1'b0); expect_code(127, "five pushes before a new override");
    override_to(127, 1);
    updates(7, 1'b0); expect_code(127, "seven pushes after the new override");
    updates(1, 1'b0); expect_code(64, "eighth push after the new override reloads 64");

    // Bottom rail.
    override_to(0, 2);
    updates(7, 1'b1); expect_code(0, "seven pushes at 0");
    updates(1, 1'b1); expect_code(64, "eighth push at 0 reloads 64");
    override_to(0, 1);
    updates(1, 1'b0); expect_code(1, "late = 0 at 0 steps up");
    updates(1, 1'b1); expect_code(0, "back to 0");
    updates(3, 1'b1); expect_code(0, "three pushes at 0");

    // Override while updates are due, ovr_code changing during the override.
    for (k = 0; k < 20; k++) begin
      random_blocks(1 + k % 3, 50);
      #(($random(seed) & 3) + 0.3);
      away_from_edges;
      ovr_en = 1'b1;
      for (v = 0; v < 3; v++) begin
        away_from_edges;
        ovr_code = $random(seed);
        #0.1 compare("ovr_code change at once");
        #(1.0 + ($random(seed) & 7));
      end
      away_from_edges;
      ovr_en = 1'b0;
      #0.1 compare("override release");
    end

    // Preset during operation, at random points of the block.
    for (k = 0; k < 10; k++) begin
      random_blocks(2 + k % 4, 30);
      #(($random(seed) & 3) + 0.2);
      away_from_edges;
      preset_n = 1'b0;
      #0.1 compare("preset in operation"); expect_code(64, "preset in operation");
      #(($random(seed) & 15) + 0.4);
      away_from_edges;
      preset_n = 1'b1;
      #0.1 compare("preset release");
    end

    // Releases with no clock edge during the override, in operation, at both rails and at
    // codes whose every bit moves; the clock stopped low and high, overrides of 0.3-10 ns.
    release_before_edge(127, 1'b0, 1'b0, 10.0);   // push at the top rail: held
    release_before_edge(0, 1'b1, 1'b1, 0.3);      // push at the bottom rail: held
    release_before_edge(0, 1'b0, 1'b0, 3.0);
    release_before_edge(127, 1'b1, 1'b1, 3.0);
    release_before_edge(63, 1'b0, 1'b0, 1.0);
    release_before_edge(64, 1'b1, 1'b1, 1.0);
    for (k = 0; k < 12; k++) begin
      random_blocks(1 + k % 3, 50);
      v = $random(seed);
      release_before_edge(v & 127, k % 2, ($random(seed) & 1), 0.3 + (k % 4) * 2.5);
    end

    // No clock: the code holds whatever late, ovr_code and time do (stopped low and high).
    for (k = 0; k < 2; k++) begin
      random_blocks(3, 50);
      if (k == 0) @(negedge clk); else @(posedge clk);   // stop low, then high
      #0.5 clk_run = 1'b0;
      start = code;
      repeat (40) begin
        #10 late = $random(seed); ovr_code = $random(seed);
        expect_code(start, "no clock holds");
      end
      clk_run = 1'b1;
    end

    // Random operation: drifts both ways and rides into both rails.
    random_blocks(300, 50);
    random_blocks(200, 15);     // mostly late = 0: up to 127, pushes, reloads
    random_blocks(200, 85);     // mostly late = 1: down to 0
    random_blocks(100, 50);

    clk_run = 1'b0;
    #20;
    if (checks < 1000) begin
      failures = failures + 1;
      $display("too few checks: %0d", checks);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

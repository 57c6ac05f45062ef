// async_top testbench
`timescale 1ns/1ps

module async_top_tb;
  localparam integer S = 8;
  localparam integer NMAX = 4096;
  // Hold reset for 5 ns: the stages fall in turn in about 1 ns
  localparam integer RESET_PS = 5000;
  localparam integer QUIET_PS = 5000;

  string env;
  integer seed, n_tokens, smin, smax, rmin, rmax, limit_ns, event_limit;
  reg configured = 1'b0;
  reg running = 1'b0;
  reg rst = 1'b1;
  reg rin = 1'b0;
  reg aout = 1'b0;
  wire ain, rout;

  // Stage outputs and acknowledge inputs, read at the cell pins
  wire [S:1] q;
  wire [S:1] ab;

  // Output each acknowledge inverts: the next stage's, or aout for stage 8
  wire [S:1] successor = {aout, q[S:2]};

  // Counts: 0 the sender's toggles, 1..S the stages', S+1 the receiver's
  integer count [0:S+1];
  integer token [0:S];
  integer sent, delivered, acked, in_order;
  integer ain_toggles, rout_toggles;
  integer events = 0;
  integer stalls, held_min, held_max, occupancy_max;
  reg [S:1] q_stalled;
  reg aout_stalled;
  real t_last, t_first_deliver, t_last_deliver;

  async_top dut (.rst(rst), .rin(rin), .ain(ain), .rout(rout), .aout(aout));

  // Probe the C-elements by instance
  // A flat netlist (Yosys, OpenROAD) keeps the generate scope in escaped instance names.
  assign q[1] = dut.u_c1.Q;
  assign ab[1] = dut.u_c1.B;
  assign q[S] = dut.u_c8.Q;
  assign ab[S] = dut.u_c8.B;
`ifdef ASYNC_TOP_FLAT
  assign q[2] = dut.\stage[2].u_c .Q;
  assign q[3] = dut.\stage[3].u_c .Q;
  assign q[4] = dut.\stage[4].u_c .Q;
  assign q[5] = dut.\stage[5].u_c .Q;
  assign q[6] = dut.\stage[6].u_c .Q;
  assign q[7] = dut.\stage[7].u_c .Q;
  assign ab[2] = dut.\stage[2].u_c .B;
  assign ab[3] = dut.\stage[3].u_c .B;
  assign ab[4] = dut.\stage[4].u_c .B;
  assign ab[5] = dut.\stage[5].u_c .B;
  assign ab[6] = dut.\stage[6].u_c .B;
  assign ab[7] = dut.\stage[7].u_c .B;
`else
  assign q[2] = dut.stage[2].u_c.Q;
  assign q[3] = dut.stage[3].u_c.Q;
  assign q[4] = dut.stage[4].u_c.Q;
  assign q[5] = dut.stage[5].u_c.Q;
  assign q[6] = dut.stage[6].u_c.Q;
  assign q[7] = dut.stage[7].u_c.Q;
  assign ab[2] = dut.stage[2].u_c.B;
  assign ab[3] = dut.stage[3].u_c.B;
  assign ab[4] = dut.stage[4].u_c.B;
  assign ab[5] = dut.stage[5].u_c.B;
  assign ab[6] = dut.stage[6].u_c.B;
  assign ab[7] = dut.stage[7].u_c.B;
`endif

  function [31:0] xorshift(input [31:0] x);
    reg [31:0] y;
    begin
      y = x ^ (x << 13);
      y = y ^ (y >> 17);
      xorshift = y ^ (y << 5);
    end
  endfunction

  // Report a failed check and stop
  task automatic fail(input string what);
    begin
      $display("FAIL %s t=%0.3f", what, $realtime);
      $display("SUMMARY env=%s sent=%0d delivered=%0d in_order=%0d held=%0d pass=0",
               env, sent, delivered, in_order, count[1] - acked);
      $fatal(1, "async_top_tb: %s at t=%0.3f", what, $realtime);
    end
  endtask

  // Read plusargs
  initial begin : configure
    integer slow;
    if (!$value$plusargs("env=%s", env)) env = "fast";
    if (env == "slow") slow = 1;
    else if (env == "fast") slow = 0;
    else $fatal(1, "async_top_tb: +env=%s is not one of slow, fast", env);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("n=%d", n_tokens)) n_tokens = 32;

    // Waits in ps: the slow receiver takes far longer than a token's 8 stage delays
    if (!$value$plusargs("smin=%d", smin)) smin = slow ? 200 : 0;
    if (!$value$plusargs("smax=%d", smax)) smax = slow ? 400 : 300;
    if (!$value$plusargs("rmin=%d", rmin)) rmin = slow ? 4000 : 0;
    if (!$value$plusargs("rmax=%d", rmax)) rmax = slow ? 12000 : 300;
    if (seed < 1) $fatal(1, "async_top_tb: +seed=%0d must be 1 or more", seed);
    if (n_tokens < 1 || n_tokens > NMAX) $fatal(1, "async_top_tb: +n=%0d is not in 1..%0d", n_tokens, NMAX);
    if (smin < 0 || smax < smin) $fatal(1, "async_top_tb: +smin=%0d +smax=%0d must satisfy 0 <= smin <= smax", smin, smax);
    if (rmin < 0 || rmax < rmin) $fatal(1, "async_top_tb: +rmin=%0d +rmax=%0d must satisfy 0 <= rmin <= rmax", rmin, rmax);

    // Bound a run by simulated time and by events
    // A token needs at most one sender wait, one receiver wait and 2 ns in the chain, and makes 2 S + 2 events.
    if (!$value$plusargs("limit_ns=%d", limit_ns))
      limit_ns = (RESET_PS + (n_tokens + S) * (smax + rmax + 2000) + 2 * QUIET_PS) / 1000 + 1;
    event_limit = 4 * S * (n_tokens + S + 2);
    $display("RUN env=%s seed=%0d n=%0d smin=%0d smax=%0d rmin=%0d rmax=%0d limit_ns=%0d",
             env, seed, n_tokens, smin, smax, rmin, rmax, limit_ns);
    configured = 1'b1;
  end

  // Reset, check every stage empty, release
  initial begin : reset
    integer i;
    for (i = 0; i <= S + 1; i = i + 1) count[i] = 0;
    for (i = 0; i <= S; i = i + 1) token[i] = 0;
    sent = 0;
    delivered = 0;
    acked = 0;
    ain_toggles = 0;
    rout_toggles = 0;
    in_order = 1;
    stalls = 0;
    held_min = 0;
    held_max = 0;
    occupancy_max = 0;
    q_stalled = 0;
    aout_stalled = 0;
    wait (configured === 1'b1);
    #(RESET_PS / 1000.0);
    for (i = 1; i <= S; i = i + 1)
      if (q[i] !== 1'b0) fail($sformatf("reset left stage %0d at %b, q[8:1]=%b", i, q[i], q));
    $display("RESET t=%0.3f q=%b", $realtime, q);
    rst = 1'b0;
    #0.001;
    if ($isunknown(q) || $isunknown(ab) || $isunknown(ain) || $isunknown(rout))
      fail($sformatf("X after reset release: q[8:1]=%b ab[8:1]=%b ain=%b rout=%b", q, ab, ain, rout));
    if (ab !== {S{1'b1}}) fail($sformatf("acknowledge inputs ab[8:1]=%b after reset release, all 1 expected", ab));
    t_last = $realtime;
    running = 1'b1;
  end

  // Send n requests
  initial begin : sender
    reg [31:0] rng;
    integer k, wait_ps;
    wait (running === 1'b1);
    rng = seed * 32'h9E3779B1;
    for (k = 1; k <= n_tokens; k = k + 1) begin
      // Wait for the tracker too: a port and its probe change in the same time step, in either order.
      wait (ain === rin && count[1] == count[0]);
      rng = xorshift(rng);
      wait_ps = smin + rng % (smax - smin + 1);
      #(wait_ps / 1000.0);
      request(k);
    end
  end

  // Toggle rin with token k
  task automatic request(input integer k);
    begin
      token[0] = k;
      count[0] = count[0] + 1;
      sent = k;
      rin = ~rin;
    end
  endtask

  function automatic integer full_stages();
    integer i;
    begin
      full_stages = 0;
      for (i = 1; i < S; i = i + 1) if (q[i] !== q[i+1]) full_stages = full_stages + 1;
      if (q[S] !== aout) full_stages = full_stages + 1;
    end
  endfunction

  // Answer each toggle of rout
  initial begin : receiver
    reg [31:0] rng;
    integer wait_ps;
    wait (running === 1'b1);
    rng = (seed * 32'h9E3779B1) ^ 32'h85EBCA77;
    forever begin
      wait (rout !== aout && count[S] == acked + 1);
      rng = xorshift(rng);
      wait_ps = rmin + rng % (rmax - rmin + 1);
      #(wait_ps / 1000.0);
      if (count[0] > count[1]) stall();
      acked = acked + 1;
      count[S+1] = acked;
      aout = ~aout;
    end
  end

  // Note the tokens the chain holds while the sender waits for the receiver
  task automatic stall();
    integer held;
    begin
      held = count[1] - acked;
      if (held != full_stages())
        fail($sformatf("tracker holds %0d tokens and the chain %0d full stages", held, full_stages()));
      stalls = stalls + 1;
      if (stalls == 1 || held < held_min) held_min = held;
      if (held > held_max) begin
        held_max = held;
        q_stalled = q;
        aout_stalled = aout;
      end
    end
  endtask

  // Watch each stage
  genvar i;
  generate
    for (i = 1; i <= S; i = i + 1) begin : monitor
      always @(q[i]) if (running) stage_toggle(i);
    end
  endgenerate

  // Check a toggle of stage i against the protocol and move its token
  task automatic stage_toggle(input integer i);
    reg upstream, downstream;
    begin
      upstream = (i == 1) ? rin : q[i-1];
      downstream = (i == S) ? aout : q[i+1];
      if (q[i] !== 1'b0 && q[i] !== 1'b1) fail($sformatf("stage %0d went to %b", i, q[i]));
      if (count[i-1] != count[i] + 1)
        fail($sformatf("stage %0d toggled with no token waiting upstream (toggles: upstream %0d, stage %0d)",
                       i, count[i-1], count[i]));
      if (count[i+1] != count[i])
        fail($sformatf("stage %0d toggled with no room downstream (toggles: stage %0d, downstream %0d)",
                       i, count[i], count[i+1]));
      if (upstream !== q[i] || downstream === q[i])
        fail($sformatf("stage %0d toggled to %b with upstream %b and downstream %b", i, q[i], upstream, downstream));
      count[i] = count[i] + 1;
      token[i] = token[i-1];
      if (token[i] != count[i]) begin
        in_order = 0;
        fail($sformatf("stage %0d took token %0d as its toggle %0d", i, token[i], count[i]));
      end
      if (i == S) deliver();
      if (count[1] - acked > occupancy_max) occupancy_max = count[1] - acked;
    end
  endtask

  // Deliver the token stage 8 took
  task automatic deliver();
    begin
      delivered = delivered + 1;
      if (delivered == 1) t_first_deliver = $realtime;
      t_last_deliver = $realtime;
      $display("DELIVER index=%0d token=%0d t=%0.3f", delivered, token[S], $realtime);
      if (token[S] != delivered) begin
        in_order = 0;
        fail($sformatf("rout toggle %0d carries token %0d", delivered, token[S]));
      end
    end
  endtask

  function automatic string successor_name(input integer i);
    if (i == S) successor_name = "aout";
    else successor_name = $sformatf("stage %0d", i + 1);
  endfunction

  // Check each acknowledge input against its successor
  // Sample 1 ps after a change: the kit's NOR2 settles in zero time and a C-element takes about 100 ps.
  generate
    for (i = 1; i <= S; i = i + 1) begin : acknowledge
      always @(successor[i] or ab[i]) if (running) begin
        #0.001;
        if (ab[i] !== ~successor[i])
          fail($sformatf("stage %0d acknowledge input is %b with %s at %b", i, ab[i], successor_name(i), successor[i]));
      end
    end
  endgenerate

  // Count port toggles
  always @(ain) if (running) ain_toggles = ain_toggles + 1;
  always @(rout) if (running) rout_toggles = rout_toggles + 1;

  // Count events and forbid X
  always @(q or ab or ain or rout) begin
    events = events + 1;
    if (running) begin
      t_last = $realtime;
      if (events > event_limit) fail($sformatf("more than %0d cell events", event_limit));
      // Test each vector alone: Icarus 13 gave 1 for $isunknown of their concatenation with every bit known.
      if ($isunknown(q) || $isunknown(ab) || $isunknown(ain) || $isunknown(rout))
        fail($sformatf("X on q[8:1]=%b ab[8:1]=%b ain=%b rout=%b", q, ab, ain, rout));
    end
  end

  // End a stuck run
  initial begin : limit
    wait (configured === 1'b1);
    #(limit_ns);
    fail($sformatf("time limit %0d ns reached with %0d of %0d tokens sent, %0d delivered, %0d acknowledged",
                   limit_ns, sent, n_tokens, delivered, acked));
  end

  // Wait for the drain and quiet, then report
  initial begin : finish
    real t_drain, period;
    wait (running === 1'b1);
    wait (sent == n_tokens && acked == n_tokens);
    t_drain = $realtime;
    #(QUIET_PS / 1000.0);
    if (t_last > t_drain)
      fail($sformatf("chain still switching at t=%0.3f after the last acknowledge at t=%0.3f", t_last, t_drain));
    if (full_stages() != 0 || count[1] - acked != 0)
      fail($sformatf("drain left %0d full stages, tracker %0d tokens, q[8:1]=%b aout=%b",
                     full_stages(), count[1] - acked, q, aout));
    if (delivered != n_tokens) fail($sformatf("%0d of %0d tokens delivered", delivered, n_tokens));
    if (ain_toggles != n_tokens || rout_toggles != n_tokens)
      fail($sformatf("ain toggled %0d times and rout %0d for %0d tokens", ain_toggles, rout_toggles, n_tokens));
    period = n_tokens > 1 ? (t_last_deliver - t_first_deliver) / (n_tokens - 1) : 0.0;
    $display("DRAIN t=%0.3f first=%0.3f last=%0.3f period=%0.3f", t_drain, t_first_deliver, t_last_deliver, period);
    $display("CAPACITY stalls=%0d held_min=%0d held_max=%0d occupancy_max=%0d q=%b aout=%b",
             stalls, held_min, held_max, occupancy_max, q_stalled, aout_stalled);
    $display("SUMMARY env=%s sent=%0d delivered=%0d in_order=%0d held=%0d pass=1",
             env, sent, delivered, in_order, count[1] - acked);
    $finish;
  end
endmodule

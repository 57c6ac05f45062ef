// async_top testbench
`timescale 1ns/1ps

module async_top_tb;
  localparam integer S = 8;
  localparam integer NMAX = 4096;
  // Hold reset for 5 ns: the stages rise in turn in about 1 ns
  localparam integer RESET_PS = 5000;
  localparam integer QUIET_PS = 5000;
  // An acknowledge gate or a join must follow its inputs within 200 ps. Their models take at most 160 ps at
  // typ, and a gate wired to the stage after its successor follows at least 260 ps late.
  localparam real SETTLE_NS = 0.2;
  // A port must follow its stage within 50 ps. The kit's buffers carry zero delay in their models, and a
  // stage takes more than 110 ps, so a port wired to the next stage is late.
  localparam real PORT_NS = 0.05;

  string env;
  integer seed, n_tokens, smin, smax, rmin, rmax, limit_ns, event_limit;
  reg configured = 1'b0;
  reg running = 1'b0;
  reg rst_n = 1'b0;
  reg rin_a = 1'b1;
  reg rin_b = 1'b1;
  reg aout_a = 1'b1;
  reg aout_b = 1'b1;
  wire ain, rout;

  // Stage outputs and acknowledge inputs (B_N), read at the cell pins
  wire [S:1] q;
  wire [S:1] ack;
  wire sender_join, receiver_join;

  // Output each acknowledge follows: the next stage's, or the receiver join for stage 8
  wire [S:1] successor = {receiver_join, q[S:2]};

  // Counts: 0 the sender join's toggles, 1..S the stages', S+1 the receiver join's
  integer count [0:S+1];
  integer token [0:S];
  integer sent [0:1];
  integer acked [0:1];
  integer delivered, in_order;
  integer ain_toggles, rout_toggles;
  integer events = 0;
  integer stalls, held_min, held_max, occupancy_max;
  reg [S:1] q_stalled;
  reg receivers_stalled;
  real t_last, t_first_deliver, t_last_deliver;

  async_top dut (.rst_n(rst_n), .rin_a(rin_a), .rin_b(rin_b), .ain(ain), .rout(rout),
                 .aout_a(aout_a), .aout_b(aout_b));

  // Probe the C-elements by instance
  // A flat netlist (Yosys, OpenROAD) keeps the generate scope in escaped instance names.
  assign sender_join = dut.u_sender_join.Q;
  assign receiver_join = dut.u_receiver_join.Q;
  assign q[1] = dut.u_c1.Q;
  assign ack[1] = dut.u_c1.B_N;
  assign q[S] = dut.u_c8.Q;
  assign ack[S] = dut.u_c8.B_N;
`ifdef ASYNC_TOP_FLAT
  assign q[2] = dut.\stage[2].u_c .Q;
  assign q[3] = dut.\stage[3].u_c .Q;
  assign q[4] = dut.\stage[4].u_c .Q;
  assign q[5] = dut.\stage[5].u_c .Q;
  assign q[6] = dut.\stage[6].u_c .Q;
  assign q[7] = dut.\stage[7].u_c .Q;
  assign ack[2] = dut.\stage[2].u_c .B_N;
  assign ack[3] = dut.\stage[3].u_c .B_N;
  assign ack[4] = dut.\stage[4].u_c .B_N;
  assign ack[5] = dut.\stage[5].u_c .B_N;
  assign ack[6] = dut.\stage[6].u_c .B_N;
  assign ack[7] = dut.\stage[7].u_c .B_N;
`else
  assign q[2] = dut.stage[2].u_c.Q;
  assign q[3] = dut.stage[3].u_c.Q;
  assign q[4] = dut.stage[4].u_c.Q;
  assign q[5] = dut.stage[5].u_c.Q;
  assign q[6] = dut.stage[6].u_c.Q;
  assign q[7] = dut.stage[7].u_c.Q;
  assign ack[2] = dut.stage[2].u_c.B_N;
  assign ack[3] = dut.stage[3].u_c.B_N;
  assign ack[4] = dut.stage[4].u_c.B_N;
  assign ack[5] = dut.stage[5].u_c.B_N;
  assign ack[6] = dut.stage[6].u_c.B_N;
  assign ack[7] = dut.stage[7].u_c.B_N;
`endif

  function [31:0] xorshift(input [31:0] x);
    reg [31:0] y;
    begin
      y = x ^ (x << 13);
      y = y ^ (y >> 17);
      xorshift = y ^ (y << 5);
    end
  endfunction

  function automatic string side(input integer k);
    side = k ? "b" : "a";
  endfunction

  // Report a failed check and stop
  task automatic fail(input string what);
    begin
      $display("FAIL %s t=%0.3f", what, $realtime);
      $display("SUMMARY env=%s sent=%0d delivered=%0d in_order=%0d held=%0d pass=0",
               env, count[0], delivered, in_order, count[1] - count[S+1]);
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

    // Waits in ps: the slow receivers take far longer than a token's 8 stage delays
    if (!$value$plusargs("smin=%d", smin)) smin = slow ? 200 : 0;
    if (!$value$plusargs("smax=%d", smax)) smax = slow ? 400 : 300;
    if (!$value$plusargs("rmin=%d", rmin)) rmin = slow ? 4000 : 0;
    if (!$value$plusargs("rmax=%d", rmax)) rmax = slow ? 12000 : 300;
    if (seed < 1) $fatal(1, "async_top_tb: +seed=%0d must be 1 or more", seed);
    if (n_tokens < 1 || n_tokens > NMAX) $fatal(1, "async_top_tb: +n=%0d is not in 1..%0d", n_tokens, NMAX);
    if (smin < 0 || smax < smin) $fatal(1, "async_top_tb: +smin=%0d +smax=%0d must satisfy 0 <= smin <= smax", smin, smax);
    if (rmin < 0 || rmax < rmin) $fatal(1, "async_top_tb: +rmin=%0d +rmax=%0d must satisfy 0 <= rmin <= rmax", rmin, rmax);

    // Bound a run by simulated time and by events
    // A token needs at most one sender wait, one receiver wait and 2 ns in the chain, and makes 2 S + 4 events.
    if (!$value$plusargs("limit_ns=%d", limit_ns))
      limit_ns = (RESET_PS + (n_tokens + S) * (smax + rmax + 2000) + 2 * QUIET_PS) / 1000 + 1;
    event_limit = 4 * S * (n_tokens + S + 2);
    $display("RUN env=%s seed=%0d n=%0d smin=%0d smax=%0d rmin=%0d rmax=%0d limit_ns=%0d",
             env, seed, n_tokens, smin, smax, rmin, rmax, limit_ns);
    configured = 1'b1;
  end

  // Reset, check every stage high, release
  initial begin : reset
    integer i;
    for (i = 0; i <= S + 1; i = i + 1) count[i] = 0;
    for (i = 0; i <= S; i = i + 1) token[i] = 0;
    for (i = 0; i <= 1; i = i + 1) begin
      sent[i] = 0;
      acked[i] = 0;
    end
    delivered = 0;
    ain_toggles = 0;
    rout_toggles = 0;
    in_order = 1;
    stalls = 0;
    held_min = 0;
    held_max = 0;
    occupancy_max = 0;
    q_stalled = 0;
    receivers_stalled = 0;
    wait (configured === 1'b1);
    #(RESET_PS / 1000.0);
    for (i = 1; i <= S; i = i + 1)
      if (q[i] !== 1'b1) fail($sformatf("reset left stage %0d at %b, q[8:1]=%b", i, q[i], q));
    if (ack !== {S{1'b0}}) fail($sformatf("acknowledge inputs ack[8:1]=%b during reset, all 0 expected", ack));
    if (sender_join !== 1'b1 || receiver_join !== 1'b1 || ain !== 1'b1 || rout !== 1'b1)
      fail($sformatf("reset left the sender join at %b, the receiver join at %b, ain at %b and rout at %b",
                     sender_join, receiver_join, ain, rout));
    $display("RESET t=%0.3f q=%b ack=%b", $realtime, q, ack);
    rst_n = 1'b1;
    #0.001;
    if ($isunknown(q) || $isunknown(ack) || $isunknown(sender_join) || $isunknown(receiver_join) ||
        $isunknown(ain) || $isunknown(rout))
      fail($sformatf("X after reset release: q[8:1]=%b ack[8:1]=%b joins=%b%b ain=%b rout=%b",
                     q, ack, sender_join, receiver_join, ain, rout));
    t_last = $realtime;
    running = 1'b1;
  end

  // Send n requests from each sender
  // Each sender has its own seeded wait and toggles its request when ain equals it.
  genvar k;
  generate
    for (k = 0; k <= 1; k = k + 1) begin : sender
      initial begin
        reg [31:0] rng;
        integer wait_ps;
        wait (running === 1'b1);
        rng = (seed * 32'h9E3779B1) ^ (k ? 32'h27D4EB2F : 32'h0);
        while (sent[k] < n_tokens) begin
          wait (ain === (k ? rin_b : rin_a));
          rng = xorshift(rng);
          wait_ps = smin + rng % (smax - smin + 1);
          #(wait_ps / 1000.0);
          sent[k] = sent[k] + 1;
          if (k) rin_b = ~rin_b;
          else rin_a = ~rin_a;
        end
      end
    end
  endgenerate

  function automatic integer full_stages();
    integer i;
    begin
      full_stages = 0;
      for (i = 1; i <= S; i = i + 1) if (q[i] !== successor[i]) full_stages = full_stages + 1;
    end
  endfunction

  // Answer each toggle of rout
  // Each receiver has its own seeded wait and toggles its acknowledge when rout differs from it.
  generate
    for (k = 0; k <= 1; k = k + 1) begin : receiver
      initial begin
        reg [31:0] rng;
        integer wait_ps;
        wait (running === 1'b1);
        rng = (seed * 32'h9E3779B1) ^ (k ? 32'hC2B2AE3D : 32'h85EBCA77);
        forever begin
          wait (rout !== (k ? aout_b : aout_a));
          rng = xorshift(rng);
          wait_ps = rmin + rng % (rmax - rmin + 1);
          #(wait_ps / 1000.0);
          if ((k ? aout_a : aout_b) === rout && count[0] > count[1]) stall();
          acked[k] = acked[k] + 1;
          if (k) aout_b = ~aout_b;
          else aout_a = ~aout_a;
        end
      end
    end
  endgenerate

  // Note the tokens the chain holds while a token waits at the sender join for the receivers
  task automatic stall();
    integer held;
    begin
      held = count[1] - count[S+1];
      if (held != full_stages())
        fail($sformatf("tracker holds %0d tokens and the chain %0d full stages", held, full_stages()));
      stalls = stalls + 1;
      if (stalls == 1 || held < held_min) held_min = held;
      if (held > held_max) begin
        held_max = held;
        q_stalled = q;
        receivers_stalled = receiver_join;
      end
    end
  endtask

  // Watch each stage
  // Check after the time step's other updates (#0): two stages that switch in one step must both be seen.
  genvar i;
  generate
    for (i = 1; i <= S; i = i + 1) begin : monitor
      always @(q[i]) if (running) begin
        #0;
        stage_toggle(i);
      end
    end
  endgenerate

  // Check a toggle of stage i against the protocol and move its token
  task automatic stage_toggle(input integer i);
    reg upstream, downstream;
    begin
      upstream = (i == 1) ? sender_join : q[i-1];
      downstream = successor[i];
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
      if (count[1] - count[S+1] > occupancy_max) occupancy_max = count[1] - count[S+1];
    end
  endtask

  // Check each join's toggle against the C-element of its ports
  always @(sender_join) if (running) begin
    #0;
    if (sender_join !== rin_a || sender_join !== rin_b)
      fail($sformatf("sender join went to %b with rin_a=%b rin_b=%b", sender_join, rin_a, rin_b));
    if (count[0] != count[1])
      fail($sformatf("sender join took token %0d before stage 1 took token %0d", count[0] + 1, count[0]));
    count[0] = count[0] + 1;
    token[0] = count[0];
  end

  always @(receiver_join) if (running) begin
    #0;
    if (receiver_join !== aout_a || receiver_join !== aout_b)
      fail($sformatf("receiver join went to %b with aout_a=%b aout_b=%b", receiver_join, aout_a, aout_b));
    if (count[S] != count[S+1] + 1)
      fail($sformatf("receiver join toggled with no token at stage 8 (toggles: stage 8 %0d, join %0d)",
                     count[S], count[S+1]));
    count[S+1] = count[S+1] + 1;
  end

  // Check each join settles to its ports
  generate
    for (k = 0; k <= 1; k = k + 1) begin : join_settle
      wire [1:0] inputs = k ? {aout_b, aout_a} : {rin_b, rin_a};
      wire out = k ? receiver_join : sender_join;
      integer changes = 0;
      integer due = -1;
      real t_change = 0.0;

      always @(inputs or posedge running) if (running) begin
        changes = changes + 1;
        t_change = $realtime;
        due <= #(SETTLE_NS) changes;
      end

      always @(due) if (running && due == changes && inputs[0] === inputs[1] && out !== inputs[0])
        fail($sformatf("%s join at %b with its inputs at %b since t=%0.3f",
                       k ? "receiver" : "sender", out, inputs[0], t_change));
    end
  endgenerate

  function automatic string successor_name(input integer i);
    if (i == S) successor_name = "the receiver join";
    else successor_name = $sformatf("stage %0d", i + 1);
  endfunction

  // Check each acknowledge input against its successor
  // An acknowledge must equal its successor once the successor has been stable for SETTLE_NS, and may take
  // only a level its successor has had since the acknowledge last changed or settled.
  generate
    for (i = 1; i <= S; i = i + 1) begin : acknowledge
      integer changes = 0;
      integer due = -1;
      real t_change = 0.0;
      reg seen0 = 1'b0;
      reg seen1 = 1'b0;

      always @(successor[i] or posedge running) if (running) begin
        changes = changes + 1;
        t_change = $realtime;
        if (successor[i] === 1'b0) seen0 = 1'b1;
        if (successor[i] === 1'b1) seen1 = 1'b1;
        due <= #(SETTLE_NS) changes;
      end

      always @(due) if (running && due == changes) begin
        if (ack[i] !== successor[i])
          fail($sformatf("stage %0d acknowledge is %b with %s at %b since t=%0.3f",
                         i, ack[i], successor_name(i), successor[i], t_change));
        seen0 = successor[i] === 1'b0;
        seen1 = successor[i] === 1'b1;
      end

      always @(ack[i]) if (running) begin
        if ((ack[i] === 1'b0 && !seen0) || (ack[i] === 1'b1 && !seen1))
          fail($sformatf("stage %0d acknowledge went to %b, a level %s has not had since t=%0.3f",
                         i, ack[i], successor_name(i), t_change));
        seen0 = successor[i] === 1'b0;
        seen1 = successor[i] === 1'b1;
      end
    end
  endgenerate

  // Check each port against its stage
  // A port must equal its stage at each of its toggles, read after the time step's other updates (#0), and
  // must follow each toggle of its stage within PORT_NS.
  integer ain_due = -1;
  integer rout_due = -1;
  real t_rout;

  always @(ain) if (running) begin
    #0;
    ain_toggles = ain_toggles + 1;
    if (ain !== q[1]) fail($sformatf("ain toggled to %b with stage 1 at %b", ain, q[1]));
  end

  always @(q[1]) if (running) ain_due <= #(PORT_NS) ain_due + 1;
  always @(ain_due) if (running && (ain !== q[1] || ain_toggles != count[1]))
    fail($sformatf("ain did not follow stage 1 within %0.3f ns (ain %b, stage 1 %b; toggles: ain %0d, stage 1 %0d)",
                   PORT_NS, ain, q[1], ain_toggles, count[1]));

  always @(rout) if (running) begin
    #0;
    rout_toggles = rout_toggles + 1;
    t_rout = $realtime;
    if (rout !== q[S]) fail($sformatf("rout toggled to %b with stage 8 at %b", rout, q[S]));
  end

  always @(q[S]) if (running) rout_due <= #(PORT_NS) rout_due + 1;
  always @(rout_due) if (running) begin
    if (rout !== q[S] || rout_toggles != count[S])
      fail($sformatf("rout did not follow stage 8 within %0.3f ns (rout %b, stage 8 %b; toggles: rout %0d, stage 8 %0d)",
                     PORT_NS, rout, q[S], rout_toggles, count[S]));
    deliver();
  end

  // Deliver the token stage 8 holds at rout
  task automatic deliver();
    begin
      delivered = delivered + 1;
      if (delivered == 1) t_first_deliver = t_rout;
      t_last_deliver = t_rout;
      $display("DELIVER index=%0d token=%0d t=%0.3f", delivered, token[S], t_rout);
      if (token[S] != delivered) begin
        in_order = 0;
        fail($sformatf("rout toggle %0d carries token %0d", delivered, token[S]));
      end
    end
  endtask

  // Count events and forbid X
  always @(q or ack or sender_join or receiver_join or ain or rout) begin
    events = events + 1;
    if (running) begin
      t_last = $realtime;
      if (events > event_limit) fail($sformatf("more than %0d cell events", event_limit));
      // Test each vector alone: Icarus 13 gave 1 for $isunknown of their concatenation with every bit known.
      if ($isunknown(q) || $isunknown(ack) || $isunknown(sender_join) || $isunknown(receiver_join) ||
          $isunknown(ain) || $isunknown(rout))
        fail($sformatf("X on q[8:1]=%b ack[8:1]=%b joins=%b%b ain=%b rout=%b",
                       q, ack, sender_join, receiver_join, ain, rout));
    end
  end

  // End a stuck run
  initial begin : limit
    wait (configured === 1'b1);
    #(limit_ns);
    fail($sformatf("time limit %0d ns reached with %0d and %0d of %0d tokens sent, %0d delivered, %0d acknowledged",
                   limit_ns, sent[0], sent[1], n_tokens, delivered, count[S+1]));
  end

  // Wait for the drain and quiet, then report
  // The last acknowledge passes the receiver join and stage 8's gate, and nothing may switch after that.
  initial begin : finish
    real t_drain, period;
    wait (running === 1'b1);
    wait (sent[0] == n_tokens && sent[1] == n_tokens && count[S+1] == n_tokens);
    t_drain = $realtime;
    #(QUIET_PS / 1000.0);
    if (t_last > t_drain + SETTLE_NS)
      fail($sformatf("chain still switching at t=%0.3f after the last acknowledge at t=%0.3f", t_last, t_drain));
    if (full_stages() != 0 || count[1] - count[S+1] != 0)
      fail($sformatf("drain left %0d full stages, tracker %0d tokens, q[8:1]=%b receiver join=%b",
                     full_stages(), count[1] - count[S+1], q, receiver_join));
    if (delivered != n_tokens) fail($sformatf("%0d of %0d tokens delivered", delivered, n_tokens));
    if (ain_toggles != n_tokens || rout_toggles != n_tokens || acked[0] != n_tokens || acked[1] != n_tokens)
      fail($sformatf("ain toggled %0d times, rout %0d, aout_a %0d and aout_b %0d for %0d tokens",
                     ain_toggles, rout_toggles, acked[0], acked[1], n_tokens));
    period = n_tokens > 1 ? (t_last_deliver - t_first_deliver) / (n_tokens - 1) : 0.0;
    $display("DRAIN t=%0.3f first=%0.3f last=%0.3f period=%0.3f", t_drain, t_first_deliver, t_last_deliver, period);
    $display("CAPACITY stalls=%0d held_min=%0d held_max=%0d occupancy_max=%0d q=%b receivers=%b",
             stalls, held_min, held_max, occupancy_max, q_stalled, receivers_stalled);
    $display("SUMMARY env=%s sent=%0d delivered=%0d in_order=%0d held=%0d pass=1",
             env, count[0], delivered, in_order, count[1] - count[S+1]);
    $finish;
  end
endmodule

// Self-timed FIFO handshake model
`timescale 1ns/1ps

module fifo_handshake;
  localparam integer S = 8;
  localparam integer NMAX = 1024;
  localparam integer RELEASE = 50;
  localparam integer QUIET = 100;
  // Fail a run still switching after this many units; NMAX tokens drain in about 28000 at 3 units a gate.
  localparam integer LIMIT = 200000;

  integer seed, n_tokens, dmin, dmax, kmin, kmax, stall;
  integer dmin_ticks, dmax_ticks, kmin_ticks, kmax_ticks;
  reg configured = 1'b0;
  reg rst = 1'b1;
  reg running = 1'b0;
  reg stall_on = 1'b0;
  reg bits [1:NMAX];

  // Index stages 1..S with the sink at S+1, and latches 0..S with the source at 0
  wire [S+1:1] ctrl, cb, nt, nf, done;
  wire [S:1] kt, kf, g, st, sf;
  wire [S:0] qt, qf;
  reg src_t = 1'b0, src_f = 1'b0;
  integer src_state = 0;

  // Track tokens by number, -1 for reset content
  integer tag_l [0:S];
  integer tag_ev [1:S];
  integer last_ev [1:S];
  integer last_cap [1:S];
  integer ev_count [1:S];
  integer sent, delivered, in_order;

  // Keep monitor state per boundary
  integer code_prev [1:S+1];
  integer arrived [1:S+1];
  real t_null [1:S+1];
  reg fell [1:S+1];
  reg set_open_t [1:S];
  reg set_open_f [1:S];
  reg clear_open [1:S];
  real t_set_t [1:S];
  real t_set_f [1:S];
  real t_clear [1:S];
  real t_last;

  function [31:0] xorshift(input [31:0] x);
    reg [31:0] y;
    begin
      y = x ^ (x << 13);
      y = y ^ (y >> 17);
      xorshift = y ^ (y << 5);
    end
  endfunction

  function integer code(input t, input f);
    code = {t, f};
  endfunction

  // Read plusargs and draw the tokens
  initial begin : configure
    integer k;
    reg [31:0] state;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("n=%d", n_tokens)) n_tokens = 24;
    if (!$value$plusargs("dmin=%d", dmin)) dmin = 2;
    if (!$value$plusargs("dmax=%d", dmax)) dmax = 3;
    // Capture assumption (a): CB then s, at most 2*dmax, must finish before N then K, at least dmin + kmin
    // Keep kmax at 5: the set lasts until dmax + kmax = 8, and the consumer can clear the latch from 4*dmin = 8.
    if (!$value$plusargs("kmin=%d", kmin)) kmin = 5;
    if (!$value$plusargs("kmax=%d", kmax)) kmax = 5;
    if (!$value$plusargs("stall=%d", stall)) stall = 0;
    if (seed < 1) $fatal(1, "fifo_handshake: +seed=%0d must be 1 or more", seed);
    if (n_tokens < 0 || n_tokens > NMAX) $fatal(1, "fifo_handshake: +n=%0d is not in 0..%0d", n_tokens, NMAX);
    if (dmin < 1 || dmax < dmin) $fatal(1, "fifo_handshake: +dmin=%0d +dmax=%0d must satisfy 1 <= dmin <= dmax", dmin, dmax);
    if (kmin < 1 || kmax < kmin) $fatal(1, "fifo_handshake: +kmin=%0d +kmax=%0d must satisfy 1 <= kmin <= kmax", kmin, kmax);
    if (stall != 0 && stall != 1) $fatal(1, "fifo_handshake: +stall=%0d is not one of 0, 1", stall);
    stall_on = stall;
    dmin_ticks = dmin * 1000;
    dmax_ticks = dmax * 1000;
    kmin_ticks = kmin * 1000;
    kmax_ticks = kmax * 1000;
    state = seed * 32'h9E3779B1;
    for (k = 1; k <= n_tokens; k = k + 1) begin
      state = xorshift(state);
      bits[k] = state[31];
    end
    $display("RUN seed=%0d n=%0d dmin=%0d dmax=%0d kmin=%0d kmax=%0d stall=%0d", seed, n_tokens, dmin, dmax, kmin, kmax, stall);
    configured = 1'b1;
  end

  // Build stages 1..S
  genvar i;
  generate
    for (i = 1; i <= S; i = i + 1) begin : stage
      wire set_t = cb[i] & kt[i];
      wire set_f = cb[i] & kf[i];
      wire clear = ~cb[i+1] & (~nt[i+1] | ~nf[i+1]);

      // Start from a mix of powered-up states: both rails, each code, empty
      localparam [0:0] ST0 = (i % 4 == 1 || i % 4 == 2) ? 1'b0 : 1'b1;
      localparam [0:0] SF0 = (i % 4 == 1 || i % 4 == 3) ? 1'b0 : 1'b1;
      localparam [0:0] CTRL0 = i % 2;
      localparam [0:0] NT0 = (i % 3 == 0) ? 1'b0 : 1'b1;

      delay_node #(.ID(16*i+0), .INIT(NT0)) n_nt (.target(ctrl[i] ? (qt[i-1] ? 1'b0 : nt[i]) : 1'b1), .out(nt[i]));
      delay_node #(.ID(16*i+1), .INIT(1'b1)) n_nf (.target(ctrl[i] ? (qf[i-1] ? 1'b0 : nf[i]) : 1'b1), .out(nf[i]));
      delay_node #(.ID(16*i+2), .INIT(~NT0)) n_done (.target(rst | ~(nt[i] & nf[i])), .out(done[i]));
      delay_node #(.ID(16*i+3), .INIT(~NT0), .KEEPER(1)) n_kt (.target(~nt[i]), .out(kt[i]));
      delay_node #(.ID(16*i+4), .INIT(1'b0), .KEEPER(1)) n_kf (.target(~nf[i]), .out(kf[i]));
      delay_node #(.ID(16*i+5), .INIT(~CTRL0)) n_cb (.target(~ctrl[i]), .out(cb[i]));
      delay_node #(.ID(16*i+6), .INIT(1'b0)) n_g (.target(~(qt[i] | qf[i] | (ctrl[i+1] & done[i+1]))), .out(g[i]));
      delay_node #(.ID(16*i+7), .INIT(CTRL0)) n_ctrl (.target(rst ? 1'b0 : (~done[i] ? 1'b1 : (g[i] ? 1'b0 : ctrl[i]))), .out(ctrl[i]));
      delay_node #(.ID(16*i+8), .INIT(ST0)) n_st (.target(rst ? 1'b1 : (set_t ? 1'b0 : (clear ? 1'b1 : st[i]))), .out(st[i]));
      delay_node #(.ID(16*i+9), .INIT(SF0)) n_sf (.target(rst ? 1'b1 : (set_f ? 1'b0 : (clear ? 1'b1 : sf[i]))), .out(sf[i]));
      delay_node #(.ID(16*i+10), .INIT(~ST0)) n_qt (.target(~st[i]), .out(qt[i]));
      delay_node #(.ID(16*i+11), .INIT(~SF0)) n_qf (.target(~sf[i]), .out(qf[i]));

      // Check set against clear
      always @(set_t or set_f or clear)
        if (running && (set_t || set_f) && clear)
          $fatal(1, "fifo_handshake: set-clear conflict on latch %0d at t=%0.3f: stage %0d sets token %0d while stage %0d clears token %0d",
                 i, $realtime, i, tag_ev[i], i + 1, tag_l[i]);

      // Check the capture window (a)
      always @(set_t) if (running) capture_window(i, 1, set_t, st[i], kt[i]);
      always @(set_f) if (running) capture_window(i, 0, set_f, sf[i], kf[i]);
      always @(negedge st[i]) if (running) begin set_open_t[i] = 1'b0; capture(i, 1); end
      always @(negedge sf[i]) if (running) begin set_open_f[i] = 1'b0; capture(i, 0); end

      // Check the clear window (b)
      always @(clear) if (running) clear_window(i, clear);
      always @(st[i] or sf[i]) if (running && st[i] === 1'b1 && sf[i] === 1'b1) clear_open[i] = 1'b0;

      // Track evaluations
      always @(negedge nt[i]) if (running) evaluate(i, 1);
      always @(negedge nf[i]) if (running) evaluate(i, 0);
    end
  endgenerate

  // Build the sink
  assign ctrl[S+1] = 1'b1;
  assign cb[S+1] = 1'b0;
  delay_node #(.ID(16*(S+1)+0), .INIT(1'b1)) sink_nt (.target(stall_on | ~qt[S]), .out(nt[S+1]));
  delay_node #(.ID(16*(S+1)+1), .INIT(1'b1)) sink_nf (.target(stall_on | ~qf[S]), .out(nf[S+1]));
  delay_node #(.ID(16*(S+1)+2), .INIT(1'b0)) sink_done (.target(~stall_on & (qt[S] | qf[S])), .out(done[S+1]));

  // Drive the source
  assign qt[0] = src_t;
  assign qf[0] = src_f;

  // Step on each change of CTRL_1, DONE_1 or RSTB, as source_rtz.sp does
  // State 0 is NULL before token 1, 2k-1 holds token k valid, and 2k is NULL after token k.
  always @(ctrl[1] or done[1] or rst) begin
    if (rst !== 1'b0) src_state = 0;
    else if (src_state % 2 == 1) begin
      if (done[1] === 1'b1) begin
        src_state = src_state + 1;
        sent = src_state / 2;
      end
    end
    else if (!(ctrl[1] === 1'b1 && done[1] === 1'b1) && src_state / 2 < n_tokens) begin
      src_state = src_state + 1;
      tag_l[0] = (src_state + 1) / 2;
    end
  end

  // Present the state's code one unit after the step
  always @(src_state) begin
    src_t <= #1 src_state % 2 == 1 && bits[(src_state + 1) / 2] == 1'b1;
    src_f <= #1 src_state % 2 == 1 && bits[(src_state + 1) / 2] == 1'b0;
  end

  // Check each consumer input
  genvar b;
  generate
    for (b = 1; b <= S + 1; b = b + 1) begin : boundary
      always @(qt[b-1] or qf[b-1]) if (running) input_change(b);
      always @(negedge nt[b] or negedge nf[b]) if (running) fell[b] = 1'b1;
    end
  endgenerate

  task automatic input_change(input integer b);
    integer now_code, token;
    begin
      now_code = code(qt[b-1], qf[b-1]);
      token = tag_l[b-1];
      if (now_code == 3)
        $fatal(1, "fifo_handshake: H1 at boundary %0d: L_%0d has both rails high at t=%0.3f, token %0d",
               b, b - 1, $realtime, token);
      if (code_prev[b] != 0 && now_code != 0)
        $fatal(1, "fifo_handshake: H1 at boundary %0d: L_%0d changed from one valid code to the other at t=%0.3f, token %0d",
               b, b - 1, $realtime, token);
      if (code_prev[b] == 0 && now_code != 0) begin
        if ($realtime == t_null[b])
          $fatal(1, "fifo_handshake: H1 at boundary %0d: L_%0d went to the other valid code through a zero-width NULL at t=%0.3f, token %0d",
                 b, b - 1, $realtime, token);
        if (ctrl[b] !== 1'b0 && !(nt[b] === 1'b1 && nf[b] === 1'b1))
          $fatal(1, "fifo_handshake: H1 at boundary %0d: token %0d arrived in L_%0d at t=%0.3f while stage %0d holds an evaluated token",
                 b, token, b - 1, $realtime, b);
        fell[b] = 1'b0;
        arrived[b] = token;
        if (b == S + 1 && !stall_on) deliver(token, qt[S]);
      end
      if (code_prev[b] != 0 && now_code == 0) begin
        if (!fell[b])
          $fatal(1, "fifo_handshake: H1 at boundary %0d: L_%0d went NULL at t=%0.3f before stage %0d evaluated token %0d",
                 b, b - 1, $realtime, b, arrived[b]);
        t_null[b] = $realtime;
      end
      code_prev[b] = now_code;
    end
  endtask

  task automatic evaluate(input integer i, input rail);
    integer token;
    begin
      token = tag_l[i-1];
      if ((rail ? nf[i] : nt[i]) !== 1'b1)
        $fatal(1, "fifo_handshake: stage %0d evaluated both rails at t=%0.3f, token %0d", i, $realtime, token);
      if ((rail ? qt[i-1] : qf[i-1]) !== 1'b1)
        $fatal(1, "fifo_handshake: stage %0d evaluated a rail L_%0d does not hold at t=%0.3f, token %0d",
               i, i - 1, $realtime, token);
      if (token < 1)
        $fatal(1, "fifo_handshake: stage %0d evaluated reset content at t=%0.3f", i, $realtime);
      if (token != last_ev[i] + 1)
        $fatal(1, "fifo_handshake: stage %0d evaluated token %0d after token %0d at t=%0.3f", i, token, last_ev[i], $realtime);
      if (bits[token] !== rail)
        $fatal(1, "fifo_handshake: stage %0d evaluated token %0d as %0d, sent as %0d, at t=%0.3f",
               i, token, rail, bits[token], $realtime);
      tag_ev[i] = token;
      last_ev[i] = token;
      ev_count[i] = ev_count[i] + 1;
    end
  endtask

  task automatic capture(input integer i, input rail);
    integer token;
    begin
      token = tag_ev[i];
      if (token != last_cap[i] + 1)
        $fatal(1, "fifo_handshake: latch %0d captured token %0d after token %0d at t=%0.3f", i, token, last_cap[i], $realtime);
      if (bits[token] !== rail)
        $fatal(1, "fifo_handshake: latch %0d captured token %0d as %0d, sent as %0d, at t=%0.3f",
               i, token, rail, bits[token], $realtime);
      tag_l[i] = token;
      last_cap[i] = token;
    end
  endtask

  task automatic deliver(input integer token, input bit_t);
    begin
      delivered = delivered + 1;
      $display("DELIVER index=%0d token=%0d bit=%0d t=%0.3f", delivered, token, bit_t, $realtime);
      if (token < 1)
        $fatal(1, "fifo_handshake: sink received reset content at t=%0.3f", $realtime);
      if (token != delivered) begin
        in_order = 0;
        $fatal(1, "fifo_handshake: sink received token %0d as delivery %0d at t=%0.3f", token, delivered, $realtime);
      end
      if (bits[token] !== bit_t) begin
        in_order = 0;
        $fatal(1, "fifo_handshake: sink received token %0d as %0d, sent as %0d, at t=%0.3f", token, bit_t, bits[token], $realtime);
      end
    end
  endtask

  task automatic capture_window(input integer i, input rail, input cond, input s, input k);
    string node, cause;
    begin
      if (rail ? set_open_t[i] : set_open_f[i]) begin
        if (rail) node = $sformatf("sT_%0d", i);
        else node = $sformatf("sF_%0d", i);
        if (k === 1'b1) cause = $sformatf("CB_%0d fell", i);
        else if (rail) cause = $sformatf("KT_%0d fell", i);
        else cause = $sformatf("KF_%0d fell", i);
        if (!cond && s !== 1'b0)
          $fatal(1, "fifo_handshake: capture window (a) at stage %0d, token %0d: set of %s started at t=%0.3f, %s at t=%0.3f before %s reached 0",
                 i, tag_ev[i], node, rail ? t_set_t[i] : t_set_f[i], cause, $realtime, node);
      end
      else if (cond && s === 1'b1) begin
        if (rail) begin set_open_t[i] = 1'b1; t_set_t[i] = $realtime; end
        else begin set_open_f[i] = 1'b1; t_set_f[i] = $realtime; end
      end
    end
  endtask

  task automatic clear_window(input integer i, input cond);
    string cause;
    begin
      if (clear_open[i]) begin
        if (cb[i+1] !== 1'b0) cause = $sformatf("CB_%0d rose", i + 1);
        else cause = $sformatf("the nodes of stage %0d precharged", i + 1);
        if (!cond && !(st[i] === 1'b1 && sf[i] === 1'b1))
          $fatal(1, "fifo_handshake: clear window (b) at latch %0d, token %0d: clear started at t=%0.3f, %s at t=%0.3f before the latch emptied",
                 i, tag_l[i], t_clear[i], cause, $realtime);
      end
      else if (cond && !(st[i] === 1'b1 && sf[i] === 1'b1)) begin
        clear_open[i] = 1'b1;
        t_clear[i] = $realtime;
      end
    end
  endtask

  // Release reset and check it cleared every latch
  initial begin : release_reset
    integer j;
    wait (configured === 1'b1);
    #(RELEASE);
    for (j = 1; j <= S; j = j + 1) begin
      if (st[j] !== 1'b1 || sf[j] !== 1'b1 || qt[j] !== 1'b0 || qf[j] !== 1'b0 || ctrl[j] !== 1'b0)
        $fatal(1, "fifo_handshake: reset left stage %0d with sT=%b sF=%b QT=%b QF=%b CTRL=%b at t=%0.3f",
               j, st[j], sf[j], qt[j], qf[j], ctrl[j], $realtime);
      tag_l[j] = -1;
      tag_ev[j] = -1;
      last_ev[j] = 0;
      last_cap[j] = 0;
      ev_count[j] = 0;
      set_open_t[j] = 1'b0;
      set_open_f[j] = 1'b0;
      clear_open[j] = 1'b0;
    end
    for (j = 1; j <= S + 1; j = j + 1) begin
      code_prev[j] = code(qt[j-1], qf[j-1]);
      arrived[j] = -1;
      t_null[j] = -1.0;
      fell[j] = 1'b0;
    end
    tag_l[0] = -1;
    sent = 0;
    delivered = 0;
    in_order = 1;
    t_last = $realtime;
    rst = 1'b0;
    running = 1'b1;
  end

  // Track activity and forbid X
  always @(ctrl or cb or nt or nf or done or kt or kf or g or st or sf or qt or qf or rst) begin
    if (running) begin
      t_last = $realtime;
      // Test each vector alone: Icarus 13 gave 1 for $isunknown of their concatenation with every bit known.
      if ($isunknown(ctrl) || $isunknown(cb) || $isunknown(nt) || $isunknown(nf) || $isunknown(done) ||
          $isunknown(kt) || $isunknown(kf) || $isunknown(g) || $isunknown(st) || $isunknown(sf) ||
          $isunknown(qt) || $isunknown(qf))
        $fatal(1, "fifo_handshake: X on a handshake or data signal at t=%0.3f", $realtime);
    end
  end

  // Wait for quiet, then report
  initial begin : finish
    integer j, held;
    reg [0:NMAX] seen;
    wait (running === 1'b1);
    #(QUIET);
    while ($realtime - t_last < QUIET) begin
      if ($realtime > LIMIT)
        $fatal(1, "fifo_handshake: still switching at t=%0.3f (last change t=%0.3f), %0d of %0d tokens delivered",
               $realtime, t_last, delivered, n_tokens);
      #(QUIET);
    end
    $display("QUIET t=%0.3f", t_last);

    // Count tokens held in latches and N-blocks
    seen = 0;
    held = 0;
    for (j = 1; j <= S; j = j + 1) begin
      if ((qt[j] || qf[j]) && tag_l[j] > 0 && !seen[tag_l[j]]) begin seen[tag_l[j]] = 1'b1; held = held + 1; end
      if ((!nt[j] || !nf[j]) && tag_ev[j] > 0 && !seen[tag_ev[j]]) begin seen[tag_ev[j]] = 1'b1; held = held + 1; end
    end
    if (stall_on) $display("CAPACITY accepted=%0d held=%0d", ev_count[1], held);
    $display("SUMMARY sent=%0d delivered=%0d in_order=%0d held_in_fifo=%0d", sent, delivered, in_order, held);

    // Check the drain
    if (!stall_on && (delivered != n_tokens || held != 0))
      $fatal(1, "fifo_handshake: drain (H3) stopped at t=%0.3f with %0d of %0d tokens delivered and %0d held",
             t_last, delivered, n_tokens, held);
    if (stall_on && held != ev_count[1])
      $fatal(1, "fifo_handshake: stalled FIFO holds %0d tokens of the %0d stage 1 accepted at t=%0.3f",
             held, ev_count[1], t_last);
    $finish;
  end
endmodule

// Gate output with inertial delay
module delay_node #(parameter integer ID = 0, parameter [0:0] INIT = 1'b0, parameter [0:0] KEEPER = 1'b0) (
  input wire target,
  output reg out
);
  reg [31:0] rng;
  reg next, fired;
  integer ticks, low, high;

  initial begin
    out = INIT;
    wait (fifo_handshake.configured === 1'b1);
    rng = (fifo_handshake.seed * 32'h9E3779B1) ^ (ID * 32'h85EBCA77);
    if (rng == 0) rng = 1;
    low = KEEPER ? fifo_handshake.kmin_ticks : fifo_handshake.dmin_ticks;
    high = KEEPER ? fifo_handshake.kmax_ticks : fifo_handshake.dmax_ticks;
    forever begin
      if (target === out) @(target);
      else begin
        next = target;
        rng = fifo_handshake.xorshift(rng);
        ticks = low + rng % (high - low + 1);
        fired = 1'b0;

        // Cancel the change when the target moves before the delay runs out
        fork : pending
          begin #(ticks / 1000.0) fired = 1'b1; disable pending; end
          begin @(target) disable pending; end
        join
        if (fired && target === next) out = next;
      end
    end
  end
endmodule

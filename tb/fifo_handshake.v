// Self-timed FIFO handshake model
`timescale 1ns/1ps

// la_ctrl, the stage protocol the handshake study chose (doc/circuits.md section 4), at the gate level: no
// latch, the nodes' inverters drive the consumer, and X, the stage's generalized C-element, falls (CTRL
// rises) when both nodes are high and the consumer is precharged or its CTRL is low, and rises (CTRL falls)
// when a node is low, a consumer node is low and the consumer's CTRL is high.
module fifo_handshake;
  localparam integer S = 8;
  localparam integer NMAX = 1024;
  localparam integer RELEASE = 1000;
  localparam integer QUIET = 500;
  // Fail a run still switching after this many units; NMAX tokens drain in about 60000 at 13 units a gate.
  localparam integer LIMIT = 400000;
  // Gate delays in units: DMAX_DEFAULT / DMIN_DEFAULT is the ratio of the slowest to the fastest gate delay
  // over the H6 corners (doc/circuits.md section 4)
  localparam integer DMIN_DEFAULT = 10;
  localparam integer DMAX_DEFAULT = 28;

  integer seed, n_tokens, dmin, dmax, stall;
  integer dmin_ticks, dmax_ticks;
  reg configured = 1'b0;
  reg rst = 1'b1;
  reg running = 1'b0;
  reg stall_on = 1'b0;
  reg bits [1:NMAX];

  // Index stages 1..S with the sink at S+1, and the stages' outputs 0..S with the source at 0
  wire [S+1:1] ctrl, cb, nt, nf, done;
  wire [S:1] x;
  wire [S:0] qt, qf;
  reg src_t = 1'b0, src_f = 1'b0;
  integer src_state = 0;

  // Track tokens by number, -1 for reset content
  integer tag_l [0:S];
  integer tag_ev [1:S];
  integer last_ev [1:S];
  integer ev_count [1:S];
  integer sent, delivered, in_order;

  // Keep monitor state per boundary
  integer code_prev [1:S+1];
  integer arrived [1:S+1];
  real t_null [1:S+1];
  reg fell [1:S+1];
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
    if (!$value$plusargs("dmin=%d", dmin)) dmin = DMIN_DEFAULT;
    if (!$value$plusargs("dmax=%d", dmax)) dmax = DMAX_DEFAULT;
    if (!$value$plusargs("stall=%d", stall)) stall = 0;
    if (seed < 1) $fatal(1, "fifo_handshake: +seed=%0d must be 1 or more", seed);
    if (n_tokens < 0 || n_tokens > NMAX) $fatal(1, "fifo_handshake: +n=%0d is not in 0..%0d", n_tokens, NMAX);
    if (dmin < 1 || dmax < dmin) $fatal(1, "fifo_handshake: +dmin=%0d +dmax=%0d must satisfy 1 <= dmin <= dmax", dmin, dmax);
    if (stall != 0 && stall != 1) $fatal(1, "fifo_handshake: +stall=%0d is not one of 0, 1", stall);
    stall_on = stall;
    dmin_ticks = dmin * 1000;
    dmax_ticks = dmax * 1000;
    state = seed * 32'h9E3779B1;
    for (k = 1; k <= n_tokens; k = k + 1) begin
      state = xorshift(state);
      bits[k] = state[31];
    end
    $display("RUN seed=%0d n=%0d dmin=%0d dmax=%0d stall=%0d", seed, n_tokens, dmin, dmax, stall);
    configured = 1'b1;
  end

  // Build stages 1..S
  genvar i;
  generate
    for (i = 1; i <= S; i = i + 1) begin : stage
      // Start from a mix of powered-up states: nodes evaluated and precharged, CTRL high and low
      localparam [0:0] NT0 = (i % 3 == 0) ? 1'b0 : 1'b1;
      localparam [0:0] NF0 = (i % 4 == 1) ? 1'b0 : 1'b1;
      localparam [0:0] X0 = i % 2;

      wire x_fall = nt[i] & nf[i] & ((nt[i+1] & nf[i+1]) | cb[i+1]);
      wire x_rise = (~nt[i] | ~nf[i]) & (~nt[i+1] | ~nf[i+1]) & ~cb[i+1];

      // Precharged while CTRL is low or in reset; a node falls when CTRL is high and its input rail is high
      delay_node #(.ID(16*i+0), .INIT(NT0)) n_nt (.target((rst | ~ctrl[i]) ? 1'b1 : (qt[i-1] ? 1'b0 : nt[i])), .out(nt[i]));
      delay_node #(.ID(16*i+1), .INIT(NF0)) n_nf (.target((rst | ~ctrl[i]) ? 1'b1 : (qf[i-1] ? 1'b0 : nf[i])), .out(nf[i]));
      delay_node #(.ID(16*i+2), .INIT(~(NT0 & NF0))) n_done (.target(~(nt[i] & nf[i])), .out(done[i]));
      delay_node #(.ID(16*i+3), .INIT(~NT0)) n_qt (.target(~nt[i]), .out(qt[i]));
      delay_node #(.ID(16*i+4), .INIT(~NF0)) n_qf (.target(~nf[i]), .out(qf[i]));
      delay_node #(.ID(16*i+5), .INIT(X0)) n_x (.target(x_fall ? 1'b0 : (x_rise ? 1'b1 : x[i])), .out(x[i]));
      delay_node #(.ID(16*i+6), .INIT(~X0)) n_ctrl (.target(~x[i]), .out(ctrl[i]));
      delay_node #(.ID(16*i+7), .INIT(X0)) n_cb (.target(~ctrl[i]), .out(cb[i]));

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
      tag_l[i] = token;
      last_ev[i] = token;
      ev_count[i] = ev_count[i] + 1;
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

  // Release reset and check it left every stage precharged and in evaluate, its outputs NULL
  initial begin : release_reset
    integer j;
    wait (configured === 1'b1);
    #(RELEASE);
    for (j = 1; j <= S; j = j + 1) begin
      if (nt[j] !== 1'b1 || nf[j] !== 1'b1 || qt[j] !== 1'b0 || qf[j] !== 1'b0 || ctrl[j] !== 1'b1)
        $fatal(1, "fifo_handshake: reset left stage %0d with NT=%b NF=%b QT=%b QF=%b CTRL=%b at t=%0.3f",
               j, nt[j], nf[j], qt[j], qf[j], ctrl[j], $realtime);
      tag_l[j] = -1;
      tag_ev[j] = -1;
      last_ev[j] = 0;
      ev_count[j] = 0;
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
  always @(ctrl or cb or nt or nf or done or x or qt or qf or rst) begin
    if (running) begin
      t_last = $realtime;
      // Test each vector alone: Icarus 13 gave 1 for $isunknown of their concatenation with every bit known.
      if ($isunknown(ctrl) || $isunknown(cb) || $isunknown(nt) || $isunknown(nf) || $isunknown(done) ||
          $isunknown(x) || $isunknown(qt) || $isunknown(qf))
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

    // Count tokens held in the stages' outputs and nodes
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
module delay_node #(parameter integer ID = 0, parameter [0:0] INIT = 1'b0) (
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
    low = fifo_handshake.dmin_ticks;
    high = fifo_handshake.dmax_ticks;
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

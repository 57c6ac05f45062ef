// plan_drain.v: behavioural model of the architecture's 8-stage FIFO, exactly as section 1 states it
// ("Polarity": stage i has CTRL_i = C(!DONE_{i-1}, DONE_{i+1}); CTRL high: the dual-rail N-block
// evaluates its input, DONE rises; CTRL low: the N-block precharges, DONE falls; the evaluated result
// reaches the P-latch output at the fall of CTRL, "as the stage precharges", and is held until the next
// fall of CTRL). Second review of the plan, case 1: does a token leave the FIFO once the source stops?
//
// Stage 0 is the source: the plan's stage with an always-ready predecessor, for n tokens, then it stops
// with DONE_0 low (token k: DONE_0 rises once DONE_1 is high; Q_0 = token k and DONE_0 falls once DONE_1
// is low). Stage S+1 is the sink: a plan stage (same C-element and N-block) whose successor is always
// ready (DONE_{S+2} = !DONE_{S+1}); a token is delivered when the sink evaluates Q_S.
//
// Reset states (+reset=MODE), all chosen here because the plan leaves the reset state to the circuits
// study. Every latch holds the valid code F (tag R, "reset content"); an N-block reset into evaluate
// holds the code of its input latch (tag R).
//   odd   stages 1,3,5,7 and the sink evaluate (CTRL = DONE = 1), 2,4,6,8 precharge, source idle with
//         DONE_0 low: the plan's "an idle pipeline alternates evaluate and precharge stage by stage" with
//         the reference paper's initial condition (first cell evaluates, second precharges).
//   even  the other parity: source (evaluating token 1) and stages 2,4,6,8 evaluate, 1,3,5,7 and the sink
//         precharge.
//   zero  every C-element reset to 0 (what async_c2r_1's RESET_B gives): all stages precharge.
// Delays (+delays=unit|random): unit = one time unit for each C-element, each evaluation (CTRL up to
// DONE up), each latch capture and each precharge (CTRL down to DONE down, written after Q in the same
// step); random = each drawn from 1..4 units by a xorshift32 seeded with +seed (default 1), DONE down
// never before Q. Events are compared only after the release of reset at t = 10.
//
// Output lines, parsed by tests/test_plan_drain.py:
//   RUN reset=MODE delays=MODE seed=N n=N stages=S
//   DELIVER index=K tag=T|R bit=B t=TIME
//   STAGE i=I ctrl=C done=D ev=T|R|- q=T|R
//   FINAL t_last=TIME ctrl=... done=... (stages 1..S, stage 1 first) done0=D sink_done=D
//   SUMMARY sent=N delivered=K reset_tokens=K in_order=0|1 q_out=T|R
// Run: tb/run_plan_drain.sh (iverilog -g2012, then vvp with the plusargs).
`timescale 1ns/1ns

module plan_drain;
  localparam int S = 8;                  // FIFO stages 1..S
  localparam int LIMIT = 100000;          // simulated units before the final report (a count, not seconds)
  localparam int QUIET = 1000;            // the model must have been still this long at the report
  localparam logic [31:0] PATTERN = 32'hB38F_1C5A;   // fixed data pattern: token k carries PATTERN[k % 32]

  // stage 0 = source, 1..S = FIFO, S+1 = sink, S+2 = the sink's always-ready successor (DONE only)
  logic [S+1:0] ctrl;
  logic [S+2:0] done;
  logic [S+1:0] q_t, q_f;                // latch outputs, dual rail
  logic [S+1:0] ev_t, ev_f;              // evaluated result of each N-block (both 0 while precharged)
  int q_tag [0:S+1];                     // token number carried (-1 = reset content), for the report only
  int ev_tag [0:S+1];
  logic rst;                             // 1 while in reset

  int n_tokens, seed, mode;               // mode: 0 odd, 1 even, 2 zero
  bit random_delays;
  string reset_name, delay_name;
  logic [31:0] rng;
  int t_last;
  int delivered, reset_tokens, last_tag;
  bit in_order;

  function automatic int dly();
    if (!random_delays) return 1;
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return 1 + int'(rng % 4);
  endfunction

  function automatic string tagstr(int tag);
    if (tag < 0) return "R";
    return $sformatf("%0d", tag);
  endfunction

  // ---------------------------------------------------------------- reset state and plusargs
  initial begin : reset_state
    bit evaluating;
    rst = 1;
    if (!$value$plusargs("n=%d", n_tokens)) n_tokens = 12;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("reset=%s", reset_name)) reset_name = "odd";
    if (!$value$plusargs("delays=%s", delay_name)) delay_name = "unit";
    if (reset_name == "odd") mode = 0;
    else if (reset_name == "even") mode = 1;
    else if (reset_name == "zero") mode = 2;
    else $fatal(1, "plan_drain: +reset=%s is not one of odd, even, zero", reset_name);
    if (delay_name == "unit") random_delays = 0;
    else if (delay_name == "random") random_delays = 1;
    else $fatal(1, "plan_drain: +delays=%s is not one of unit, random", delay_name);
    if (n_tokens < 0 || seed == 0) $fatal(1, "plan_drain: +n=%0d must be >= 0 and +seed=%0d nonzero", n_tokens, seed);
    rng = seed;
    $display("RUN reset=%s delays=%s seed=%0d n=%0d stages=%0d", reset_name, delay_name, seed, n_tokens, S);
    for (int i = 0; i <= S + 1; i++) begin
      // stage i evaluates at reset: odd -> i odd (the source, i = 0, idles); even -> i even; zero -> none
      evaluating = (mode == 0) ? (i % 2 == 1) : (mode == 1) ? (i % 2 == 0) : 0;
      ctrl[i] = evaluating;
      done[i] = evaluating;
      q_t[i] = 0; q_f[i] = 1; q_tag[i] = -1;
      ev_t[i] = 0;
      ev_f[i] = evaluating;                // an evaluated block holds its input latch's code (F)
      ev_tag[i] = -1;
    end
    done[S+2] = !done[S+1];
    delivered = 0; reset_tokens = 0; last_tag = 0; in_order = 1; t_last = 0;
    #10 rst = 0;
  end

  // ---------------------------------------------------------------- C-elements, stages 1..S+1
  genvar gi;
  generate
    for (gi = 1; gi <= S + 1; gi++) begin : stage
      // CTRL_i = C(!DONE_{i-1}, DONE_{i+1})
      always @(done[gi-1], done[gi+1], rst) begin
        if (!rst && (!done[gi-1]) === done[gi+1] && ctrl[gi] !== done[gi+1]) begin
          ctrl[gi] <= #(dly()) done[gi+1];
        end
      end

      // N-block and P-latch: evaluate on CTRL high, capture and precharge on CTRL low
      initial begin : nblock
        int d, dl, dp;
        wait (rst === 0);
        forever begin
          if (ctrl[gi] !== 1 || done[gi] !== 1) begin
            // precharged: wait for CTRL high, then evaluate the input latch (always a valid code here)
            wait (ctrl[gi] === 1);
            wait (q_t[gi-1] !== q_f[gi-1]);
            d = dly();
            #(d);
            if (ctrl[gi] !== 1) $fatal(1, "plan_drain: stage %0d: CTRL fell during evaluation", gi);
            ev_t[gi] = q_t[gi-1]; ev_f[gi] = q_f[gi-1]; ev_tag[gi] = q_tag[gi-1];
            done[gi] = 1;
            if (gi == S + 1) begin
              // the sink has evaluated Q_S: one token delivered
              delivered++;
              if (q_tag[gi-1] < 0) reset_tokens++;
              else begin
                if (q_tag[gi-1] != last_tag + 1) in_order = 0;
                if (q_t[gi-1] !== PATTERN[q_tag[gi-1] % 32]) in_order = 0;
                last_tag = q_tag[gi-1];
              end
              $display("DELIVER index=%0d tag=%s bit=%0d t=%0t", delivered, tagstr(q_tag[gi-1]), q_t[gi-1], $time);
            end
          end
          // evaluated: wait for CTRL low; the latch takes the evaluated rails, then the block precharges
          wait (ctrl[gi] === 0);
          dl = dly(); dp = dly();
          #(dl);
          q_t[gi] = ev_t[gi]; q_f[gi] = ev_f[gi]; q_tag[gi] = ev_tag[gi];
          if (dp > dl) #(dp - dl);
          ev_t[gi] = 0; ev_f[gi] = 0; ev_tag[gi] = -1;
          done[gi] = 0;
        end
      end

      // the stage's input must not change while the stage is in evaluate (section 1: monotonic inputs)
      always @(q_t[gi-1], q_f[gi-1])
        if (!rst && ctrl[gi] === 1)
          $fatal(1, "plan_drain: stage %0d: input latch changed while CTRL_%0d is high at t=%0t", gi, gi, $time);
    end
  endgenerate

  // the sink's successor is always ready
  always @(done[S+1]) if (!rst) done[S+2] <= #(dly()) !done[S+1];

  // ---------------------------------------------------------------- source: n tokens, then stop
  initial begin : source
    int d;
    wait (rst === 0);
    for (int k = 1; k <= n_tokens; k++) begin
      if (!(mode == 1 && k == 1)) begin       // reset "even": the source is already evaluating token 1
        wait (done[1] === 1);
        d = dly(); #(d);
        done[0] = 1;
      end
      wait (done[1] === 0);
      d = dly(); #(d);
      q_t[0] = PATTERN[k % 32]; q_f[0] = !PATTERN[k % 32]; q_tag[0] = k;
      done[0] = 0;
    end
  end

  // ---------------------------------------------------------------- watchdogs and the final report
  always @(ctrl, done, q_t, q_f) begin
    if (!rst) begin
      t_last = $time;
      if ($isunknown(ctrl) || $isunknown(done) || $isunknown(q_t) || $isunknown(q_f))
        $fatal(1, "plan_drain: X or Z on a handshake or data wire at t=%0t", $time);
      for (int i = 0; i <= S + 1; i++)
        if (q_t[i] && q_f[i]) $fatal(1, "plan_drain: latch %0d holds both rails at t=%0t", i, $time);
    end
  end

  initial begin
    #(LIMIT);
    if ($time - t_last < QUIET)
      $fatal(1, "plan_drain: still switching at t=%0t (last event t=%0t): no settled state", $time, t_last);
    for (int i = 1; i <= S; i++) begin
      string evs;
      evs = "-";
      if (ev_t[i] || ev_f[i]) evs = tagstr(ev_tag[i]);
      $display("STAGE i=%0d ctrl=%0d done=%0d ev=%s q=%s", i, ctrl[i], done[i], evs, tagstr(q_tag[i]));
    end
    begin
      string cs, ds;
      cs = ""; ds = "";
      for (int i = 1; i <= S; i++) begin
        cs = {cs, $sformatf("%0d", ctrl[i])};
        ds = {ds, $sformatf("%0d", done[i])};
      end
      $display("FINAL t_last=%0d ctrl=%s done=%s done0=%0d sink_done=%0d", t_last, cs, ds, done[0], done[S+1]);
    end
    $display("SUMMARY sent=%0d delivered=%0d reset_tokens=%0d in_order=%0d q_out=%s",
             n_tokens, delivered - reset_tokens, reset_tokens, in_order, tagstr(q_tag[S]));
    $finish;
  end
endmodule

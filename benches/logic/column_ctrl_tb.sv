// Self-checking testbench of column_ctrl around a behavioural column of 64 pixels.
`timescale 1ns/1ps

module column_ctrl_tb;

  localparam int N = 64;
  localparam int W = $clog2(N);
  localparam int WAKE_CYCLES = 200;
  localparam int POWERUP_CYCLES = 1000;
  localparam real PERIOD = 100.0;
  localparam int OFF = 0, ON = 1, BOTH = 2;
  localparam int READY_ALWAYS = 0, READY_RANDOM = 1, READY_STALLS = 2;

  // DUT AND PIXELS
  logic clk = 1'b0;
  logic clock_run = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic ev_ready = 1'b0;
  logic [N-1:0] req_n, ack;
  logic con_n, coff_n, any_n, cack, crst, ev_valid, ev_pol;
  logic [W-1:0] ev_addr;

  column_ctrl #(.N(N), .WAKE_CYCLES(WAKE_CYCLES), .POWERUP_CYCLES(POWERUP_CYCLES)) dut (.*);

  pixel_column #(.N(N), .SEED(11)) pixels (
    .ack, .cack, .crst, .req_n, .con_n, .coff_n, .any_n
  );

  // the clock stops on its low phase when clock_run falls
  always #(PERIOD / 2) clk = clock_run ? !clk : 1'b0;

  // FAILURES
  int failures = 0;
  int events = 0;
  int dropped = 0;
  int vanished = 0;
  int longest_wait = 0;
  int sleeps_mid_handshake = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30)
      $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // SCOREBOARD
  bit [N-1:0] pending;
  bit expected_pol [N];
  int requested_at [N];                // events accepted when the row's request fell

  initial pending = '0;

  task automatic fire(input int row, input int pol, output bit accepted);
    pixels.arm(row, pol, accepted);
    if (accepted) begin
      pending[row] = 1'b1;
      expected_pol[row] = pol != OFF;
    end
  endtask

  task automatic try_vanish(input int row);
    bit accepted;
    pixels.vanish_request(row, accepted);
    if (accepted) begin
      pending[row] = 1'b0;
      vanished++;
    end
  endtask


  for (genvar y = 0; y < N; y++) begin : watch
    always @(negedge req_n[y]) requested_at[y] = events;
  end

  // EVENT STREAM
  logic valid_before, ready_before;
  logic [W-1:0] addr_before;
  logic pol_before;

  initial begin
    valid_before = 1'b0;
    ready_before = 1'b0;
  end

  always @(posedge clk) begin
    if (valid_before && !ready_before && en) begin
      if (!ev_valid)
        fail("ev_valid fell before ev_ready");
      else if (ev_addr !== addr_before || ev_pol !== pol_before)
        fail($sformatf("ev_addr or ev_pol moved while waiting (%0d/%0d to %0d/%0d)",
                       addr_before, pol_before, ev_addr, ev_pol));
    end

    if (ev_valid === 1'b1 && ev_ready === 1'b1) begin
      if ($isunknown(ev_addr) || $isunknown(ev_pol))
        fail("unknown address or polarity");
      else if (!pending[ev_addr])
        fail($sformatf("event on row %0d that was not pending", ev_addr));
      else begin
        if (ev_pol !== expected_pol[ev_addr])
          fail($sformatf("row %0d reported with polarity %0d", ev_addr, ev_pol));
        pending[ev_addr] = 1'b0;
        if (events - requested_at[ev_addr] > longest_wait)
          longest_wait = events - requested_at[ev_addr];
      end
      events++;

      // every row still requesting must not have waited more than N-1 events
      for (int row = 0; row < N; row++)
        if (row != ev_addr && pending[row] && !req_n[row] && events - requested_at[row] == N)
          fail($sformatf("row %0d starved for %0d events", row, N));
    end

    valid_before = ev_valid;
    ready_before = ev_ready;
    addr_before = ev_addr;
    pol_before = ev_pol;
  end

  // RECEIVER
  int ready_mode = READY_ALWAYS;
  integer ready_seed = 5;

  initial begin
    int stall;
    forever begin
      @(negedge clk);
      case (ready_mode)
        READY_ALWAYS: ev_ready = 1'b1;
        READY_RANDOM: ev_ready = $dist_uniform(ready_seed, 0, 1);
        default: begin
          // long stretches low, short ones high
          ev_ready = 1'b0;
          stall = $dist_uniform(ready_seed, 50, 400);
          repeat (stall) @(negedge clk);
          ev_ready = 1'b1;
          stall = $dist_uniform(ready_seed, 2, 30);
          repeat (stall) @(negedge clk);
        end
      endcase
    end
  end

  // HANDSHAKE ORDER (finding 16)
  // One block watches both, so an ack that rises on the same edge as cack falls is seen
  // whatever order the simulator applies the two updates in.
  logic [N-1:0] ack_before = '0;
  logic cack_before = 1'b0;
  realtime cack_fell = -1.0e9;

  always @(ack or cack) begin
    if (cack_before === 1'b1 && cack === 1'b0)
      cack_fell = $realtime;
    if ($countones(ack) > 1)
      fail($sformatf("%0d acks high", $countones(ack)));
    if ((ack & ~ack_before) != '0) begin
      if (cack !== 1'b0)
        fail("ack rose while cack was high");
      else if ($realtime - cack_fell < PERIOD - 0.001)
        fail("ack rose less than one clock after cack fell");
    end
    ack_before = ack;
    cack_before = cack;
  end

  // COLUMN RESET
  bit powered = 1'b0;
  int en_rises = 0;
  realtime en_rose;
  int shortest_wake = 1 << 30;
  int longest_wake = 0;

  always @(negedge en) begin
    valid_before = 1'b0;
    #1;
    if (crst !== 1'b1)
      fail("crst not high 1 ns after en fell");
  end

  always @(posedge crst) begin
    if (pending != '0) begin
      dropped += $countones(pending);
      pending = '0;
    end
  end

  always @(negedge crst) begin
    int clocks, limit;
    clocks = $rtoi(($realtime - en_rose) / PERIOD);
    limit = powered ? WAKE_CYCLES : POWERUP_CYCLES;
    if (!en)
      fail("crst fell while en was low");
    else if (clocks < limit || clocks > limit + 4)
      fail($sformatf("crst released %0d clocks after en rose, count %0d", clocks, limit));
    else if (!powered)
      $display("crst released %0d clocks after the first en, count %0d", clocks, limit);
    else begin
      shortest_wake = clocks < shortest_wake ? clocks : shortest_wake;
      longest_wake = clocks > longest_wake ? clocks : longest_wake;
    end
    powered = 1'b1;
  end

  task automatic check_release(input int rise);
    int limit;
    limit = powered ? WAKE_CYCLES : POWERUP_CYCLES;
    #((limit + 10) * PERIOD);
    if (en_rises == rise && en && crst)
      fail($sformatf("crst still high %0d clocks after en rose", limit + 10));
  endtask

  always @(posedge en) begin
    en_rose = $realtime;
    en_rises++;
    fork
      check_release(en_rises);
    join_none
  end

  // CASE HELPERS
  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // every pending event reported and every row free, or what is left is lost
  task automatic drain(input string name, input int events_before, input int failures_before);
    int waited = 0;
    while ((pending != '0 || pixels.busy_rows() != 0 || ack != '0 || cack || ev_valid) && waited < 20000) begin
      #(PERIOD);
      waited++;
    end
    for (int row = 0; row < N; row++)
      if (pending[row])
        fail($sformatf("event on row %0d lost", row));
    pending = '0;
    $display("case %s: %0d events, %0d failures", name, events - events_before, failures - failures_before);
  endtask

  task automatic wake_up();
    clock_run = 1'b1;
    #(17.3) en = 1'b1;
    wait (!crst);
    wait_clocks(5);
  endtask

  // CASES
  initial begin
    integer seed;
    int events_before, failures_before, row, pol, count, gated_edges, count_edges;
    bit accepted;

    // POWER-UP COUNT
    events_before = events;
    failures_before = failures;
    #(1000.0 + PERIOD / 4) rst_n = 1'b1;
    #(1003.7) en = 1'b1;
    seed = 101;
    repeat (20) begin
      #($dist_uniform(seed, 1000, 5000));
      fire($dist_uniform(seed, 0, N - 1), ON, accepted);
      if (accepted) fail("a pixel fired while crst was high");
    end
    wait (!crst);
    drain("power-up", events_before, failures_before);

    // RANDOM EVENTS ON 64 ROWS
    events_before = events;
    failures_before = failures;
    seed = 202;
    repeat (500) begin
      #($dist_uniform(seed, 100, 4000) + 0.37);
      fire($dist_uniform(seed, 0, N - 1), $dist_uniform(seed, OFF, ON), accepted);
    end
    drain("random", events_before, failures_before);

    // SIMULTANEOUS REQUESTS AND A COLUMN UNDER LOAD
    events_before = events;
    failures_before = failures;
    seed = 303;
    ready_mode = READY_RANDOM;
    longest_wait = 0;
    for (row = 0; row < N; row++)
      fire(row, $dist_uniform(seed, OFF, ON), accepted);
    drain("simultaneous", events_before, failures_before);

    events_before = events;
    failures_before = failures;
    repeat (800) begin
      #(500.0);
      for (row = 0; row < N; row++)
        fire(row, $dist_uniform(seed, OFF, ON), accepted);
    end
    drain("load", events_before, failures_before);
    $display("longest wait under load: %0d events", longest_wait);
    ready_mode = READY_ALWAYS;

    // VANISHED REQUESTS
    events_before = events;
    failures_before = failures;
    seed = 404;
    repeat (300) begin
      row = $dist_uniform(seed, 0, N - 1);
      fire(row, $dist_uniform(seed, OFF, ON), accepted);
      if (accepted && $dist_uniform(seed, 0, 1)) begin
        #($dist_uniform(seed, 0, 800) + 0.21);
        try_vanish(row);
      end
      #($dist_uniform(seed, 50, 1500) + 0.53);
    end
    drain("vanished", events_before, failures_before);
    $display("vanished requests: %0d", vanished);

    // BOTH POLARITIES AT ONCE
    events_before = events;
    failures_before = failures;
    seed = 505;
    repeat (300) begin
      pol = $dist_uniform(seed, 0, 3);
      fire($dist_uniform(seed, 0, N - 1), pol > BOTH ? BOTH : pol, accepted);
      #($dist_uniform(seed, 100, 2000) + 0.71);
    end
    drain("both polarities", events_before, failures_before);

    // EV_READY BACK-PRESSURE
    events_before = events;
    failures_before = failures;
    seed = 606;
    ready_mode = READY_STALLS;
    repeat (400) begin
      count = $dist_uniform(seed, 1, 6);
      repeat (count)
        fire($dist_uniform(seed, 0, N - 1), $dist_uniform(seed, OFF, BOTH), accepted);
      #($dist_uniform(seed, 200, 3000) + 0.13);
    end
    drain("back-pressure", events_before, failures_before);
    ready_mode = READY_ALWAYS;

    // EN FALLING MID-HANDSHAKE
    // Half of the sleeps also stop the clock. Events still pending when crst rises are
    // dropped by the pixels' reset and are not counted as lost.
    events_before = events;
    failures_before = failures;
    seed = 707;
    repeat (40) begin
      count = $dist_uniform(seed, 1, 8);
      repeat (count)
        fire($dist_uniform(seed, 0, N - 1), $dist_uniform(seed, OFF, BOTH), accepted);
      ready_mode = $dist_uniform(seed, READY_ALWAYS, READY_RANDOM);
      #($dist_uniform(seed, 100, 3000) + 0.29);
      if (ack != '0 || cack || ev_valid)
        sleeps_mid_handshake++;
      en = 1'b0;
      if ($dist_uniform(seed, 0, 1)) begin
        #(5 * PERIOD);
        if (ack != '0 || cack || ev_valid)
          fail("sequencer not idle five clocks after en fell");
      end else begin
        @(negedge clk) clock_run = 1'b0;
        #(1.0);
        if (ack != '0 || cack || ev_valid)
          fail("sequencer not idle after en fell with the clock stopped");
      end
      repeat (3) begin
        #($dist_uniform(seed, 1000, 8000));
        fire($dist_uniform(seed, 0, N - 1), ON, accepted);
        if (accepted) fail("a pixel fired while crst was high");
      end
      wake_up();
    end
    ready_mode = READY_ALWAYS;
    drain("sleep", events_before, failures_before);
    $display("sleeps begun mid-handshake: %0d of 40", sleeps_mid_handshake);
    $display("crst released %0d to %0d clocks after en rose from sleep, count %0d",
             shortest_wake, longest_wake, WAKE_CYCLES);

    // AFTER SLEEP, AND THE GATED CLOCK AT REST
    events_before = events;
    failures_before = failures;
    seed = 808;
    repeat (100) begin
      fire($dist_uniform(seed, 0, N - 1), $dist_uniform(seed, OFF, ON), accepted);
      #($dist_uniform(seed, 100, 2000) + 0.43);
    end
    drain("after sleep", events_before, failures_before);

    wait_clocks(50);
    gated_edges = 0;
    count_edges = 0;
    fork
      begin : count_gated
        forever @(posedge dut.core_clk) gated_edges++;
      end
      begin : count_counter
        forever @(posedge dut.count_clk) count_edges++;
      end
      begin
        wait_clocks(5000);
        disable count_gated;
        disable count_counter;
      end
    join
    if (gated_edges != 0 || count_edges != 0)
      fail($sformatf("gated clocks ran %0d and %0d times over 5000 idle clocks", gated_edges, count_edges));
    $display("case idle: %0d gated clock edges over 5000 clocks", gated_edges + count_edges);

    $display("events dropped by crst: %0d", dropped);
    $display("failures = %0d", failures);
    $display("events = %0d", events);
    $finish;
  end

  // a hang is a failure with its figures still printed
  initial begin
    #(30.0e6);
    fail("simulation limit reached");
    $display("failures = %0d", failures);
    $display("events = %0d", events);
    $finish;
  end

endmodule

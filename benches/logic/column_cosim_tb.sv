// Stand-alone stimulus for column_cosim: power-up, two events from live pixels and a sleep.
`timescale 1ns/1ps

module column_cosim_tb;

  logic [3:0] req_n_live = '1;
  logic any_n = 1'b1, coff_n = 1'b1, con_n = 1'b1, en = 1'b0;
  logic [6:0] out;
  logic ev_valid, crst, cack;
  logic [3:0] ack_live;
  int failures = 0;

  column_cosim wrapper (.in({req_n_live, any_n, coff_n, con_n, en}), .out);

  assign {ev_valid, crst, cack, ack_live} = out;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // one pixel's handshake, as the pixel model does it
  task automatic fire(input int live, input bit on);
    #20 req_n_live[live] = 1'b0;
    any_n = 1'b0;
    wait (ack_live[live]);
    #40 if (on) con_n = 1'b0; else coff_n = 1'b0;
    wait (cack);
    #30 req_n_live[live] = 1'b1;
    any_n = 1'b1;
    #40 con_n = 1'b1;
    coff_n = 1'b1;
    wait (!ack_live[live] && !cack);
  endtask

  initial begin
    #1 check(!$isunknown(out), "unknown output at start");
    check(crst === 1'b1, "crst low at start");

    // POWER-UP
    #2000 en = 1'b1;
    wait (!crst);
    check($realtime > 2000 + 1000 * 100, "power-up count shorter than 1000 clocks");

    // TWO EVENTS
    #5000 fire(2, 1'b1);
    #5000 fire(3, 1'b0);

    // SLEEP MID-HANDSHAKE, CLOCK STOPPED, WAKE
    #3000 req_n_live[1] = 1'b0;
    any_n = 1'b0;
    wait (ack_live[1]);
    #30 en = 1'b0;
    #1 check(crst === 1'b1, "crst not high 1 ns after en fell");
    check(ack_live === '0 && !cack && !ev_valid, "handshake left open in sleep");
    req_n_live[1] = 1'b1;
    any_n = 1'b1;
    #200 check(wrapper.clk === 1'b0, "clock not stopped on its low phase");
    fork : clock_watch
      @(wrapper.clk) check(1'b0, "clock ran in sleep");
      #20000 disable clock_watch;
    join
    en = 1'b1;
    wait (!crst);
    #5000 fire(0, 1'b1);

    $display("cosim failures %0d", failures);
    $finish;
  end

endmodule

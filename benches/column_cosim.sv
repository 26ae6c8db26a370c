// Icarus wrapper of column_ctrl for the column's d_cosim bench: its own clock, reset and event receiver.
`timescale 1ns/1ps

module column_cosim (
  input  logic [7:0] in,                // {req_n_live[3:0], any_n, coff_n, con_n, en}
  output logic [6:0] out                // {ev_valid, crst, cack, ack_live[3:0]}
);

  localparam int N = 64;
  localparam int FIRST = N - 4;          // live rows 60 to 63, the slice at the far end

  logic clk, rst_n, en, con_n, coff_n, any_n, started;
  logic [N-1:0] req_n, ack;
  logic cack, crst, ev_valid, ev_ready, ev_pol;
  logic [$clog2(N)-1:0] ev_addr;

  assign {any_n, coff_n, con_n, en} = in[3:0];

  always_comb begin
    req_n = '1;
    for (int live = 0; live < 4; live++)
      req_n[FIRST + live] = in[4 + live];
  end

  assign out = {ev_valid, crst, cack, ack[FIRST + 3], ack[FIRST + 2], ack[FIRST + 1], ack[FIRST]};

  // CONTROLLER
`ifdef POWERUP_CYCLES
  column_ctrl #(.N(N), .POWERUP_CYCLES(`POWERUP_CYCLES)) controller (.*, .en(en || !started));
`else
  column_ctrl #(.N(N)) controller (.*, .en(en || !started));
`endif

  // CLOCK AND RESET
  // The clock runs whole 10 MHz periods while en is high and waits on its low phase otherwise,
  // so sleep adds no digital events to the analog run.
  initial begin
    clk = 1'b0;
    forever begin
      wait (en === 1'b1);
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
  end

  // Reset is asserted one delta into time 0, once every flop waits on its edge, and en is held
  // high until then so that crst's asynchronous set sees a falling edge too. The nonblocking
  // release lands after any clock edge at the same instant.
  initial begin
    started = 1'b0;
    rst_n = 1'b1;
    #0;
    started = 1'b1;
    rst_n = 1'b0;
    #1000 rst_n <= 1'b1;
  end

  // RECEIVER
  // ev_ready rises two clocks after ev_valid and falls after the handshake
  integer events_file;
  logic [1:0] valid_clocks;

  initial begin
    events_file = $fopen("events.txt", "w");
    if (events_file == 0) begin
      $display("column_cosim: cannot write events.txt");
      $finish;
    end
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ev_ready <= 1'b0;
      valid_clocks <= '0;
    end else if (ev_valid && ev_ready) begin
      $fdisplay(events_file, "%.12e %0d %0d", $realtime * 1.0e-9, ev_addr, ev_pol);
      $fflush(events_file);
      ev_ready <= 1'b0;
      valid_clocks <= '0;
    end else if (ev_valid) begin
      if (valid_clocks == 2'd1)
        ev_ready <= 1'b1;
      if (valid_clocks != 2'd3)
        valid_clocks <= valid_clocks + 1'b1;
    end else begin
      ev_ready <= 1'b0;
      valid_clocks <= '0;
    end

endmodule

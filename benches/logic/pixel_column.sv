// Behavioural model of a column of pixels with their handshake, for the controller's testbench.
`timescale 1ns/1ps

module pixel_column #(
  parameter int N = 64,
  parameter int SEED = 1
) (
  input  logic [N-1:0] ack,
  input  logic cack, crst,
  output logic [N-1:0] req_n,
  output logic con_n, coff_n, any_n
);

  localparam int OFF = 0, ON = 1, BOTH = 2;

  // ROW STATE
  logic [N-1:0] busy;                  // armed, requesting, resetting or refractory
  logic [N-1:0] armed;
  logic [N-1:0] committed;             // a column line is pulled
  logic [N-1:0] vanish;
  logic [N-1:0] con_row_n, coff_row_n;
  int polarity [N];

  initial begin
    busy = '0;
    armed = '0;
    committed = '0;
    vanish = '0;
    req_n = '1;
    con_row_n = '1;
    coff_row_n = '1;
  end

  // LINES
  // cack drives every row's gates and about 1 pF of wire, so it falls slower than an ack rises
  logic cack_line;

  assign #(5, 30) cack_line = cack;
  assign #(8) con_n = &con_row_n;
  assign #(8) coff_n = &coff_row_n;
  assign #(6) any_n = &req_n;

  // TESTBENCH CONTROLS
  // arm: the row fires with ON, OFF or BOTH; refused while crst is high or the row is busy
  task automatic arm(input int row, input int pol, output bit accepted);
    accepted = !busy[row] && !crst;
    if (accepted) begin
      polarity[row] = pol;
      busy[row] = 1'b1;
      armed[row] = 1'b1;
    end
  endtask

  // vanish: the request goes away, which only works before the row has pulled a column line
  task automatic vanish_request(input int row, output bit accepted);
    accepted = armed[row] && !committed[row] && !vanish[row];
    if (accepted)
      vanish[row] = 1'b1;
  endtask

  function automatic int busy_rows();
    return $countones(busy);
  endfunction

  // ROWS
  for (genvar y = 0; y < N; y++) begin : row
    integer seed;
    bit reset_by_ack;

    initial begin
      seed = SEED * 7919 + y;
      forever begin
        wait (armed[y]);
        reset_by_ack = 1'b0;

        #($dist_uniform(seed, 5, 30));
        if (!crst && !vanish[y]) begin
          req_n[y] = 1'b0;
          wait (ack[y] || crst || vanish[y]);

          if (ack[y] && !crst && !vanish[y]) begin
            #($dist_uniform(seed, 15, 60));
            if (!crst && !vanish[y]) begin
              committed[y] = 1'b1;
              if (polarity[y] != OFF) con_row_n[y] = 1'b0;
              if (polarity[y] != ON) coff_row_n[y] = 1'b0;
              wait ((ack[y] && cack_line) || crst);
              reset_by_ack = !crst;
            end
          end
        end

        // reset, release of the lines through their pull-ups
        #($dist_uniform(seed, 10, 40));
        req_n[y] = 1'b1;
        #($dist_uniform(seed, 5, 40));
        con_row_n[y] = 1'b1;
        coff_row_n[y] = 1'b1;
        armed[y] = 1'b0;
        committed[y] = 1'b0;
        vanish[y] = 1'b0;

        if (reset_by_ack)
          #($dist_uniform(seed, 2000, 5000));
        wait (!crst);
        busy[y] = 1'b0;
      end
    end
  end

endmodule

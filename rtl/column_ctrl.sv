// Column controller: row arbitration, the event handshake and the column reset crst.
module column_ctrl #(
  parameter int N = 64,                 // rows
  parameter int WAKE_CYCLES = 200,      // crst held after en rises (20 us at 10 MHz)
  parameter int POWERUP_CYCLES = 50000  // crst held after the first en after rst_n: five time constants of the darkest pixel served (about 5 ms covers a 10 pA background with pixels down to 1/4 of it)
) (
  input  logic clk, rst_n,              // rst_n: asynchronous assert, synchronous release
  input  logic en,
  input  logic [N-1:0] req_n,           // asynchronous, active low, one a row
  input  logic con_n, coff_n, any_n,    // asynchronous, active low; any_n low while any row requests
  output logic [N-1:0] ack,
  output logic cack, crst,
  output logic ev_valid,
  input  logic ev_ready,
  output logic [$clog2(N)-1:0] ev_addr,
  output logic ev_pol                   // 1 = ON, 0 = OFF
);

  localparam int W = $clog2(N);
  localparam int COUNT_MAX = (POWERUP_CYCLES > WAKE_CYCLES) ? POWERUP_CYCLES : WAKE_CYCLES;
  localparam int CW = $clog2(COUNT_MAX + 1);

  // FREE CLOCK: EN AND ANY_N SYNCHRONISERS
  // en also clears its synchroniser directly, so a clock that stops right after en falls
  // cannot leave a stale high behind for the wake.
  logic en_sync, any_n_sync;

  sync2 #(.WIDTH(1), .RESET_VALUE(1'b0)) en_synchroniser (
    .clk, .rst_n(rst_n & en), .d(en), .q(en_sync)
  );

  sync2 #(.WIDTH(1), .RESET_VALUE(1'b1)) any_synchroniser (
    .clk, .rst_n, .d(any_n), .q(any_n_sync)
  );

  // COLUMN RESET
  // crst is set by en low through the flop's asynchronous set, because the clock may stop in sleep.
  // en's release of that set is safe at any clock phase: the flop's D stays 1 until en_sync has risen.
  logic crst_set_n, powered, count_clk, count_done;
  logic [CW-1:0] count;

  assign crst_set_n = rst_n & en;
  assign count_done = count == CW'((powered ? WAKE_CYCLES : POWERUP_CYCLES) - 1);

  always_ff @(posedge clk or negedge crst_set_n)
    if (!crst_set_n)
      crst <= 1'b1;
    else if (en_sync && count_done)
      crst <= 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      powered <= 1'b0;
    else if (en_sync && count_done)
      powered <= 1'b1;

  // the count is clocked only while crst is high
  clock_gate count_gate (.clk, .enable(crst), .gclk(count_clk));

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else if (!en_sync || count_done)
      count <= '0;
    else
      count <= count + 1'b1;

  // GATED CLOCK FOR ROWS, ARBITER AND SEQUENCER
  // The domain is held in reset while en_sync is low: en falling returns it to idle at once,
  // with or without a clock, and it leaves reset two clocks after en rises.
  typedef enum logic [2:0] {IDLE, GRANT, REPORT, CLEAR, GAP} state_t;

  state_t state;
  logic core_clk, core_rst_n, core_enable;
  logic [N-1:0] req_n_sync;
  logic con_n_sync, coff_n_sync;

  assign core_rst_n = rst_n & en_sync;
  assign core_enable = en_sync & (!any_n_sync || state != IDLE || !(&req_n_sync));

  clock_gate core_gate (.clk, .enable(core_enable), .gclk(core_clk));

  sync2 #(.WIDTH(N), .RESET_VALUE({N{1'b1}})) row_synchroniser (
    .clk(core_clk), .rst_n(core_rst_n), .d(req_n), .q(req_n_sync)
  );

  sync2 #(.WIDTH(2), .RESET_VALUE(2'b11)) column_synchroniser (
    .clk(core_clk), .rst_n(core_rst_n), .d({con_n, coff_n}), .q({con_n_sync, coff_n_sync})
  );

  // ARBITER
  logic grant_valid, grant_take;
  logic [W-1:0] grant_index;

  assign grant_take = state == IDLE;

  rr_arbiter #(.N(N)) arbiter (
    .clk(core_clk), .rst_n(core_rst_n), .request(~req_n_sync), .take(grant_take),
    .valid(grant_valid), .index(grant_index)
  );

  // SEQUENCER
  // GAP keeps every ack low for one whole clock after cack has fallen, because cack falls
  // slowly on its long line and a pixel that saw ack with the tail of cack would reset unreported.
  logic [W-1:0] row;
  logic row_released, column_low;

  assign row_released = req_n_sync[row];
  assign column_low = !con_n_sync || !coff_n_sync;

  always_ff @(posedge core_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      state <= IDLE;
      row <= '0;
      ack <= '0;
      cack <= 1'b0;
      ev_valid <= 1'b0;
      ev_addr <= '0;
      ev_pol <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (grant_valid) begin
            row <= grant_index;
            ack[grant_index] <= 1'b1;
            state <= GRANT;
          end

        // both lines low is one ON event
        GRANT:
          if (column_low) begin
            ev_addr <= row;
            ev_pol <= !con_n_sync;
            ev_valid <= 1'b1;
            state <= REPORT;
          end else if (row_released) begin
            ack <= '0;
            state <= IDLE;
          end

        REPORT:
          if (ev_ready) begin
            ev_valid <= 1'b0;
            cack <= 1'b1;
            state <= CLEAR;
          end

        CLEAR:
          if (row_released && con_n_sync && coff_n_sync) begin
            ack <= '0;
            cack <= 1'b0;
            state <= GAP;
          end

        GAP:
          state <= IDLE;

        default:
          state <= IDLE;
      endcase
    end

endmodule

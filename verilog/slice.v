// Nudrel column slice -- behavioural model (Icarus Verilog, -g2012).
//
// One column slice = a column pair (two columns of ROWS cells, each column
// one bitline pair bl/blb), precharge/equalise (active-low pcb), a 2:1
// column mux, a split write driver (two halves; `full`=1 enables both
// halves, `full`=0 only one) and, as a separate module, the supply detector
// that produces `full`.
//
// Timing comes from the transistor-level figures through "timing.vh"
// (generated at build time into build/verilog/timing.vh), which must define
//   T_WRITE_FULL_PS  T_WRITE_HALF_PS  T_PRECHARGE_PS   (picoseconds)
//
// Rules of the model:
//  * pcb low for >= T_PRECHARGE_PS precharges (and equalises) the bitlines
//    of both columns; a shorter pcb pulse leaves them un-precharged.
//  * A write (we pulse) or read (re pulse) is only valid after a complete
//    precharge; each access consumes the precharge of the selected column.
//  * A write whose we-high time is shorter than the time required for the
//    drive strength latched at the rising edge of we (T_WRITE_FULL_PS for
//    full=1, T_WRITE_HALF_PS for full=0), or that happens without precharge,
//    with pcb low, with full unknown, or with addr/data changing while we is
//    high, leaves the addressed cell X (not written, state unknown).
//  * A read without precharge, or during a write/precharge, returns X.
`timescale 1ps/1ps
`ifndef T_WRITE_HALF_PS
`include "timing.vh"
`endif
`ifndef T_WRITE_FULL_PS
  `error "timing.vh must define T_WRITE_FULL_PS"
`endif
`ifndef T_PRECHARGE_PS
  `error "timing.vh must define T_PRECHARGE_PS"
`endif

// ---------------------------------------------------------------- detector
// Supply detector: samples the supply (integer mV) on the rising edge of the
// vcon strobe and latches full = (supply below trip point): at low supply the
// write driver needs both halves.
module nudrel_detector #(parameter integer VTRIP_MV = 3300) (
  input  wire        vcon,
  input  wire [15:0] supply_mv,
  output reg         full
);
  initial full = 1'bx;               // undecided until the first strobe
  always @(posedge vcon)
    full <= (supply_mv < VTRIP_MV) ? 1'b1 : 1'b0;
endmodule

// ---------------------------------------------------------------- slice
module nudrel_slice #(parameter integer ROWS = 8) (
  input  wire                    pcb,   // precharge/EQ, active low
  input  wire                    col,   // 2:1 column mux select
  input  wire [$clog2(ROWS)-1:0] row,   // word-line address
  input  wire                    we,    // write enable (write pulse)
  input  wire                    re,    // read enable  (read pulse)
  input  wire                    din,
  input  wire                    full,  // detector decision: 1 both halves, 0 half
  output reg                     dout,
  output wire [1:0]              drv_en // write-driver half enables (observability)
);
  localparam real TWF = `T_WRITE_FULL_PS;
  localparam real TWH = `T_WRITE_HALF_PS;
  localparam real TPC = `T_PRECHARGE_PS;

  reg mem [0:2*ROWS-1];               // index = col*ROWS + row
  reg bl  [0:1];                       // bitline pair per column
  reg blb [0:1];
  reg precharged [0:1];

  // split write driver: half A always used, half B only at full drive
  assign drv_en = we ? {full === 1'b1, 1'b1} : 2'b00;

  integer i;
  initial begin
    for (i = 0; i < 2*ROWS; i = i + 1) mem[i] = 1'bx;
    for (i = 0; i < 2; i = i + 1) begin
      bl[i] = 1'bx; blb[i] = 1'bx; precharged[i] = 1'b0;
    end
    dout = 1'bx;
  end

  // ------------------------------------------------ precharge / equalise
  realtime t_pc;
  always @(negedge pcb) begin
    t_pc = $realtime;
    for (i = 0; i < 2; i = i + 1) begin bl[i] = 1'b1; blb[i] = 1'b1; end
  end
  always @(posedge pcb) begin
    for (i = 0; i < 2; i = i + 1) begin
      precharged[i] = ($realtime - t_pc >= TPC);
      if (!precharged[i]) begin bl[i] = 1'bx; blb[i] = 1'bx; end
    end
  end

  // ------------------------------------------------ write
  realtime t_we;
  reg      w_col, w_din, w_full, w_ok;
  integer  w_idx;
  always @(posedge we) begin
    t_we   = $realtime;
    w_col  = col;
    w_idx  = col * ROWS + row;
    w_din  = din;
    w_full = full;
    w_ok   = (precharged[col] === 1'b1) && (pcb === 1'b1) && !re
             && (full === 1'b1 || full === 1'b0)
             && (^{col, row, din} !== 1'bx);
    precharged[col] = 1'b0;            // one bitline is pulled down
    bl[col]  = din;  blb[col] = ~din;
  end
  // address / data / precharge must stay stable while we is high
  always @(col or row or din or negedge pcb or posedge re)
    if (we === 1'b1) w_ok = 1'b0;
  always @(negedge we) begin : wr_end
    realtime t_req;
    t_req = (w_full === 1'b1) ? TWF : TWH;
    if (w_ok && ($realtime - t_we >= t_req))
      mem[w_idx] = w_din;
    else
      mem[w_idx] = 1'bx;               // cell did not (reliably) flip
  end

  // ------------------------------------------------ read (through 2:1 mux)
  always @(posedge re) begin
    if ((precharged[col] === 1'b1) && (pcb === 1'b1) && !we
        && (^{col, row} !== 1'bx)) begin
      dout = mem[col * ROWS + row];
      bl[col] = mem[col * ROWS + row]; blb[col] = ~mem[col * ROWS + row];
    end else
      dout = 1'bx;
    precharged[col] = 1'b0;
  end
endmodule

// Nudrel 8x8 array -- behavioural model built from four nudrel_slice column pairs
// (verilog/slice.v) and one shared supply detector, as blocks/array8:
// array column j = 2*p + col of pair p; one access (row, col) reads or writes the
// 4-bit word {pair3..pair0}.  Include after slice.v.
`timescale 1ps/1ps
module nudrel_array8 #(parameter integer VTRIP_MV = 3300) (
  input  wire        pcb,        // precharge/EQ, active low
  input  wire        vcon,       // detector strobe
  input  wire [15:0] supply_mv,
  input  wire        col,        // 2:1 mux select (sel1 when 1)
  input  wire [2:0]  row,
  input  wire        we,
  input  wire        re,
  input  wire [3:0]  din,
  output wire [3:0]  dout,
  output wire        full
);
  nudrel_detector #(.VTRIP_MV(VTRIP_MV)) det (.vcon(vcon), .supply_mv(supply_mv), .full(full));
  genvar p;
  generate for (p = 0; p < 4; p = p + 1) begin : pair
    wire [1:0] drv_en;
    nudrel_slice #(.ROWS(8)) s (.pcb(pcb), .col(col), .row(row), .we(we), .re(re),
                                .din(din[p]), .full(full), .dout(dout[p]), .drv_en(drv_en));
  end endgenerate
endmodule

// Testbench for nudrel_slice + nudrel_detector.
// Patterns (every cell of both columns, written all then read all):
//   checkerboard, inverse checkerboard, march-like (write 0 all, read,
//   write 1 all, read), at a low supply (full drive) and at a high supply
//   (half drive). Negative checks: a write pulse shorter than T_WRITE_HALF_PS
//   (but >= T_WRITE_FULL_PS) at high supply must NOT write the cell, while
//   the same pulse at low supply must; a read without precharge returns X.
// Timing edges, at half drive (high supply) and at full drive (low supply): a write pulse
// DELTA_PS longer than the required time writes, one DELTA_PS shorter does not, so the
// model's required times (timing.vh) are the ones the Verilog applies, not only bounds.
// Prints "reads checked N/M" and PASS only with zero errors and every read
// checked; otherwise FAIL with the failing cell.
`timescale 1ps/1ps
`ifndef T_WRITE_HALF_PS
`include "timing.vh"
`endif

module tb_slice;
  parameter integer ROWS      = 8;
  parameter integer VTRIP_MV  = 3300;
  parameter integer VLOW_MV   = 3000;   // below trip -> full drive
  parameter integer VHIGH_MV  = 3600;   // above trip -> half drive
  parameter real    WPULSE_PS = 10000.0; // "long enough" write pulse
  localparam real TWF = `T_WRITE_FULL_PS;
  localparam real TWH = `T_WRITE_HALF_PS;
  localparam real TPC = `T_PRECHARGE_PS;
  // short pulse: between full and half requirement
  localparam real SHORT_PS = (TWF < TWH) ? (TWF + TWH) / 2.0 : TWH / 2.0;
  localparam integer N_PASSES = 4;                  // read passes per supply
  localparam integer N_EXPECT = N_PASSES * 2 * 2 * ROWS + 3 + 4;  // +3 negative, +4 edges
  // above the 1 ps rounding of a real delay under `timescale 1ps/1ps
  parameter real    DELTA_PS  = 2.0;

  reg pcb = 1, vcon = 0, col = 0, we = 0, re = 0, din = 0;
  reg [$clog2(ROWS)-1:0] row = 0;
  reg [15:0] supply_mv = VLOW_MV;
  wire full, dout;
  wire [1:0] drv_en;

  nudrel_detector #(.VTRIP_MV(VTRIP_MV)) det (.vcon(vcon), .supply_mv(supply_mv), .full(full));
  nudrel_slice #(.ROWS(ROWS)) dut (.pcb(pcb), .col(col), .row(row), .we(we), .re(re),
                                   .din(din), .full(full), .dout(dout), .drv_en(drv_en));

  integer errors = 0, reads = 0;

  task precharge; begin
    pcb = 0; #(TPC + 10.0); pcb = 1; #10;
  end endtask

  task set_supply(input integer mv); begin
    supply_mv = mv; #10; vcon = 1; #10; vcon = 0; #10;
  end endtask

  task write_cell(input c, input integer r, input d, input real pulse); begin
    precharge;
    col = c; row = r; din = d; #10;
    we = 1; #(pulse); we = 0; #10;
  end endtask

  task read_cell(input c, input integer r, output q); begin
    precharge;
    col = c; row = r; #10;
    re = 1; #10; q = dout; re = 0; #10;
  end endtask

  function pat(input integer p, input integer c, input integer r);
    case (p)
      0: pat = (r + c) % 2;          // checkerboard
      1: pat = 1 - (r + c) % 2;      // inverse
      2: pat = 0;                    // march: write 0 all
      default: pat = 1;              // march: write 1 all
    endcase
  endfunction

  task run_supply(input integer mv, input expect_full);
    integer p, c, r; reg q, e;
    begin
      set_supply(mv);
      if (full !== expect_full) begin
        errors = errors + 1;
        $display("FAIL: detector at %0d mV gave full=%b, expected %b", mv, full, expect_full);
      end
      for (p = 0; p < N_PASSES; p = p + 1) begin
        for (c = 0; c < 2; c = c + 1)
          for (r = 0; r < ROWS; r = r + 1)
            write_cell(c, r, pat(p, c, r), WPULSE_PS);
        for (c = 0; c < 2; c = c + 1)
          for (r = 0; r < ROWS; r = r + 1) begin
            read_cell(c, r, q); e = pat(p, c, r); reads = reads + 1;
            if (q !== e) begin
              errors = errors + 1;
              $display("FAIL: supply %0d mV (full=%b) pattern %0d col %0d row %0d read %b expected %b",
                       mv, full, p, c, r, q, e);
            end
          end
      end
    end
  endtask

  // at supply mv (drive expect_full): t_req + DELTA_PS writes a 1 over a known 0; then
  // t_req - DELTA_PS writing 0 over that 1 must not take (the cell reads X, not 0)
  task edge_check(input integer mv, input expect_full, input real t_req);
    reg q1;
    begin
      set_supply(mv);
      if (full !== expect_full) begin
        errors = errors + 1;
        $display("FAIL: detector at %0d mV gave full=%b, expected %b", mv, full, expect_full);
      end
      write_cell(1, 5, 0, WPULSE_PS);
      write_cell(1, 5, 1, t_req + DELTA_PS);
      read_cell(1, 5, q1); reads = reads + 1;
      if (q1 !== 1'b1) begin
        errors = errors + 1;
        $display("FAIL: %s drive at %0d mV: a write pulse of %0.1f ps (required %0.1f + %0.1f) did not write (read %b)",
                 expect_full ? "full" : "half", mv, t_req + DELTA_PS, t_req, DELTA_PS, q1);
      end else
        $display("ok: %s drive at %0d mV: %0.1f ps pulse (required %0.1f ps + %0.1f) writes",
                 expect_full ? "full" : "half", mv, t_req + DELTA_PS, t_req, DELTA_PS);
      write_cell(1, 5, 0, t_req - DELTA_PS);
      read_cell(1, 5, q1); reads = reads + 1;
      if (q1 === 1'b0) begin
        errors = errors + 1;
        $display("FAIL: %s drive at %0d mV: a write pulse of %0.1f ps (required %0.1f - %0.1f) wrote the cell",
                 expect_full ? "full" : "half", mv, t_req - DELTA_PS, t_req, DELTA_PS);
      end else
        $display("ok: %s drive at %0d mV: %0.1f ps pulse (required %0.1f ps - %0.1f) does not write (read %b)",
                 expect_full ? "full" : "half", mv, t_req - DELTA_PS, t_req, DELTA_PS, q1);
    end
  endtask

  reg q;
  initial begin
    $display("timing: T_WRITE_FULL_PS=%0.1f T_WRITE_HALF_PS=%0.1f T_PRECHARGE_PS=%0.1f pulse=%0.1f short=%0.1f",
             TWF, TWH, TPC, WPULSE_PS, SHORT_PS);
    run_supply(VLOW_MV,  1'b1);
    run_supply(VHIGH_MV, 1'b0);

    // negative 1: short pulse at high supply (half drive) must not write
    set_supply(VHIGH_MV);
    write_cell(0, 1, 0, WPULSE_PS);       // known 0
    write_cell(0, 1, 1, SHORT_PS);        // too short for half drive
    read_cell(0, 1, q); reads = reads + 1;
    if (q === 1'b1) begin
      errors = errors + 1;
      $display("FAIL: short write (%0.1f ps < T_WRITE_HALF_PS) at %0d mV flipped col 0 row 1", SHORT_PS, VHIGH_MV);
    end else
      $display("ok: short write at high supply not taken (read %b)", q);

    // negative 2 (control): the same short pulse at low supply (full drive) writes
    set_supply(VLOW_MV);
    write_cell(1, 2, 0, WPULSE_PS);
    write_cell(1, 2, 1, (TWF < TWH) ? SHORT_PS : WPULSE_PS);
    read_cell(1, 2, q); reads = reads + 1;
    if (q !== 1'b1) begin
      errors = errors + 1;
      $display("FAIL: short write at %0d mV (full drive) col 1 row 2 read %b expected 1", VLOW_MV, q);
    end

    // negative 3: a read without precharge must not return data
    col = 1; row = 2; #10; re = 1; #10; q = dout; re = 0; #10;  // previous access consumed precharge
    re = 1; #10; q = dout; re = 0; #10; reads = reads + 1;
    if (q !== 1'bx) begin
      errors = errors + 1;
      $display("FAIL: read without precharge col 1 row 2 returned %b", q);
    end

    // timing edges: just longer writes, just shorter does not, at each drive
    edge_check(VHIGH_MV, 1'b0, TWH);
    edge_check(VLOW_MV,  1'b1, TWF);

    $display("reads checked %0d/%0d, errors %0d", reads, N_EXPECT, errors);
    if (errors == 0 && reads == N_EXPECT) $display("PASS");
    else $display("FAIL: errors=%0d reads=%0d/%0d", errors, reads, N_EXPECT);
    $finish;
  end
endmodule

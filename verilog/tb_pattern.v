// Pattern testbench for nudrel_array8: runs the operation list written by
// nudrel/verify/pattern.py (the same sequence the transistor-level deck runs) from a
// $readmemh file and prints every read, for comparison with the ngspice reads.
//   op word [31:30] kind: 1 write, 2 read, 3 set supply (strobe detector), 0 end
//           [29] col  [28:26] row  [25:22] data (din3..din0)  [15:0] supply mV
// Output lines:  "FULL <mV> <full>"  and  "RD <op index> <row> <col> <dout bin>".
`timescale 1ps/1ps
module tb_pattern;
  parameter real TPC_PS = 2500.0;   // precharge (pcb low) per access, as the ngspice stimulus
  parameter real TWE_PS = 4000.0;   // write pulse, as the ngspice stimulus
  reg [31:0] ops [0:4095];
  reg pcb = 1, vcon = 0, col = 0, we = 0, re = 0;
  reg [2:0] row = 0;
  reg [3:0] din = 0;
  reg [15:0] supply_mv = 3000;
  wire [3:0] dout;
  wire full;
  nudrel_array8 dut (.pcb(pcb), .vcon(vcon), .supply_mv(supply_mv), .col(col), .row(row),
                     .we(we), .re(re), .din(din), .dout(dout), .full(full));
  integer k;
  reg [31:0] op;
  reg [8*256-1:0] file;
  initial begin
    if (!$value$plusargs("ops=%s", file)) begin
      $display("ERROR: +ops=<file> missing"); $finish;
    end
    for (k = 0; k < 4096; k = k + 1) ops[k] = 32'h0;
    $readmemh(file, ops);
    for (k = 0; k < 4096 && ops[k][31:30] != 2'd0; k = k + 1) begin
      op = ops[k];
      case (op[31:30])
        2'd3: begin
          supply_mv = op[15:0]; #10; vcon = 1; #10; vcon = 0; #10;
          $display("FULL %0d %b", supply_mv, full);
        end
        2'd1, 2'd2: begin
          pcb = 0; #(TPC_PS); pcb = 1; #10;
          col = op[29]; row = op[28:26]; din = op[25:22]; #10;
          if (op[31:30] == 2'd1) begin
            we = 1; #(TWE_PS); we = 0; #10;
          end else begin
            re = 1; #10;
            $display("RD %0d %0d %0d %b", k, op[28:26], op[29], dout);
            re = 0; #10;
          end
        end
      endcase
    end
    $display("DONE %0d", k);
    $finish;
  end
endmodule

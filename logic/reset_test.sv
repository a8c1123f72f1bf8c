`timescale 1ns/1ps

// Reset test: output bits that are X or Z in reset, just after it and once the sequence has used fb
module reset_test;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic fb = 1'b0;
  logic pwin = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;

  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [2:0] code;
  logic [3:0] n;
  logic [1:0] sel;
  logic bypass;
  logic pfd_en;
  logic pump_en;
  logic div_rst;
  logic out_en;
  logic lock;

  bowra_ctrl dut (.*);

  // rst_n starts low without an edge, and fb runs only while fbdiv is released, as on the chip
  always #5 ref_clk = !ref_clk;
  always #6.1 fb = div_rst === 1'b0 ? !fb : 1'b0;
  always #7.3 pwin = !pwin;

  // every output bit but reg_rdata, which is checked at every address
  localparam int WIDTH = 4 + 3 + 4 + 2 + 6;
  logic [WIDTH-1:0] unknown;
  logic [7:0] unknown_rdata;

  function automatic logic [WIDTH-1:0] x_or_z(input logic [WIDTH-1:0] value);
    for (int i = 0; i < WIDTH; i++) x_or_z[i] = $isunknown(value[i]);
  endfunction

  task automatic check();
    unknown |= x_or_z({band, code, n, sel, bypass, pfd_en, pump_en, div_rst, out_en, lock});
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.1;
      for (int i = 0; i < 8; i++) unknown_rdata[i] |= $isunknown(reg_rdata[i]);
    end
    reg_addr = 3'd0;
  endtask

  initial begin
    unknown = '0;
    unknown_rdata = '0;

    // held in reset
    repeat (10) @(posedge ref_clk);
    #2 check();

    // just released
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #2 check();

    // through the band search and the gain trim
    repeat (500) @(posedge ref_clk);
    #2 check();

    $display("unknown_outputs = %0d", $countones(unknown) + $countones(unknown_rdata));
    $finish;
  end

endmodule

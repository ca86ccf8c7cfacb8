// Reset test of the trim decoder with TRIM at code 0 through power-up.
`timescale 1ns / 1ps
`default_nettype none

module decoder_reset_tb;
  localparam int STROBES = 100;
  localparam int SHOWN = 10;

  logic [3:0] trim = 4'b0000;
  wire [15:0] sel;
  logic judging = 1'b0;
  int strobes = 0;
  int unknown = 0;
  int bad = 0;
  int changes = 0;

  // POWER-UP
  // The kit's power-aware cell models keep every output unknown until VPWR is 1 and VGND 0,
  // so the ramp is VSS unknown until 10 ns, then VDD at 0, unknown, and 1 from 40 ns.
`ifdef POWER_PINS
  logic supply = 1'b0;
  logic ground = 1'bx;
  wire vdd = supply;
  wire vss = ground;
  decoder dut (.VDD(vdd), .VSS(vss), .TRIM(trim), .SEL(sel));
  initial begin
    #10 ground = 1'b0;
    #10 supply = 1'bx;
    #20 supply = 1'b1;
  end
  localparam real POWER_GOOD_NS = 40.0;
`else
  decoder dut (.TRIM(trim), .SEL(sel));
  localparam real POWER_GOOD_NS = 0.0;
`endif

  always @(sel) begin
    if (judging) begin
      changes++;
      if (changes <= SHOWN) $display("BAD at %0t: SEL changed to %b", $time, sel);
    end
  end

  // STROBES
  // Every unknown select, every strobe without exactly SEL[0] high, and every change of the
  // selects counts as an unknown output, since TRIM and the supply are static here.
  initial begin
    #(POWER_GOOD_NS + 5.0);
    judging = 1'b1;
    repeat (STROBES) begin
      strobes++;
      for (int tail = 0; tail < 16; tail++) begin
        if (sel[tail] !== 1'b0 && sel[tail] !== 1'b1) unknown++;
      end
      if ($countones(sel) != 1 || sel[0] !== 1'b1) begin
        bad++;
        if (bad <= SHOWN) $display("BAD at %0t: SEL = %b with TRIM at 0", $time, sel);
      end
      #1;
    end
    judging = 1'b0;
    $display("strobes = %0d", strobes);
    $display("unknown_outputs = %0d", unknown + bad + changes);
    $finish;
  end
endmodule

`default_nettype wire

// Reset test of the trim decoder with TRIM at code 0 and DCTRIM at code 8 through power-up.
`timescale 1ns / 1ps
`default_nettype none

module decoder_reset_tb;
  localparam int STROBES = 100;
  localparam int SHOWN = 10;
  localparam int TRIM_RESET = 0;
  localparam int DCTRIM_RESET = 8;

  logic [3:0] trim = 4'(TRIM_RESET);
  logic [3:0] dctrim = 4'(DCTRIM_RESET);
  wire [15:0] sel;
  wire [15:0] dsel;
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
  decoder dut (.VDD(vdd), .VSS(vss), .TRIM(trim), .DCTRIM(dctrim), .SEL(sel), .DSEL(dsel));
  initial begin
    #10 ground = 1'b0;
    #10 supply = 1'bx;
    #20 supply = 1'b1;
  end
  localparam real POWER_GOOD_NS = 40.0;
`else
  decoder dut (.TRIM(trim), .DCTRIM(dctrim), .SEL(sel), .DSEL(dsel));
  localparam real POWER_GOOD_NS = 0.0;
`endif

  always @(sel or dsel) begin
    if (judging) begin
      changes++;
      if (changes <= SHOWN) $display("BAD at %0t: selects changed to SEL = %b, DSEL = %b", $time, sel, dsel);
    end
  end

  function automatic int unknowns(input logic [15:0] selects);
    int count = 0;
    for (int candidate = 0; candidate < 16; candidate++) begin
      if (selects[candidate] !== 1'b0 && selects[candidate] !== 1'b1) count++;
    end
    return count;
  endfunction

  task automatic judge(input string name, input logic [15:0] selects, input int code);
    unknown += unknowns(selects);
    if ($countones(selects) != 1 || selects[code] !== 1'b1) begin
      bad++;
      if (bad <= SHOWN) $display("BAD at %0t: %s = %b with its code at %0d", $time, name, selects, code);
    end
  endtask

  // STROBES
  // Every unknown select, every strobe of an array without exactly its reset select high, and
  // every change of the selects counts as an unknown output, since the codes and the supply
  // are static here.
  initial begin
    #(POWER_GOOD_NS + 5.0);
    judging = 1'b1;
    repeat (STROBES) begin
      strobes++;
      judge("SEL", sel, TRIM_RESET);
      judge("DSEL", dsel, DCTRIM_RESET);
      #1;
    end
    judging = 1'b0;
    $display("strobes = %0d", strobes);
    $display("unknown_outputs = %0d", unknown + bad + changes);
    $finish;
  end
endmodule

`default_nettype wire

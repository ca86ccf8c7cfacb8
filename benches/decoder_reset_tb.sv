// Reset test of the trim decoder with TRIM at code 0 and DCTRIM at code 16 through power-up.
`timescale 1ns / 1ps
`default_nettype none

module decoder_reset_tb;
  localparam int STROBES = 100;
  localparam int SHOWN = 10;
  localparam int TRIM_RESET = 0;
  localparam int DCTRIM_RESET = 16;  // the matched code

  logic [3:0] trim = 4'(TRIM_RESET);
  logic [4:0] dctrim = 5'(DCTRIM_RESET);
  wire [15:0] sel;
  wire [30:0] dsel;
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

  function automatic int unknowns(input logic [30:0] selects);
    int count = 0;
    for (int index = 0; index < 31; index++) begin
      if (selects[index] !== 1'b0 && selects[index] !== 1'b1) count++;
    end
    return count;
  endfunction

  function automatic logic [30:0] thermometer(input int code);
    logic [30:0] expected;
    for (int unit = 0; unit < 31; unit++) expected[unit] = (code > unit);
    return expected;
  endfunction

  task automatic report(input string name, input logic [30:0] selects);
    bad++;
    if (bad <= SHOWN) $display("BAD at %0t: %s = %b", $time, name, selects);
  endtask

  // STROBES
  // Every unknown select, every strobe with SEL other than one-hot on its reset code or DSEL
  // other than the thermometer of its reset code, and every change of the selects counts as
  // an unknown output, since the codes and the supply are static here.
  initial begin
    #(POWER_GOOD_NS + 5.0);
    judging = 1'b1;
    repeat (STROBES) begin
      strobes++;
      unknown += unknowns(31'(sel)) + unknowns(dsel);
      if ($countones(sel) != 1 || sel[TRIM_RESET] !== 1'b1) report("SEL", 31'(sel));
      if (dsel !== thermometer(DCTRIM_RESET)) report("DSEL", dsel);
      #1;
    end
    judging = 1'b0;
    $display("strobes = %0d", strobes);
    $display("unknown_outputs = %0d", unknown + bad + changes);
    $finish;
  end
endmodule

`default_nettype wire

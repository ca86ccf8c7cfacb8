// Self-checking bench of the trim decoder against a reference model.
`timescale 1ns / 1ps
`default_nettype none

module decoder_tb;
  localparam int CODES = 16;
  localparam int SHOWN = 10;

  logic [3:0] trim;
  logic [3:0] dctrim;
  wire [15:0] sel;
  wire [15:0] dsel;
  int checks = 0;
  int failures = 0;

`ifdef POWER_PINS
  wire vdd = 1'b1;
  wire vss = 1'b0;
  decoder dut (.VDD(vdd), .VSS(vss), .TRIM(trim), .DCTRIM(dctrim), .SEL(sel), .DSEL(dsel));
`else
  decoder dut (.TRIM(trim), .DCTRIM(dctrim), .SEL(sel), .DSEL(dsel));
`endif

  function automatic logic [15:0] reference(input int code);
    logic [15:0] expected;
    expected = '0;
    for (int candidate = 0; candidate < CODES; candidate++) begin
      expected[candidate] = (candidate == code);
    end
    return expected;
  endfunction

  task automatic judge(input string name, input int code, input logic [15:0] found);
    logic [15:0] expected;
    expected = reference(code);
    checks++;
    if (found !== expected || $countones(found) != 1) begin
      failures++;
      if (failures <= SHOWN) begin
        $display("FAIL %s at code %0d (TRIM %0d, DCTRIM %0d): %b, expected %b", name, code, trim, dctrim,
                 found, expected);
      end
    end
  endtask

  task automatic apply(input int tail, input int dc);
    trim = tail[3:0];
    dctrim = dc[3:0];
    #10;
    judge("SEL", tail, sel);
    judge("DSEL", dc, dsel);
  endtask

  // CODE PAIRS
  // Every pair of codes is applied, and the swapped pair right after it, so each array also
  // steps between every two of its codes.
  initial begin
    for (int first = 0; first < CODES; first++) begin
      for (int second = 0; second < CODES; second++) begin
        apply(first, second);
        apply(second, first);
      end
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire

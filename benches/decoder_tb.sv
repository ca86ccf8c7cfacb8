// Self-checking bench of the trim decoder against a reference model.
`timescale 1ns / 1ps
`default_nettype none

module decoder_tb;
  localparam int TAILS = 16;
  localparam int UNITS = 31;
  localparam int DC_CODES = 32;
  localparam int SHOWN = 10;

  logic [3:0] trim;
  logic [4:0] dctrim;
  wire [15:0] sel;
  wire [30:0] dsel;
  int checks = 0;
  int failures = 0;

`ifdef POWER_PINS
  wire vdd = 1'b1;
  wire vss = 1'b0;
  decoder dut (.VDD(vdd), .VSS(vss), .TRIM(trim), .DCTRIM(dctrim), .SEL(sel), .DSEL(dsel));
`else
  decoder dut (.TRIM(trim), .DCTRIM(dctrim), .SEL(sel), .DSEL(dsel));
`endif

  // REFERENCE
  function automatic logic [15:0] one_hot(input int code);
    logic [15:0] expected;
    for (int tail = 0; tail < TAILS; tail++) expected[tail] = (tail == code);
    return expected;
  endfunction

  function automatic logic [30:0] thermometer(input int code);
    logic [30:0] expected;
    for (int unit = 0; unit < UNITS; unit++) expected[unit] = (code > unit);
    return expected;
  endfunction

  task automatic fail(input string name, input logic [30:0] found, input logic [30:0] expected);
    failures++;
    if (failures <= SHOWN) begin
      $display("FAIL %s at TRIM %0d, DCTRIM %0d: %b, expected %b", name, trim, dctrim, found, expected);
    end
  endtask

  task automatic apply(input int tail, input int dc);
    trim = tail[3:0];
    dctrim = dc[4:0];
    #10;
    checks++;
    if (sel !== one_hot(tail) || $countones(sel) != 1) fail("SEL", 31'(sel), 31'(one_hot(tail)));
    checks++;
    if (dsel !== thermometer(dc)) fail("DSEL", dsel, thermometer(dc));
  endtask

  // CODE PAIRS
  // Every pair of DC codes is applied, and the swapped pair right after it, with TRIM on the
  // low four bits of the other code. Each array then steps between every two of its codes,
  // and every TRIM and DCTRIM combination is applied.
  initial begin
    for (int first = 0; first < DC_CODES; first++) begin
      for (int second = 0; second < DC_CODES; second++) begin
        apply(first % TAILS, second);
        apply(second % TAILS, first);
      end
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
